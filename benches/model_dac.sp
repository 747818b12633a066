Gilrung model bench: transistor DAC over every code
* ----------------------------------------------------------------------------
* model_dac.sp    Whole macro, warm-started sweep in Gray order
* ----------------------------------------------------------------------------
* Extracted ladder, the other blocks as transistor schematics. The model bench
* puts the kit header, the cells and the stdcells in front of this deck. The
* stimulus and loads are those of the dc bench.

.include netlist/gilrung.spice
.include benches/drivers.spice
.include build/seq/gilrung_seq.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdd    vdd       0    {vdd}
vlv    vdd_lv    0    {vdd_lv}
vref   vref_src  0    1.2
rref   vref_src  vref 10

* ----------------------------------------------------------------------------
* Code generation
* ----------------------------------------------------------------------------
* Step n applies the Gray code n xor n/2, so one level shifter flips at each
* step. Bit k of the Gray code is bit k+1 of n + 2^k.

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

cload  out  0  10p
rtest  pad  0  10meg
ctest  pad  0  20p

* KLU and the node shunt, as in the dc bench
.option klu rshunt=1e11

* ----------------------------------------------------------------------------
* Sweep and record
* ----------------------------------------------------------------------------
* Each gate line must sit within 10 % of VDD of a rail at every code, or a
* failed operating point has left a latch between its rails.

.control
save v(out) v(xdut.vdac) v(vdd) v(vdd_lv) v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
+ v(xdut.u7) v(xdut.u6) v(xdut.u5) v(xdut.u4) v(xdut.u3) v(xdut.u2) v(xdut.u1) v(xdut.u0)
+ v(xdut.ub7) v(xdut.ub6) v(xdut.ub5) v(xdut.ub4) v(xdut.ub3) v(xdut.ub2) v(xdut.ub1) v(xdut.ub0)
+ v(xdut.d7) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
dc vcode 0 255 1

if length(v(out)) ne 256
  echo "sweep_error: the transistor sweep stopped before its last step"
  quit 1
end

let supply = v(vdd)[0]
let worst = supply
foreach node u7 u6 u5 u4 u3 u2 u1 u0 ub7 ub6 ub5 ub4 ub3 ub2 ub1 ub0 d7 d6 d5 d4 d3 d2 d1 d0
  let rail = vecmin(abs(v(xdut.$node) - supply/2)) - 0.4*supply
  if rail lt worst
    let worst = rail
  end
end
if worst lt 0
  echo "latch_error: a gate line is more than 10 % of VDD from its rail"
  quit 1
end
echo "latch_margin_v = $&worst"

* The code of each step is read back from the bit sources.
set sweep = $curplot
setplot new
let code = vector(256)
let output = vector(256)
let ladder = vector(256)
let step = 0
while step le 255
  let applied = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    let applied = applied + weight*({$sweep}.v(s$bit)[step] gt {$sweep}.v(vdd_lv)[step]/2)
    let weight = 2*weight
  end
  let code[step] = applied
  let output[step] = {$sweep}.v(out)[step]
  let ladder[step] = {$sweep}.v(xdut.vdac)[step]
  let step = step + 1
end
set wr_singlescale
shell rm -f transistor.txt transistor_ladder.txt
wrdata transistor.txt output
wrdata transistor_ladder.txt ladder
echo "transistor_sweep = done"
.endc

.end
