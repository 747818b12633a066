* ----------------------------------------------------------------------------
* drivers.spice    Stdcell drivers for the logic-domain pins
* ----------------------------------------------------------------------------

* Every bench drives the macro's VDD_LV pins through these buffers, so edges
* and source resistance are those of real sg13g2_stdcell logic.
.subckt gilrung_drivers s7 s6 s5 s4 s3 s2 s1 s0 st ssel spd sclk srst
+ c7 c6 c5 c4 c3 c2 c1 c0 ten tsel tpd clk rstn vdd_lv vss
xdrive7 c7   s7   vdd_lv vss sg13g2_buf_1
xdrive6 c6   s6   vdd_lv vss sg13g2_buf_1
xdrive5 c5   s5   vdd_lv vss sg13g2_buf_1
xdrive4 c4   s4   vdd_lv vss sg13g2_buf_1
xdrive3 c3   s3   vdd_lv vss sg13g2_buf_1
xdrive2 c2   s2   vdd_lv vss sg13g2_buf_1
xdrive1 c1   s1   vdd_lv vss sg13g2_buf_1
xdrive0 c0   s0   vdd_lv vss sg13g2_buf_1
xdrivet ten  st   vdd_lv vss sg13g2_buf_1
xdrives tsel ssel vdd_lv vss sg13g2_buf_1
xdrivep tpd  spd  vdd_lv vss sg13g2_buf_1
xdrivec clk  sclk vdd_lv vss sg13g2_buf_1
xdriver rstn srst vdd_lv vss sg13g2_buf_1
.ends gilrung_drivers
