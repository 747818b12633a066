Gilrung model bench: Verilog-A model over every code
* ----------------------------------------------------------------------------
* model_sweep.sp    Model driven as the transistor DAC, Gray order
* ----------------------------------------------------------------------------
* The model bench puts the kit header, the stdcells and the fitted model card
* (gilrung_fit) in front of this deck.

.include benches/drivers.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vlv  vdd_lv  0  {vdd_lv}

* ----------------------------------------------------------------------------
* Code generation
* ----------------------------------------------------------------------------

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
* Model and load
* ----------------------------------------------------------------------------

nmodel c7 c6 c5 c4 c3 c2 c1 c0 vdd_lv 0 out gilrung_fit
cload  out  0  10p

* ----------------------------------------------------------------------------
* Step from code 48 to 255
* ----------------------------------------------------------------------------
* The same edge as the settle bench, at 2 us. Bits 5 and 4 stay high.

vstep7  t7 0 pwl(0 0 2u 0 2.0002u {vdd_lv})
vstep6  t6 0 pwl(0 0 2u 0 2.0002u {vdd_lv})
vstep5  t5 0 {vdd_lv}
vstep4  t4 0 {vdd_lv}
vstep3  t3 0 pwl(0 0 2u 0 2.0002u {vdd_lv})
vstep2  t2 0 pwl(0 0 2u 0 2.0002u {vdd_lv})
vstep1  t1 0 pwl(0 0 2u 0 2.0002u {vdd_lv})
vstep0  t0 0 pwl(0 0 2u 0 2.0002u {vdd_lv})

xstep_drivers t7 t6 t5 t4 t3 t2 t1 t0 st ssel spd sclk srst
+ d7 d6 d5 d4 d3 d2 d1 d0 dten dtsel dtpd dclk drstn vdd_lv 0 gilrung_drivers

nstep  d7 d6 d5 d4 d3 d2 d1 d0 vdd_lv 0 step gilrung_fit
cstep  step  0  10p

* ----------------------------------------------------------------------------
* Sweep, record and step
* ----------------------------------------------------------------------------

.control
save v(out) v(vdd_lv) v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0) v(step) v(d7)
dc vcode 0 255 1

if length(v(out)) ne 256
  echo "sweep_error: the model sweep stopped before its last step"
  quit 1
end

set sweep = $curplot
setplot new
let code = vector(256)
let output = vector(256)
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
  let step = step + 1
end
set wr_singlescale
shell rm -f model.txt
wrdata model.txt output

* settling to 0.5 LSB, as the settle bench times it
tran 1n 6u 0 2n
let tedge = 0
let final = -1
meas tran tedge when v(d7)=0.6 rise=1
meas tran final avg v(step) from=5.5u to=6u
if (tedge lt 1.9e-6) or (final lt 1)
  echo "step_error: code edge or final level not found"
  quit 1
end
let error = abs(v(step) - final)
let tlast = 0
meas tran tlast when error=2.34e-3 fall=last
if tlast lt tedge
  echo "step_error: output never left the settling band"
  quit 1
end
let settle = (tlast - tedge)*1e6
echo "model_settle_us = $&settle"
wrdata model_step.txt v(step)
echo "model_sweep = done"
.endc

.end
