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

bq7   q7  0 v = {vdd} * bit(staggered(v(code), 1.000), 128)
bq6   q6  0 v = {vdd} * bit(staggered(v(code), 0.875), 64)
bq5   q5  0 v = {vdd} * bit(staggered(v(code), 0.750), 32)
bq4   q4  0 v = {vdd} * bit(staggered(v(code), 0.625), 16)
bq3   q3  0 v = {vdd} * bit(staggered(v(code), 0.500), 8)
bq2   q2  0 v = {vdd} * bit(staggered(v(code), 0.375), 4)
bq1   q1  0 v = {vdd} * bit(staggered(v(code), 0.250), 2)
bq0   q0  0 v = {vdd} * bit(staggered(v(code), 0.125), 1)

bqb7  qb7 0 v = {vdd} - v(q7)
bqb6  qb6 0 v = {vdd} - v(q6)
bqb5  qb5 0 v = {vdd} - v(q5)
bqb4  qb4 0 v = {vdd} - v(q4)
bqb3  qb3 0 v = {vdd} - v(q3)
bqb2  qb2 0 v = {vdd} - v(q2)
bqb1  qb1 0 v = {vdd} - v(q1)
bqb0  qb0 0 v = {vdd} - v(q0)

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------

xladder vref vdac q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vdd 0
+ gilrung_ladder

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
