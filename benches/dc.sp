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
vref   vref_src 0    1.2
rref   vref_src vref 10

* ----------------------------------------------------------------------------
* Code generation
* ----------------------------------------------------------------------------
* The swept source is a step index, and the code applied at step n is its
* Gray code, n xor n/2. Each bit is cut out by a behavioural source and
* reaches its code pin through a stdcell buffer, and the stand-in for the
* sequencer passes it on through one more, so every level shifter sees the
* logic supply's own levels and drive. The synthesised sequencer made each
* run four to ten times as long, which CI cannot afford for 96 runs. Exactly
* one bit and one level shifter change from each step to the next. A latch
* then flips alone at each step, which is where a warm-started operating
* point converges, and the sweep needs only 256 points. Bit k of the Gray
* code is bit k+1 of n + 2^k. The half offset keeps floor() away from exact
* integers.
.func bit(value, weight) = floor(value/weight) - 2*floor(value/(2*weight))
.func gray(index, weight) = bit(index + 0.5 + weight, 2*weight)

vcode  code 0 0
bbit7  s7 0 v = {vdd_lv} * gray(v(code), 128)
bbit6  s6 0 v = {vdd_lv} * gray(v(code), 64)
bbit5  s5 0 v = {vdd_lv} * gray(v(code), 32)
bbit4  s4 0 v = {vdd_lv} * gray(v(code), 16)
bbit3  s3 0 v = {vdd_lv} * gray(v(code), 8)
bbit2  s2 0 v = {vdd_lv} * gray(v(code), 4)
bbit1  s1 0 v = {vdd_lv} * gray(v(code), 2)
bbit0  s0 0 v = {vdd_lv} * gray(v(code), 1)
vten   st 0 0
vclk   sclk 0 0
vrst   srst 0 {vdd_lv}

xdrivers s7 s6 s5 s4 s3 s2 s1 s0 st sclk srst
+ c7 c6 c5 c4 c3 c2 c1 c0 ten clk rstn vdd_lv 0 gilrung_drivers

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut vdd vdd_lv 0 vref c7 c6 c5 c4 c3 c2 c1 c0 ten clk rstn done out pad gilrung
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
save v(out) v(xdut.vdac) v(vdd) v(vref) v(vdd_lv)
+ v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
+ @n.xdut.xbuffer.xtail.nsg13_hv_pmos[vsat] @n.xdut.xbuffer.xinput_p.nsg13_hv_pmos[vsat]
+ @n.xdut.xbuffer.xdriver.nsg13_hv_nmos[vsat] @n.xdut.xbuffer.xsource.nsg13_hv_pmos[vsat]
+ v(xdut.u7) v(xdut.u6) v(xdut.u5) v(xdut.u4) v(xdut.u3) v(xdut.u2) v(xdut.u1) v(xdut.u0)
+ v(xdut.ub7) v(xdut.ub6) v(xdut.ub5) v(xdut.ub4) v(xdut.ub3) v(xdut.ub2) v(xdut.ub1) v(xdut.ub0)
+ v(xdut.d7) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
dc vcode 0 255 1

if length(v(out)) ne 256
  echo "sweep_error: the sweep stopped before its last step"
  quit 1
end

* gate lines
* A failed operating point can leave a latch between its rails. Every gate
* line must sit within 10 % of VDD of a rail at every code, or the run stops
* here with no figure. The figure is the largest distance of any line from
* its nearer rail.
let supply = v(vdd)[0]
let farthest = 0
foreach node u7 u6 u5 u4 u3 u2 u1 u0 ub7 ub6 ub5 ub4 ub3 ub2 ub1 ub0 d7 d6 d5 d4 d3 d2 d1 d0
  let line = v(xdut.$node)
  let distance = vecmax(supply/2 - abs(line - supply/2))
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
let step = 0
let at48 = -1
let at255 = -1
let applied = vector(256)
while step le 255
  let code_now = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    let code_now = code_now + weight*(v(s$bit)[step] gt v(vdd_lv)[step]/2)
    let weight = 2*weight
  end
  let applied[step] = code_now
  if code_now eq 48
    let at48 = step
  end
  if code_now eq 255
    let at255 = step
  end
  let step = step + 1
end
if (at48 lt 0) or (at255 lt 0)
  echo "sweep_error: codes 48 and 255 were not both applied"
  quit 1
end

* saturation margins
* vds less vdsat of the buffer devices whose headroom binds at one end
let tail48    = @n.xdut.xbuffer.xtail.nsg13_hv_pmos[vsat][at48]
let tail255   = @n.xdut.xbuffer.xtail.nsg13_hv_pmos[vsat][at255]
let input48   = @n.xdut.xbuffer.xinput_p.nsg13_hv_pmos[vsat][at48]
let input255  = @n.xdut.xbuffer.xinput_p.nsg13_hv_pmos[vsat][at255]
let driver48  = @n.xdut.xbuffer.xdriver.nsg13_hv_nmos[vsat][at48]
let driver255 = @n.xdut.xbuffer.xdriver.nsg13_hv_nmos[vsat][at255]
let source48  = @n.xdut.xbuffer.xsource.nsg13_hv_pmos[vsat][at48]
let source255 = @n.xdut.xbuffer.xsource.nsg13_hv_pmos[vsat][at255]
echo "margin_tail_v = $&tail48 at code 48, $&tail255 at code 255"
echo "margin_input_v = $&input48 at code 48, $&input255 at code 255"
echo "margin_driver_v = $&driver48 at code 48, $&driver255 at code 255"
echo "margin_source_v = $&source48 at code 48, $&source255 at code 255"

* offset and reference drop
let offset = (v(out)[at48] - 48*1.2/256)*1000
echo "offset48_mv = $&offset"
let dip = (1.2 - vecmin(v(vref)))*1000
echo "vref_drop_max_mv = $&dip"

* sweep records
* Written by wrdata from plots of their own, one line per step with the code
* read back from the bit sources, because echo rounds to six digits. The
* linearity code sorts them.
set sweep = $curplot
setplot new
let code = {$sweep}.applied
let ladder = {$sweep}.v(xdut.vdac)
shell rm -f ladder.txt output.txt
wrdata ladder.txt ladder
setplot new
let code = {$sweep}.applied
let output = {$sweep}.v(out)
wrdata output.txt output
.endc
.end
