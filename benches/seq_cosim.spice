* ----------------------------------------------------------------------------
* seq_cosim.spice    Sequencer RTL in d_cosim, stdcell output drive
* ----------------------------------------------------------------------------

* The Icarus image gilrung_seq.vvp is read from the run folder when the first
* analysis starts, so a deck that includes this file compiles
* rtl/gilrung_seq.sv there in its control section before it simulates.
.subckt gilrung_seq code7 code6 code5 code4 code3 code2 code1 code0 test_en test_sel pd test_clk rst_n
+ q7 q6 q5 q4 q3 q2 q1 q0 done out_en tap_en awake vdd_lv vss

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------
ainput [code7 code6 code5 code4 code3 code2 code1 code0 test_en test_sel pd test_clk rst_n]
+ [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dtest_en dtest_sel dpd dtest_clk drst_n]
+ seq_threshold
.model seq_threshold adc_bridge in_low={vdd_lv/2} in_high={vdd_lv/2}

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* One input and one output vector, each in the module's port order with
* every bus MSB first.
alogic [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dtest_en dtest_sel dpd dtest_clk drst_n]
+ [dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 ddone dout_en dtap_en dawake] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["gilrung_seq.vvp"]

* ----------------------------------------------------------------------------
* Output bridges and stdcell drive
* ----------------------------------------------------------------------------
aoutput [dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 ddone dout_en dtap_en dawake]
+ [lq7 lq6 lq5 lq4 lq3 lq2 lq1 lq0 ldone lout_en ltap_en lawake] seq_level
.model seq_level dac_bridge out_low=0 out_high={vdd_lv} t_rise=100p t_fall=100p

xdrive7 q7     lq7     vdd_lv vss sg13g2_buf_1
xdrive6 q6     lq6     vdd_lv vss sg13g2_buf_1
xdrive5 q5     lq5     vdd_lv vss sg13g2_buf_1
xdrive4 q4     lq4     vdd_lv vss sg13g2_buf_1
xdrive3 q3     lq3     vdd_lv vss sg13g2_buf_1
xdrive2 q2     lq2     vdd_lv vss sg13g2_buf_1
xdrive1 q1     lq1     vdd_lv vss sg13g2_buf_1
xdrive0 q0     lq0     vdd_lv vss sg13g2_buf_1
xdrived done   ldone   vdd_lv vss sg13g2_buf_1
xdriveo out_en lout_en vdd_lv vss sg13g2_buf_1
xdrivet tap_en ltap_en vdd_lv vss sg13g2_buf_1
xdrivea awake  lawake  vdd_lv vss sg13g2_buf_1
.ends gilrung_seq
