Gilrung supply order bench: VREF first, then VDD, logic supply off
* ----------------------------------------------------------------------------
* supply_order.sp    Whole DAC with VREF up before VDD
* ----------------------------------------------------------------------------

.include netlist/gilrung.spice
.include benches/drivers.spice
.include build/seq/gilrung_seq.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* VREF stands at 1.2 V from the start, VDD ramps over 1 us from 10 us, and
* VDD_LV stays at 0 V throughout.

vref   vref_src 0    1.2
rref   vref_src vref 10
vdd    vdd      0    pwl(0 0 10u 0 11u {vdd})
vlv    vdd_lv   0    0

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* Code 0 in normal mode, from buffers on the unpowered VDD_LV.

vbits  s0 0 0
vten   st 0 0
vclk   sclk 0 0
vrst   srst 0 0

xdrivers s0 s0 s0 s0 s0 s0 s0 s0 st sclk srst
+ c7 c6 c5 c4 c3 c2 c1 c0 ten clk rstn vdd_lv 0 gilrung_drivers

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------

xdut vdd vdd_lv 0 vref c7 c6 c5 c4 c3 c2 c1 c0 ten clk rstn done out pad gilrung
cload out 0 10p
rtest pad 0 10meg
ctest pad 0 20p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The VREF current is read as its largest value, first while VDD is still at
* 0 V and then over the whole run. out is read as its largest value.

* Sparse 1.3, ngspice's default: with KLU the solver's residue in the
* VREF current moved from 4.9e-6 to 2.6e-7 uA at ss_cold (Gilrung design
* notes, section 4.11).

.control
save v(out) v(vdd) v(vdd_lv) i(vref)
tran 5n 30u 0 20n

let draw = -i(vref)
meas tran vref_off_max max draw from=0 to=10u
meas tran vref_all_max max draw from=0 to=30u
meas tran out_max max v(out) from=0 to=30u

let vref_off_ua = vref_off_max*1e6
let vref_all_ua = vref_all_max*1e6
let out_max_mv = out_max*1000
echo "vref_vdd_off_ua = $&vref_off_ua"
echo "vref_max_ua = $&vref_all_ua"
echo "out_max_mv = $&out_max_mv"
.endc
.end
