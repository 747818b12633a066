Gilrung supply order bench: VREF first, then VDD, then VDD_LV with pd high
* ----------------------------------------------------------------------------
* supply_order.sp    Whole DAC through each order of its supplies
* ----------------------------------------------------------------------------

.include netlist/gilrung.spice
.include benches/drivers.spice
.include build/seq/gilrung_seq.spice

* ----------------------------------------------------------------------------
* Sequences
* ----------------------------------------------------------------------------
* VREF stands at 1.2 V from the start and VDD at 0 V for the first 10 us.
*   1  VDD ramps over 1 us, VDD_LV stays at 0 V
*   2  VDD ramps over 1 ms, VDD_LV stays at 0 V
*   3  as 2, then VDD_LV ramps over 1 ms from 1030 us with pd high
* Every logic input is tied to VDD_LV, so sequence 3 asks for code 255 with
* pd high, and out can only stay low if pd holds it.

.param sequence = 1
.param vdd_ramp = {sequence == 1 ? 1u : 1m}
.param lv_start = 1030u
.param lv_final = {sequence == 3 ? vdd_lv : 0}
.param tstop    = {sequence == 1 ? 30u : (sequence == 2 ? 1040u : 2060u)}
.param tmax     = {sequence == 1 ? 20n : 1u}

vref   vref_src 0    1.2
rref   vref_src vref 10
vdd    vdd      0    pwl(0 0 10u 0 {10u + vdd_ramp} {vdd})
vlv    vdd_lv   0    pwl(0 0 {lv_start} 0 {lv_start + 1m} {lv_final})

xdrivers vdd_lv vdd_lv vdd_lv vdd_lv vdd_lv vdd_lv vdd_lv vdd_lv 0 0 vdd_lv 0 vdd_lv
+ c7 c6 c5 c4 c3 c2 c1 c0 ten tsel tpd clk rstn vdd_lv 0 gilrung_drivers

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------

xdut vdd vdd_lv 0 vref c7 c6 c5 c4 c3 c2 c1 c0 ten tsel tpd clk rstn done out pad gilrung
cload out 0 10p
rtest pad 0 10meg
ctest pad 0 20p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The VREF current and out are read as their largest values, the current
* first while VDD is still at 0 V and then over the whole run. The VDD at
* which the current peaks is printed beside it, and so is the largest
* current returned into VREF, which a rising gate line couples back.

* Sparse 1.3, ngspice's default: with KLU the solver's residue in the
* VREF current moved from 4.9e-6 to 2.6e-7 uA at ss_cold (Gilrung design
* notes, section 4.11).

.tran {tmax / 10} {tstop} 0 {tmax}

.control
save v(out) v(vdd) v(vdd_lv) i(vref)
run

let draw = -i(vref)
meas tran vref_off_max max draw from=0 to=10u
meas tran vref_all_max max draw
meas tran vref_all_min min draw
meas tran vref_peak_at max_at draw
meas tran vdd_at_peak find v(vdd) at=$&vref_peak_at
meas tran out_max max v(out)
let end_from = time[length(time) - 1] - 5u
meas tran vref_end avg draw from=$&end_from

let vref_vdd_off_ua = vref_off_max*1e6
let vref_max_ua = vref_all_max*1e6
let vref_end_ua = vref_end*1e6
let vref_return_ua = -vref_all_min*1e6
let out_max_mv = out_max*1000
echo "vref_vdd_off_ua = $&vref_vdd_off_ua"
echo "vref_max_ua = $&vref_max_ua"
echo "vref_peak_vdd_v = $&vdd_at_peak"
echo "vref_end_ua = $&vref_end_ua"
echo "vref_return_ua = $&vref_return_ua"
echo "out_max_mv = $&out_max_mv"
.endc
.end
