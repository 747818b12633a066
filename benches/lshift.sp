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

xshift  din  0  vdd  u7  ub7  d7  vdd  vdd_lv  0  gilrung_lshift
xladder vref vdac u7 0 0 0 0 0 0 0 ub7 vdd vdd vdd vdd vdd vdd vdd
+ d7 vdd vdd vdd vdd vdd vdd vdd vdd 0 gilrung_ladder

.save v(din) v(u7) v(ub7) v(d7) i(vrefsrc) v(vdd) v(vdd_lv)
.tran 20p 130n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each delay runs from the buffer output at half VDD_LV to the last of the
* three gate lines at half VDD. A shifter that never flips leaves a measure
* unset, and then no figure is printed so that the row fails.

* KLU, chosen by measurement (Gilrung design notes, section 4.11): at ss_cold
* the run took 12 s with Sparse 1.3 and 10 s with KLU, which printed
* the same figures at every corner
* but the residues of the low lines, which moved by a few fV.
.option klu

.control
run

let half_lv = v(vdd_lv)[0] / 2
let half_hv = v(vdd)[0] / 2
let vdd_now = v(vdd)[0]

let in_rise  = -1
let in_fall  = -1
meas tran in_rise  when v(din)=$&half_lv rise=1
meas tran in_fall  when v(din)=$&half_lv fall=1

* up lines rise on u and fall on ub and d, and back on the falling input
let u_on    = -1
let ub_on   = -1
let d_off   = -1
let u_off   = -1
let ub_off  = -1
let d_on    = -1
meas tran u_on   when v(u7)=$&half_hv  rise=1 td=$&in_rise
meas tran ub_on  when v(ub7)=$&half_hv fall=1 td=$&in_rise
meas tran d_off  when v(d7)=$&half_hv  fall=1 td=$&in_rise
meas tran u_off  when v(u7)=$&half_hv  fall=1 td=$&in_fall
meas tran ub_off when v(ub7)=$&half_hv rise=1 td=$&in_fall
meas tran d_on   when v(d7)=$&half_hv  rise=1 td=$&in_fall

let iref = -i(vrefsrc)
meas tran iref_peak max iref from=$&in_rise

* Final states, so that a glitch across half VDD is not taken for a flip
meas tran u_high  find v(u7)  at=60n
meas tran ub_low  find v(ub7) at=60n
meas tran d_low   find v(d7)  at=60n
meas tran u_low   find v(u7)  at=125n
meas tran ub_high find v(ub7) at=125n
meas tran d_high  find v(d7)  at=125n

let found = (in_rise gt 0) & (in_fall gt 0)
let found = found & (u_on gt in_rise) & (ub_on gt in_rise) & (d_off gt in_rise)
let found = found & (u_off gt in_fall) & (ub_off gt in_fall) & (d_on gt in_fall)
let settled = (u_high gt 0.9*vdd_now) & (ub_low lt 0.1*vdd_now) & (d_low lt 0.1*vdd_now)
let settled = settled & (u_low lt 0.1*vdd_now) & (ub_high gt 0.9*vdd_now) & (d_high gt 0.9*vdd_now)

if found & settled
  let rise_end = u_on
  if ub_on gt rise_end
    let rise_end = ub_on
  end
  let fall_end = d_on
  if u_off gt fall_end
    let fall_end = u_off
  end
  if ub_off gt fall_end
    let fall_end = ub_off
  end
  let rise_ns = (rise_end - in_rise) * 1e9
  let fall_ns = (fall_end - in_fall) * 1e9
  let toggle_ns = rise_ns
  if fall_ns gt rise_ns
    let toggle_ns = fall_ns
  end
  let order_up_ns = (u_on - d_off) * 1e9
  let order_down_ns = (d_on - u_off) * 1e9
  let vref_peak_ma = iref_peak * 1e3
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "down_off_to_up_on_ns = $&order_up_ns"
  echo "up_off_to_down_on_ns = $&order_down_ns"
  echo "vref_peak_ma = $&vref_peak_ma"
  echo "toggle_ns = $&toggle_ns"
else
  echo "ERROR: level shifter did not flip cleanly, toggle_ns not printed"
  echo "  edges found $&found, final states at the rails $&settled"
end
.endc

.end
