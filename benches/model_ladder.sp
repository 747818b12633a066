Gilrung model bench: ladder bit weights and VREF current
* ----------------------------------------------------------------------------
* model_ladder.sp    Ladder alone from an ideal VREF, every code
* ----------------------------------------------------------------------------
* Extracted ladder with its switches. The model bench puts the kit header and
* the cells in front of this deck. VREF is an ideal 1.2 V here, because the
* model applies the 10 ohm source on its own, and the gates swing from rail
* to rail as the level shifters drive them in the macro.

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vsupply  vdd   0  {vdd}
vref     vref  0  1.2

* ----------------------------------------------------------------------------
* Gate drive
* ----------------------------------------------------------------------------

.func bit(value, weight) = floor(value/weight) - 2*floor(value/(2*weight))

vcode  code 0 0

bu7   u7   0  v = {vdd} * bit(v(code) + 0.5, 128)
bu6   u6   0  v = {vdd} * bit(v(code) + 0.5, 64)
bu5   u5   0  v = {vdd} * bit(v(code) + 0.5, 32)
bu4   u4   0  v = {vdd} * bit(v(code) + 0.5, 16)
bu3   u3   0  v = {vdd} * bit(v(code) + 0.5, 8)
bu2   u2   0  v = {vdd} * bit(v(code) + 0.5, 4)
bu1   u1   0  v = {vdd} * bit(v(code) + 0.5, 2)
bu0   u0   0  v = {vdd} * bit(v(code) + 0.5, 1)

bub7  ub7  0  v = {vdd} - v(u7)
bd7   d7   0  v = {vdd} - v(u7)
bub6  ub6  0  v = {vdd} - v(u6)
bd6   d6   0  v = {vdd} - v(u6)
bub5  ub5  0  v = {vdd} - v(u5)
bd5   d5   0  v = {vdd} - v(u5)
bub4  ub4  0  v = {vdd} - v(u4)
bd4   d4   0  v = {vdd} - v(u4)
bub3  ub3  0  v = {vdd} - v(u3)
bd3   d3   0  v = {vdd} - v(u3)
bub2  ub2  0  v = {vdd} - v(u2)
bd2   d2   0  v = {vdd} - v(u2)
bub1  ub1  0  v = {vdd} - v(u1)
bd1   d1   0  v = {vdd} - v(u1)
bub0  ub0  0  v = {vdd} - v(u0)
bd0   d0   0  v = {vdd} - v(u0)

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------

xladder vref vdac u7 u6 u5 u4 u3 u2 u1 u0 ub7 ub6 ub5 ub4 ub3 ub2 ub1 ub0
+ d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 gilrung_ladder

* ----------------------------------------------------------------------------
* Sweep and record
* ----------------------------------------------------------------------------
* wrdata keeps every digit, where echo would round the output to 10 uV.

.control
save v(vdac) i(vref)
dc vcode 0 255 1

if length(v(vdac)) ne 256
  echo "sweep_error: the ladder sweep stopped before code 255"
  quit 1
end

let ladder = v(vdac)
let current = -i(vref)
set wr_singlescale
set wr_vecnames
shell rm -f ladder_block.txt
wrdata ladder_block.txt ladder current
echo "ladder_sweep = done"
.endc

.end
