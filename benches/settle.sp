Gilrung settle bench: code 48 to 255 into 10 pF
* ----------------------------------------------------------------------------
* settle.sp    Whole DAC, full-scale step transient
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
* Code drivers
* ----------------------------------------------------------------------------
* Code 48 (0011 0000) until 2 us, then code 255 (bits 5 and 4 stay high),
* then 127 (0111 1111) at 6 us and 128 (1000 0000) at 8 us, the major carry.
vbit7  s7 0 pwl(0 0 2u 0 2.0002u {vdd_lv} 6u {vdd_lv} 6.0002u 0 8u 0 8.0002u {vdd_lv})
vbit6  s6 0 pwl(0 0 2u 0 2.0002u {vdd_lv} 8u {vdd_lv} 8.0002u 0)
vbit5  s5 0 pwl(0 {vdd_lv} 8u {vdd_lv} 8.0002u 0)
vbit4  s4 0 pwl(0 {vdd_lv} 8u {vdd_lv} 8.0002u 0)
vbit3  s3 0 pwl(0 0 2u 0 2.0002u {vdd_lv} 8u {vdd_lv} 8.0002u 0)
vbit2  s2 0 pwl(0 0 2u 0 2.0002u {vdd_lv} 8u {vdd_lv} 8.0002u 0)
vbit1  s1 0 pwl(0 0 2u 0 2.0002u {vdd_lv} 8u {vdd_lv} 8.0002u 0)
vbit0  s0 0 pwl(0 0 2u 0 2.0002u {vdd_lv} 8u {vdd_lv} 8.0002u 0)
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
* the run took 392 s with Sparse 1.3 and 83 s with KLU, which printed
* the same figures at every corner.
.option klu

.control
save v(out) v(c7) v(c6) v(vref) i(vref)
tran 1n 10u 0 2n

* step edges and final levels
let tedge = 0
let tcarry = 0
let final = -1
let at127 = -1
let at128 = -1
meas tran tedge when v(c7)=0.6 rise=1
meas tran tcarry when v(c6)=0.6 fall=1
meas tran final avg v(out) from=5.5u to=6u
meas tran at127 avg v(out) from=7.5u to=8u
meas tran at128 avg v(out) from=9.5u to=10u
if (tedge lt 1.9e-6) or (final lt 1) or (tcarry lt 7.9e-6) or (at128 le at127)
  echo "settle_error: a code edge or a final level was not found"
  quit 1
end

* last exit from the 0.5 LSB band
let error = abs(v(out) - final)
let tlast = 0
meas tran tlast when error=2.34e-3 fall=last from=2u to=6u
if tlast lt tedge
  echo "settle_error: output never left the settling band"
  quit 1
end
let settle = (tlast - tedge)*1e6
echo "settle_us = $&settle"
wrdata step.txt v(out)

* reference pin on both steps
* The excursion is read either way from the pin's level just before the
* edge. The charge is what VREF delivers in the 1 us after the edge beyond
* the ladder's new static current.
let draw = -i(vref)
foreach step edge carry
  let t0 = t$step
  let t1 = t0 + 1e-6
  let t2 = t0 + 0.9e-6
  meas tran pre_$step find v(vref) at=$&t0
  meas tran top_$step max v(vref) from=$&t0 to=$&t1
  meas tran low_$step min v(vref) from=$&t0 to=$&t1
  meas tran static_$step avg draw from=$&t2 to=$&t1
  meas tran total_$step integ draw from=$&t0 to=$&t1
end
let up_edge = (top_edge - pre_edge)*1000
let down_edge = (pre_edge - low_edge)*1000
let up_carry = (top_carry - pre_carry)*1000
let down_carry = (pre_carry - low_carry)*1000
let charge_edge = (total_edge - static_edge*1e-6)*1e12
let charge_carry = (total_carry - static_carry*1e-6)*1e12
echo "vref_up_48_255_mv = $&up_edge"
echo "vref_down_48_255_mv = $&down_edge"
echo "vref_up_127_128_mv = $&up_carry"
echo "vref_down_127_128_mv = $&down_carry"
let excursion = up_edge
foreach side down_edge up_carry down_carry
  if $side gt excursion
    let excursion = $side
  end
end
echo "vref_excursion_mv = $&excursion"
echo "vref_charge_48_255_pc = $&charge_edge"
echo "vref_charge_127_128_pc = $&charge_carry"

* glitch on the major carry
* Only what lies outside the band between the two code levels counts, so the
* 1 LSB step itself adds nothing. The impulse is that area in nV s.
let above = (v(out) - at128)*(v(out) gt at128)
let below = (at127 - v(out))*(v(out) lt at127)
let outside = above + below
let tend = tcarry + 1e-6
meas tran glitch_area integ outside from=$&tcarry to=$&tend
meas tran glitch_peak max outside from=$&tcarry to=$&tend
let impulse = glitch_area*1e9
let peak = glitch_peak*1000
echo "glitch_nvs = $&impulse"
echo "glitch_peak_mv = $&peak"
.endc
.end
