Gilrung level shifter toggle with its switch load
* ----------------------------------------------------------------------------
* lshift.sp    Level shifter toggle into one ladder leg
* ----------------------------------------------------------------------------
* Transistor schematic: one gilrung_lshift driving the bit 7 switches of a
* gilrung_ladder, its input from a stdcell buffer on VDD_LV.

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vsupply     vdd       0  {vdd}
vsupply_lv  vdd_lv    0  {vdd_lv}
vrefsrc     vref_src  0  1.2
rref        vref_src  vref  10

* ----------------------------------------------------------------------------
* Input driver
* ----------------------------------------------------------------------------

vstim   stim  0    pulse(0 {vdd_lv} 5n 200p 200p 60n 130n)
xdrv    din   stim vdd_lv 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Shifter and its load
* ----------------------------------------------------------------------------
* Only bit 7 moves. The other legs are held at code 0 from the rails.

xshift  din  q7  qb7  vdd  vdd_lv  0  gilrung_lshift
xladder vref vdac q7 0 0 0 0 0 0 0 qb7 vdd vdd vdd vdd vdd vdd vdd vdd 0 gilrung_ladder

.save v(din) v(q7) v(qb7) i(vrefsrc) v(vdd) v(vdd_lv)
.tran 20p 130n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each delay runs from the buffer output at half VDD_LV to the later of q and
* qb at half VDD. A shifter that never flips leaves a measure unset, and then
* no figure is printed so that the row fails.

.control
run

let half_lv = v(vdd_lv)[0] / 2
let half_hv = v(vdd)[0] / 2

let in_rise  = -1
let in_fall  = -1
let q_rise   = -1
let qb_fall  = -1
let q_fall   = -1
let qb_rise  = -1
meas tran in_rise  when v(din)=$&half_lv rise=1
meas tran in_fall  when v(din)=$&half_lv fall=1
meas tran q_rise   when v(q7)=$&half_hv  rise=1 td=$&in_rise
meas tran qb_fall  when v(qb7)=$&half_hv fall=1 td=$&in_rise
meas tran q_fall   when v(q7)=$&half_hv  fall=1 td=$&in_fall
meas tran qb_rise  when v(qb7)=$&half_hv rise=1 td=$&in_fall

let iref = -i(vrefsrc)
meas tran iref_peak max iref from=$&in_rise

* Final states, so that a glitch across half VDD is not taken for a flip
meas tran q_high  find v(q7)  at=60n
meas tran qb_low  find v(qb7) at=60n
meas tran q_low   find v(q7)  at=125n
meas tran qb_high find v(qb7) at=125n

let vdd_now = v(vdd)[0]
let found = (in_rise gt 0) & (in_fall gt 0) & (q_rise gt in_rise) & (qb_fall gt in_rise)
let found = found & (q_fall gt in_fall) & (qb_rise gt in_fall)
let settled = (q_high gt 0.9 * vdd_now) & (qb_low lt 0.1 * vdd_now)
let settled = settled & (q_low lt 0.1 * vdd_now) & (qb_high gt 0.9 * vdd_now)

if found & settled
  let rise_end = q_rise
  if qb_fall gt q_rise
    let rise_end = qb_fall
  end
  let fall_end = q_fall
  if qb_rise gt q_fall
    let fall_end = qb_rise
  end
  let rise_ns = (rise_end - in_rise) * 1e9
  let fall_ns = (fall_end - in_fall) * 1e9
  let toggle_ns = rise_ns
  if fall_ns gt rise_ns
    let toggle_ns = fall_ns
  end
  let vref_peak_ma = iref_peak * 1e3
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "vref_peak_ma = $&vref_peak_ma"
  echo "toggle_ns = $&toggle_ns"
else
  echo "ERROR: level shifter did not flip cleanly, toggle_ns not printed"
  echo "  edges found $&found, final states at the rails $&settled"
end
.endc

.end
