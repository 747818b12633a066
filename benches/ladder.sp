Gilrung ladder bench: 256-code sweep, DNL at the ladder output
* ----------------------------------------------------------------------------
* ladder.sp    Ladder alone, switch gates from the rails
* ----------------------------------------------------------------------------
* Transistor schematic (or extracted layout): one gilrung_ladder with its
* switches, vdac unloaded. The gates are driven from VDD and VSS by ideal
* sources, because this bench judges the ladder and not its level shifters.

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vsupply   vdd       0  {vdd}
vrefsrc   vref_src  0  1.2
rref      vref_src  vref  10

* ----------------------------------------------------------------------------
* Gate drive
* ----------------------------------------------------------------------------
* Bit k changes at an eighth of a code times k+1, so only one leg moves in
* each step of the sweep.

.func staggered(x, delay) = floor(x - delay) + 1
.func bit(value, weight) = floor(value/weight) - 2*floor(value/(2*weight))

vcode  code 0 0

bu7   u7  0 v = {vdd} * bit(staggered(v(code), 1.000), 128)
bu6   u6  0 v = {vdd} * bit(staggered(v(code), 0.875), 64)
bu5   u5  0 v = {vdd} * bit(staggered(v(code), 0.750), 32)
bu4   u4  0 v = {vdd} * bit(staggered(v(code), 0.625), 16)
bu3   u3  0 v = {vdd} * bit(staggered(v(code), 0.500), 8)
bu2   u2  0 v = {vdd} * bit(staggered(v(code), 0.375), 4)
bu1   u1  0 v = {vdd} * bit(staggered(v(code), 0.250), 2)
bu0   u0  0 v = {vdd} * bit(staggered(v(code), 0.125), 1)

bub7  ub7 0 v = {vdd} - v(u7)
bub6  ub6 0 v = {vdd} - v(u6)
bub5  ub5 0 v = {vdd} - v(u5)
bub4  ub4 0 v = {vdd} - v(u4)
bub3  ub3 0 v = {vdd} - v(u3)
bub2  ub2 0 v = {vdd} - v(u2)
bub1  ub1 0 v = {vdd} - v(u1)
bub0  ub0 0 v = {vdd} - v(u0)

bd7   d7  0 v = {vdd} - v(u7)
bd6   d6  0 v = {vdd} - v(u6)
bd5   d5  0 v = {vdd} - v(u5)
bd4   d4  0 v = {vdd} - v(u4)
bd3   d3  0 v = {vdd} - v(u3)
bd2   d2  0 v = {vdd} - v(u2)
bd1   d1  0 v = {vdd} - v(u1)
bd0   d0  0 v = {vdd} - v(u0)

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------

xladder vref vdac u7 u6 u5 u4 u3 u2 u1 u0 ub7 ub6 ub5 ub4 ub3 ub2 ub1 ub0
+ d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 gilrung_ladder

* ----------------------------------------------------------------------------
* Sweep and records
* ----------------------------------------------------------------------------
* Whole codes are every eighth point. A short sweep stops the run, so that
* the post script never reads a partial record.
*
* The record is written by wrdata from a plot of its own, because echo rounds
* to six digits (10 uV, 0.002 LSB), which hides a termination step of 0.1 um.

.control
save v(vdac) v(vref)
dc vcode 0 255 0.125

if length(v(vdac)) ne 2041
  echo "sweep_error: the sweep stopped before code 255"
  quit 1
end

let full = v(vdac)[8*255]*1000
let dip = (1.2 - vecmin(v(vref)))*1000
echo "vdac_full_mv = $&full"
echo "vref_drop_max_mv = $&dip"

set sweep = $curplot
setplot new
* the first vector of a new plot is its scale, so each line leads with its code
let code = vector(256)
let ladder = vector(256)
let index = 0
while index le 255
  let ladder[index] = {$sweep}.v(vdac)[8*index]
  let index = index + 1
end
shell rm -f ladder.txt
wrdata ladder.txt ladder
.endc

.end
