Gilrung tap bench: vdac on the pad through the tap, code 255, tester load
* ----------------------------------------------------------------------------
* tap.sp    Whole DAC, pad against vdac through the ladder tap
* ----------------------------------------------------------------------------

.include netlist/gilrung.spice
.include benches/drivers.spice
.include benches/seq_code_path.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd    vdd      0    {vdd}
vlv    vdd_lv   0    {vdd_lv}
vref   vref_src 0    1.2
rref   vref_src vref 10

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------
* Code 255 with test_en high throughout. test_sel rises at 4 us, which moves
* the pad from the output channel to the tap. The stand-in passes the code
* in test mode, so no clock is needed.
vbit7  s7   0 {vdd_lv}
vbit6  s6   0 {vdd_lv}
vbit5  s5   0 {vdd_lv}
vbit4  s4   0 {vdd_lv}
vbit3  s3   0 {vdd_lv}
vbit2  s2   0 {vdd_lv}
vbit1  s1   0 {vdd_lv}
vbit0  s0   0 {vdd_lv}
vten   st   0 {vdd_lv}
vsel   ssel 0 pwl(0 0 4u 0 4.0002u {vdd_lv})
vpd    spd  0 0
vclk   sclk 0 0
vrst   srst 0 {vdd_lv}
xdrivers s7 s6 s5 s4 s3 s2 s1 s0 st ssel spd sclk srst
+ c7 c6 c5 c4 c3 c2 c1 c0 ten tsel tpd clk rstn vdd_lv 0 gilrung_drivers

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut vdd vdd_lv 0 vref c7 c6 c5 c4 c3 c2 c1 c0 ten tsel tpd clk rstn done out pad gilrung
cload out 0 10p
rtest pad 0 10meg
ctest pad 0 20p

* KLU, chosen by running both at tt and 125 C: the same printed figures, and
* 7.0 s against 7.5 s for Sparse 1.3 as the mean of six runs each.
.option klu

.control
save v(out) v(pad) v(xdut.vdac) v(vdd) v(xdut.uo) v(xdut.ut)
tran 2n 12u 0 20n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each level is a mean over 1 us. With the tap on, the pad's 20 pF charges
* through the ladder's 15.6 kohm and the path, about 0.45 us, so the second
* window opens about 15 time constants after the edge.

* channel states
let supply = v(vdd)[0]
let out_on = -1
let tap_off = -1
let out_off = -1
let tap_on = -1
meas tran out_on  find v(xdut.uo) at=3.5u
meas tran tap_off find v(xdut.ut) at=3.5u
meas tran out_off find v(xdut.uo) at=11.5u
meas tran tap_on  find v(xdut.ut) at=11.5u
let states = (out_on gt 0.9*supply) & (tap_off lt 0.1*supply) & (tap_off ge 0)
let states = states & (out_off lt 0.1*supply) & (out_off ge 0) & (tap_on gt 0.9*supply)
if states eq 0
  echo "tap_error: the channel enables did not take their states"
  echo "  uo $&out_on V and ut $&tap_off V with test_sel low, uo $&out_off V and ut $&tap_on V with it high"
  quit 1
end

* levels before and after
let vdac_off = -1
let out_off_sel = -1
let pad_off_sel = -1
let vdac_on = -1
let pad_on = -1
meas tran vdac_off    avg v(xdut.vdac) from=3u  to=4u
meas tran out_off_sel avg v(out)       from=3u  to=4u
meas tran pad_off_sel avg v(pad)       from=3u  to=4u
meas tran vdac_on     avg v(xdut.vdac) from=11u to=12u
meas tran pad_on      avg v(pad)       from=11u to=12u
let found = (vdac_off gt 1.1) & (out_off_sel gt 1.1) & (pad_off_sel gt 1.1)
let found = found & (vdac_on gt 1.1) & (pad_on gt 1.1)
if found eq 0
  echo "tap_error: a level was not measured or code 255 was not reached"
  quit 1
end

let lsb = 1.2/256
echo "vdac_tap_off_v = $&vdac_off"
echo "vdac_tap_on_v = $&vdac_on"
echo "pad_tap_on_v = $&pad_on"
let signed = (pad_on - vdac_on)/lsb
echo "pad_minus_vdac_lsb = $&signed"
let magnitude = abs(signed)
echo "tap_error_lsb = $&magnitude"
let gain = (vdac_on - vdac_off)/lsb
echo "tap_gain_lsb = $&gain"
let reference = (pad_off_sel - out_off_sel)/lsb
echo "pad_minus_out_lsb = $&reference"
.endc
.end
