Gilrung dc bench: 256-code sweep, DNL at the ladder, INL and offset at out
* ----------------------------------------------------------------------------
* dc.sp    Whole DAC, warm-started sweep over every code
* ----------------------------------------------------------------------------

.include netlist/gilrung.spice
.include benches/drivers.spice
.include benches/seq_code_path.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd    vdd      0    {vdd}
vlv    vdd_lv   0    {vdd_lv}
* VREF follows the phase of each code (below). It is exactly 1.2 V at the
* recorded phase.
bref   vref_src 0    v = pwl(phaseof(v(code)), 0,0, 1,0.05, 2,0.1, 3,0.2, 4,0.4, 5,0.8, 6,1.2, 7,1.2, 8,0)
rref   vref_src vref 10

* ----------------------------------------------------------------------------
* Code generation
* ----------------------------------------------------------------------------
* The swept source is an index n with nine points for each code: step n/9
* and phase n mod 9. The code applied at step k is its Gray code, k xor k/2,
* so exactly one bit and one level shifter change from each step to the
* next. Each bit is cut out by a behavioural source and reaches its code pin
* through a stdcell buffer, and the stand-in for the sequencer passes it on
* through one more, so every level shifter sees the logic supply's own levels
* and drive. The synthesised sequencer made each run four to ten times as
* long, which CI cannot afford for 96 runs. Bit k of the Gray code is bit k+1
* of n + 2^k. The half offsets keep floor() away from exact integers.
*
* The latch flips at phase 0 with VREF at 0 V, so that no Newton iterate of
* the flip can move vdac and throw the buffer's loop out of its linear range.
* VREF then climbs in doubling steps to 1.2 V at phase 6. Phase 7 solves that
* point once more and is the one read: a single solve after a step of VREF
* stopped up to 23 uV from the operating point, within Newton's voltage
* tolerance. Phase 8 returns VREF to 0 V. With VREF at 1.2 V throughout,
* about half of the steps at -40 C fell back to gmin stepping (Gilrung design
* notes, section 4.10).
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

* KLU rather than Sparse 1.3, because with Sparse the warm-started sweep
* stalled at -40 C on single-bit steps with the buffer following the ladder.
* The 1e11 ohm shunt on every node conditions the extracted resistor bodies
* (1e15 ohm to ground) and the stdcells' internal nodes. With the synthesised
* sequencer at tt and -40 C it cut the steps that fall back to gmin stepping
* from 120 to 30 and moved no code by more than 2 uV (Gilrung design notes,
* section 4.9).
.option klu rshunt=1e11

.control
save v(code) v(out) v(xdut.vdac) v(vdd) v(vref) v(vdd_lv)
+ v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
+ @n.xdut.xbuffer.xhv_pmos_tail_vbp_vdd_vdd.nsg13_hv_pmos[vsat] @n.xdut.xbuffer.xhv_pmos_first_inp_tail_tail.nsg13_hv_pmos[vsat]
+ @n.xdut.xbuffer.xhv_nmos_out_first_vss_vss.nsg13_hv_nmos[vsat] @n.xdut.xbuffer.xhv_pmos_out_vbp_vdd_vdd.nsg13_hv_pmos[vsat]
+ v(xdut.u7) v(xdut.u6) v(xdut.u5) v(xdut.u4) v(xdut.u3) v(xdut.u2) v(xdut.u1) v(xdut.u0)
+ v(xdut.ub7) v(xdut.ub6) v(xdut.ub5) v(xdut.ub4) v(xdut.ub3) v(xdut.ub2) v(xdut.ub1) v(xdut.ub0)
+ v(xdut.d7) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
* Below 0 C each point is solved first at 27 C and then at the run's
* temperature, so that every latch flips at 27 C, where plain Newton flips
* it, and reaches the cold point with its state unchanged. The figures are
* read at the run's temperature only.
let nest = 1
if $temp lt 0
  let nest = 2
  let tstep = $temp - 27
  dc temp 27 $temp $&tstep vcode 0 2303 1
  set sweep = $curplot
  * A single solve after the step from 27 C stopped up to 50 uV from the
  * operating point on the first stage's output, which moved the input
  * pair's margin at ff_hot, -40 C, so the margins below come from operating
  * points solved afresh at codes 48 and 255 (index 9*32+7 and 9*170+7).
  alter vcode = 295
  op
  let margins = vector(4)
  let margins[0] = @n.xdut.xbuffer.xhv_pmos_tail_vbp_vdd_vdd.nsg13_hv_pmos[vsat]
  let margins[1] = @n.xdut.xbuffer.xhv_pmos_first_inp_tail_tail.nsg13_hv_pmos[vsat]
  let margins[2] = @n.xdut.xbuffer.xhv_nmos_out_first_vss_vss.nsg13_hv_nmos[vsat]
  let margins[3] = @n.xdut.xbuffer.xhv_pmos_out_vbp_vdd_vdd.nsg13_hv_pmos[vsat]
  set point48 = $curplot
  alter vcode = 1537
  op
  let margins = vector(4)
  let margins[0] = @n.xdut.xbuffer.xhv_pmos_tail_vbp_vdd_vdd.nsg13_hv_pmos[vsat]
  let margins[1] = @n.xdut.xbuffer.xhv_pmos_first_inp_tail_tail.nsg13_hv_pmos[vsat]
  let margins[2] = @n.xdut.xbuffer.xhv_nmos_out_first_vss_vss.nsg13_hv_nmos[vsat]
  let margins[3] = @n.xdut.xbuffer.xhv_pmos_out_vbp_vdd_vdd.nsg13_hv_pmos[vsat]
  set point255 = $curplot
  setplot $sweep
else
  dc vcode 0 2303 1
end

if length(v(out)) ne 2304*nest
  echo "sweep_error: the sweep stopped before its last step"
  quit 1
end

* recorded points
* Phase 7 of each step, at 1.2 V of VREF and the run's temperature. Every
* figure below is read there, as from a sweep of one point for each code.
let index = v(code)
let phase = index - 9*floor((index + 0.5)/9)
let count = vector(length(index))
let inner = count - nest*floor((count + 0.5)/nest)
let recorded = (abs(phase - 7) lt 0.25)*(abs(inner - nest + 1) lt 0.25)
if abs(mean(recorded)*length(recorded) - 256) gt 0.5
  echo "sweep_error: the sweep does not hold one recorded point for each code"
  quit 1
end
let skipped = 1 - recorded

* gate lines
* A failed operating point can leave a latch between its rails. Every gate
* line must sit within 10 % of VDD of a rail at every code, or the run stops
* here with no figure. The figure is the largest distance of any line from
* its nearer rail.
let supply = v(vdd)[0]
let farthest = 0
foreach node u7 u6 u5 u4 u3 u2 u1 u0 ub7 ub6 ub5 ub4 ub3 ub2 ub1 ub0 d7 d6 d5 d4 d3 d2 d1 d0
  let line = v(xdut.$node)
  let distance = vecmax(recorded*(supply/2 - abs(line - supply/2)) - 1000*skipped)
  if distance gt farthest
    let farthest = distance
  end
end
if farthest gt 0.1*supply
  echo "latch_error: a gate line is more than 10 % of VDD from its rail"
  quit 1
end
let farthest_mv = farthest*1000
echo "gate_rail_max_mv = $&farthest_mv"

* codes applied
* step counts the codes, and point is the sweep point read for each.
let step = 0
let at48 = -1
let at255 = -1
let applied = vector(256)
let ladder_at = vector(256)
let output_at = vector(256)
while step le 255
  let point = nest*(9*step + 7) + nest - 1
  let code_now = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    let code_now = code_now + weight*(v(s$bit)[point] gt v(vdd_lv)[point]/2)
    let weight = 2*weight
  end
  let applied[step] = code_now
  let ladder_at[step] = v(xdut.vdac)[point]
  let output_at[step] = v(out)[point]
  if code_now eq 48
    let at48 = point
  end
  if code_now eq 255
    let at255 = point
  end
  let step = step + 1
end
if (at48 lt 0) or (at255 lt 0)
  echo "sweep_error: codes 48 and 255 were not both applied"
  quit 1
end

* saturation margins
* vds less vdsat of the buffer devices whose headroom binds at one end. The
* buffer is drawn, so they carry the names of its merged extraction: xtail,
* xinput_p, xdriver and xsource in the order below.
let tail48    = @n.xdut.xbuffer.xhv_pmos_tail_vbp_vdd_vdd.nsg13_hv_pmos[vsat][at48]
let tail255   = @n.xdut.xbuffer.xhv_pmos_tail_vbp_vdd_vdd.nsg13_hv_pmos[vsat][at255]
let input48   = @n.xdut.xbuffer.xhv_pmos_first_inp_tail_tail.nsg13_hv_pmos[vsat][at48]
let input255  = @n.xdut.xbuffer.xhv_pmos_first_inp_tail_tail.nsg13_hv_pmos[vsat][at255]
let driver48  = @n.xdut.xbuffer.xhv_nmos_out_first_vss_vss.nsg13_hv_nmos[vsat][at48]
let driver255 = @n.xdut.xbuffer.xhv_nmos_out_first_vss_vss.nsg13_hv_nmos[vsat][at255]
let source48  = @n.xdut.xbuffer.xhv_pmos_out_vbp_vdd_vdd.nsg13_hv_pmos[vsat][at48]
let source255 = @n.xdut.xbuffer.xhv_pmos_out_vbp_vdd_vdd.nsg13_hv_pmos[vsat][at255]
if nest eq 2
  if (v(code)[at48] ne 295) or (v(code)[at255] ne 1537)
    echo "sweep_error: codes 48 and 255 are not at the points solved afresh"
    quit 1
  end
  let tail48    = {$point48}.margins[0]
  let tail255   = {$point255}.margins[0]
  let input48   = {$point48}.margins[1]
  let input255  = {$point255}.margins[1]
  let driver48  = {$point48}.margins[2]
  let driver255 = {$point255}.margins[2]
  let source48  = {$point48}.margins[3]
  let source255 = {$point255}.margins[3]
end
echo "margin_tail_v = $&tail48 at code 48, $&tail255 at code 255"
echo "margin_input_v = $&input48 at code 48, $&input255 at code 255"
echo "margin_driver_v = $&driver48 at code 48, $&driver255 at code 255"
echo "margin_source_v = $&source48 at code 48, $&source255 at code 255"

* offset and reference drop
let offset = (v(out)[at48] - 48*1.2/256)*1000
echo "offset48_mv = $&offset"
let dip = (1.2 - vecmin(v(vref) + 1000*skipped))*1000
echo "vref_drop_max_mv = $&dip"

* sweep records
* Written by wrdata from plots of their own, one line per step with the code
* read back from the bit sources, because echo rounds to six digits. The
* linearity code sorts them.
set sweep = $curplot
setplot new
let code = {$sweep}.applied
let ladder = {$sweep}.ladder_at
shell rm -f ladder.txt output.txt
wrdata ladder.txt ladder
setplot new
let code = {$sweep}.applied
let output = {$sweep}.output_at
wrdata output.txt output
.endc
.end
