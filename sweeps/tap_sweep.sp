Gilrung tap sweep: every code with the tap off and on, tester load on the pad
* ----------------------------------------------------------------------------
* tap_sweep.sp    Whole DAC, vdac and the tapped pad over every code
* ----------------------------------------------------------------------------

.include netlist/gilrung.spice
.include benches/drivers.spice
.include benches/seq_code_path.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd    vdd      0    {vdd}
vlv    vdd_lv   0    {vdd_lv}
bref   vref_src 0    v = pwl(phaseof(v(code)), 0,0, 1,0.05, 2,0.1, 3,0.2, 4,0.4, 5,0.8, 6,1.2, 7,1.2, 8,0)
rref   vref_src vref 10

* ----------------------------------------------------------------------------
* Code generation
* ----------------------------------------------------------------------------
* As in the dc bench: nine points for each code, the Gray code of the step so
* that one level shifter flips at a time, the flip with VREF at 0 V, VREF then
* doubling to 1.2 V, and the point at 1.2 V solved twice and read at phase 7.
* The second solve matters here, because a single solve after a step of VREF
* stopped up to 23 uV short, about 0.005 LSB, which is more than the
* difference that this sweep looks for.
.func bit(value, weight) = floor(value/weight) - 2*floor(value/(2*weight))
.func gray(index, weight) = bit(index + 0.5 + weight, 2*weight)
.func stepof(index) = floor((index + 0.5)/9)
.func phaseof(index) = index - 9*stepof(index)

vcode  code 0 0
bbit7  s7 0 v = {vdd_lv} * gray(stepof(v(code)), 128)
bbit6  s6 0 v = {vdd_lv} * gray(stepof(v(code)), 64)
bbit5  s5 0 v = {vdd_lv} * gray(stepof(v(code)), 32)
bbit4  s4 0 v = {vdd_lv} * gray(stepof(v(code)), 16)
bbit3  s3 0 v = {vdd_lv} * gray(stepof(v(code)), 8)
bbit2  s2 0 v = {vdd_lv} * gray(stepof(v(code)), 4)
bbit1  s1 0 v = {vdd_lv} * gray(stepof(v(code)), 2)
bbit0  s0 0 v = {vdd_lv} * gray(stepof(v(code)), 1)

* test_en is high in both sweeps. tap is 0 for the first and 1 for the
* second, and test_sel follows it.
vtap   tap  0 0
bsel   ssel 0 v = {vdd_lv} * v(tap)
vten   st   0 {vdd_lv}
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

* KLU and the node shunt of the dc bench
.option klu rshunt=1e11

.control
save v(code) v(xdut.vdac) v(pad) v(vdd) v(vdd_lv)
+ v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
+ v(xdut.u7) v(xdut.u6) v(xdut.u5) v(xdut.u4) v(xdut.u3) v(xdut.u2) v(xdut.u1) v(xdut.u0)
+ v(xdut.ub7) v(xdut.ub6) v(xdut.ub5) v(xdut.ub4) v(xdut.ub3) v(xdut.ub2) v(xdut.ub1) v(xdut.ub0)
+ v(xdut.d7) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
+ v(xdut.uo) v(xdut.ubo) v(xdut.ut) v(xdut.ubt)
shell rm -f vdac_off.txt pad_on.txt

foreach level 0 1
  * channel and record
  alter vtap = $level
  if $level eq 0
    set node = xdut.vdac
    set record = vdac_off.txt
    set lines = ( uo ubo ut ubt )
  else
    set node = pad
    set record = pad_on.txt
    set lines = ( ut ubt uo ubo )
  end
  dc vcode 0 2303 1

  if length(v(code)) ne 2304
    echo "sweep_error: the sweep with tap $level stopped before its last step"
    quit 1
  end

  * recorded points
  let index = v(code)
  let phase = index - 9*floor((index + 0.5)/9)
  let recorded = abs(phase - 7) lt 0.25
  if abs(mean(recorded)*length(recorded) - 256) gt 0.5
    echo "sweep_error: the sweep does not hold one recorded point for each code"
    quit 1
  end
  let skipped = 1 - recorded

  * gate lines
  * Every code line and both channel lines must lie within 10 % of VDD of a
  * rail at every recorded point, and the channel lines on the side that
  * this sweep asks for, or the run stops with no record.
  let supply = v(vdd)[0]
  let farthest = 0
  foreach line u7 u6 u5 u4 u3 u2 u1 u0 ub7 ub6 ub5 ub4 ub3 ub2 ub1 ub0 d7 d6 d5 d4 d3 d2 d1 d0 uo ubo ut ubt
    let gate = v(xdut.$line)
    let distance = vecmax(recorded*(supply/2 - abs(gate - supply/2)) - 1000*skipped)
    if distance gt farthest
      let farthest = distance
    end
  end
  if farthest gt 0.1*supply
    echo "latch_error: a gate line is more than 10 % of VDD from its rail with tap $level"
    quit 1
  end
  let side = 0
  foreach line $lines
    let side = side + 1
    let gate = v(xdut.$line)
    let high = vecmin(recorded*gate + 1000*skipped)
    let low = vecmax(recorded*gate - 1000*skipped)
    if ((side eq 1) or (side eq 4)) and (high lt 0.9*supply)
      echo "latch_error: $line is not high at every code with tap $level"
      quit 1
    end
    if ((side eq 2) or (side eq 3)) and (low gt 0.1*supply)
      echo "latch_error: $line is not low at every code with tap $level"
      quit 1
    end
  end
  let farthest_mv = farthest*1000
  echo "gate_rail_max_mv_tap$level = $&farthest_mv"

  * codes applied
  let step = 0
  let applied = vector(256)
  let level_at = vector(256)
  while step le 255
    let point = 9*step + 7
    let code_now = 0
    let weight = 1
    foreach bit 0 1 2 3 4 5 6 7
      let code_now = code_now + weight*(v(s$bit)[point] gt v(vdd_lv)[point]/2)
      let weight = 2*weight
    end
    let applied[step] = code_now
    let level_at[step] = v($node)[point]
    let step = step + 1
  end

  * record
  * wrdata from a plot of its own keeps ten digits, where echo keeps six.
  set sweep = $curplot
  setplot new
  let code = {$sweep}.applied
  let voltage = {$sweep}.level_at
  wrdata $record voltage
end
.endc
.end
