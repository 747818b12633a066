Gilrung function bench: logic-driven code sequence on the whole DAC
* ----------------------------------------------------------------------------
* function.sp    Whole DAC, output against code times VREF/256
* ----------------------------------------------------------------------------

.include netlist/gilrung.spice
.include benches/drivers.spice
.include build/seq/gilrung_seq.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd    vdd      0    {vdd}
vlv    vdd_lv   0    {vdd_lv}
vref   vref_src 0    1.2
rref   vref_src vref 10

* ----------------------------------------------------------------------------
* Code sequence
* ----------------------------------------------------------------------------
* Codes 48, 255, 128, 127, 64, 200, 85 and 170, 4 us each, so the major carry,
* both ends and alternating bits are all driven through the stdcells.
vbit7  s7 0 pwl(0 0 4u 0 4.0002u {vdd_lv} 12u {vdd_lv} 12.0002u 0 20u 0 20.0002u {vdd_lv}
+ 24u {vdd_lv} 24.0002u 0 28u 0 28.0002u {vdd_lv})
vbit6  s6 0 pwl(0 0 4u 0 4.0002u {vdd_lv} 8u {vdd_lv} 8.0002u 0 12u 0 12.0002u {vdd_lv}
+ 28u {vdd_lv} 28.0002u 0)
vbit5  s5 0 pwl(0 {vdd_lv} 8u {vdd_lv} 8.0002u 0 12u 0 12.0002u {vdd_lv} 16u {vdd_lv}
+ 16.0002u 0 28u 0 28.0002u {vdd_lv})
vbit4  s4 0 pwl(0 {vdd_lv} 8u {vdd_lv} 8.0002u 0 12u 0 12.0002u {vdd_lv} 16u {vdd_lv}
+ 16.0002u 0 24u 0 24.0002u {vdd_lv} 28u {vdd_lv} 28.0002u 0)
vbit3  s3 0 pwl(0 0 4u 0 4.0002u {vdd_lv} 8u {vdd_lv} 8.0002u 0 12u 0 12.0002u {vdd_lv}
+ 16u {vdd_lv} 16.0002u 0 20u 0 20.0002u {vdd_lv} 24u {vdd_lv} 24.0002u 0 28u 0
+ 28.0002u {vdd_lv})
vbit2  s2 0 pwl(0 0 4u 0 4.0002u {vdd_lv} 8u {vdd_lv} 8.0002u 0 12u 0 12.0002u {vdd_lv}
+ 16u {vdd_lv} 16.0002u 0 24u 0 24.0002u {vdd_lv} 28u {vdd_lv} 28.0002u 0)
vbit1  s1 0 pwl(0 0 4u 0 4.0002u {vdd_lv} 8u {vdd_lv} 8.0002u 0 12u 0 12.0002u {vdd_lv}
+ 16u {vdd_lv} 16.0002u 0 28u 0 28.0002u {vdd_lv})
vbit0  s0 0 pwl(0 0 4u 0 4.0002u {vdd_lv} 8u {vdd_lv} 8.0002u 0 12u 0 12.0002u {vdd_lv}
+ 16u {vdd_lv} 16.0002u 0 24u 0 24.0002u {vdd_lv} 28u {vdd_lv} 28.0002u 0)
vten   st 0 0
vsel   ssel 0 0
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

* KLU, chosen by measurement (Gilrung design notes, section 4.11): at ss_cold
* the run took 348 s with Sparse 1.3 and 77 s with KLU, which printed
* the same figures at every corner.
.option klu

.control
save v(out)
tran 5n 32u 0 20n

* error at the end of every code
* Each code is read over the last 0.5 us of its 4 us slot.
let worst = 0
let index = 0
foreach code 48 255 128 127 64 200 85 170
  let level = -1
  let stop = (index + 1)*4e-6
  let start = stop - 0.5e-6
  meas tran level avg v(out) from=$&start to=$&stop
  if level lt 0
    echo "function_error: no reading for code $code"
    quit 1
  end
  let error = (level - $code*1.2/256)*1000
  echo "error_code_$code = $&error"
  if abs(error) gt worst
    let worst = abs(error)
  end
  let index = index + 1
end
echo "error_mv = $&worst"
.endc
.end
