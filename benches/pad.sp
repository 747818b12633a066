Gilrung pad bench: test mode at code 255, tester load on the pad
* ----------------------------------------------------------------------------
* pad.sp    Whole DAC, pad against out in test mode
* ----------------------------------------------------------------------------

.include netlist/gilrung.spice
.include benches/drivers.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd    vdd      0    {vdd}
vlv    vdd_lv   0    {vdd_lv}
vref   vref_src 0    1.2
rref   vref_src vref 10

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* Code 255 and test_en held high through the stdcell drivers.
vbit7  s7 0 {vdd_lv}
vbit6  s6 0 {vdd_lv}
vbit5  s5 0 {vdd_lv}
vbit4  s4 0 {vdd_lv}
vbit3  s3 0 {vdd_lv}
vbit2  s2 0 {vdd_lv}
vbit1  s1 0 {vdd_lv}
vbit0  s0 0 {vdd_lv}
vten   st 0 {vdd_lv}
xdrivers s7 s6 s5 s4 s3 s2 s1 s0 st c7 c6 c5 c4 c3 c2 c1 c0 ten vdd_lv 0
+ gilrung_drivers

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut vdd vdd_lv 0 vref c7 c6 c5 c4 c3 c2 c1 c0 ten out pad gilrung
cload out 0 10p
rtest pad 0 10meg
ctest pad 0 20p

.control
save v(out) v(pad)
tran 5n 20u 0 20n

let lsb = 1.2/256
let outv = -1
let padv = -1
meas tran outv avg v(out) from=18u to=20u
meas tran padv avg v(pad) from=18u to=20u
if outv lt 0.5
  echo "pad_error: output did not reach code 255"
  quit 1
end
let signed = (padv - outv)/lsb
let code = floor(outv/lsb + 0.5)
echo "code_reached = $&code"
echo "pad_minus_out_lsb = $&signed"
let magnitude = abs(signed)
echo "pad_error_lsb = $&magnitude"
.endc
.end
