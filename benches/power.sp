Gilrung power bench: logic-supply detector and sleep control
* ----------------------------------------------------------------------------
* power.sp    Logic-supply detector and sleep control
* ----------------------------------------------------------------------------
* Transistor schematic: gilrung_power alone, its outputs loaded with the gates
* of their next stages and asleep driven by an hv inverter pair. Two transients
* run on the same circuit. In the first VDD rises from 0 V over tramp with
* VDD_LV at 0 V. In the second VDD stands at its value while VDD_LV rises to
* its own, and then asleep is raised and dropped again. The block's VDD current
* is read in the 0 V source on its vdd pin.

* Rows that set no ramp run the 1 us one. ramp_case is 1 for the first
* transient and 0 for the second.
.param tramp     = 1u
.param ramp_case = 1

* det charges 1.5 pF from tens of nA near the threshold, so VDD_LV rises over
* 2 s, which reads the threshold within 0.5 mV of a 20 s rise.
.param lv_start  = 50u
.param lv_ramp   = 2
.param lv_end    = {lv_start + lv_ramp}
.param wake_rise = {lv_end + 100u}
.param wake_fall = {lv_end + 300u}
.param hold_end  = {lv_end + 500u}

.csparam supply      = {vdd}
.csparam ramp_stop   = {2 * tramp}
.csparam ramp_max    = {tramp / 500}
.csparam hold_stop   = {hold_end}
.csparam hold_max    = {lv_ramp / 4000}
.csparam asleep_read = {wake_fall - 20u}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsupply     vdd     0          pwl(0 {vdd * (1 - ramp_case)} {tramp} {vdd})
vsense      vdd     vdd_block  0
vsupply_lv  vdd_lv  0          pwl(0 0 {lv_start} 0 {lv_end} {vdd_lv * (1 - ramp_case)})

* ----------------------------------------------------------------------------
* Power-down request
* ----------------------------------------------------------------------------

vwake   wake    0      pwl(0 0 {wake_rise} 0 {wake_rise + 10n} {vdd * (1 - ramp_case)}
+                          {wake_fall} {vdd * (1 - ramp_case)} {wake_fall + 10n} 0)
xwaken  wakeb   wake   0    0    sg13_hv_nmos w=1u l=0.45u
xwakep  wakeb   wake   vdd  vdd  sg13_hv_pmos w=2u l=0.4u
xaskn   asleep  wakeb  0    0    sg13_hv_nmos w=1u l=0.45u
xaskp   asleep  wakeb  vdd  vdd  sg13_hv_pmos w=2u l=0.4u

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------

xpower  vdd_lv  asleep  lv_low  sleep  sleep_b  vdd_block  0  gilrung_power

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* level shifter resets
xreset0   0  lv_low  0  0  sg13_hv_nmos w=1u l=0.45u
xreset1   0  lv_low  0  0  sg13_hv_nmos w=1u l=0.45u
xreset2   0  lv_low  0  0  sg13_hv_nmos w=1u l=0.45u
xreset3   0  lv_low  0  0  sg13_hv_nmos w=1u l=0.45u
xreset4   0  lv_low  0  0  sg13_hv_nmos w=1u l=0.45u
xreset5   0  lv_low  0  0  sg13_hv_nmos w=1u l=0.45u
xreset6   0  lv_low  0  0  sg13_hv_nmos w=1u l=0.45u
xreset7   0  lv_low  0  0  sg13_hv_nmos w=1u l=0.45u
xreset8   0  lv_low  0  0  sg13_hv_nmos w=1u l=0.45u
xreset9   0  lv_low  0  0  sg13_hv_nmos w=1u l=0.45u
xreset10  0  lv_low  0  0  sg13_hv_nmos w=1u l=0.45u

* sleep clamps
xclamp0   0  sleep  0  0  sg13_hv_nmos w=4u l=0.45u
xclamp1   0  sleep  0  0  sg13_hv_nmos w=4u l=0.45u
xclamp2   0  sleep  0  0  sg13_hv_nmos w=4u l=0.45u
xclamp3   0  sleep  0  0  sg13_hv_nmos w=4u l=0.45u

* sleep_b switches
xswitch0  vdd  sleep_b  vdd  vdd  sg13_hv_pmos w=2u l=0.45u
xswitch1  vdd  sleep_b  vdd  vdd  sg13_hv_pmos w=2u l=0.45u

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each level is read against VDD at the same instant, over every time point
* at which VDD is at least 1 V.

.control
save v(vdd) v(vdd_lv) v(lv_low) v(sleep) v(sleep_b) i(vsense)

* VDD ramp
tran $&ramp_max $&ramp_stop 0 $&ramp_max

let above = v(vdd) ge 1
let divisor = v(vdd) + (1 - above)
let low_pct = 100 * v(lv_low) / divisor * above + 1000 * (1 - above)
let sleep_pct = 100 * v(sleep) / divisor * above + 1000 * (1 - above)
let supply_end = v(vdd)[length(time) - 1]
let ramp_us = ramp_stop / 2 * 1e6

if (vecmax(above) lt 1) | (supply_end lt 0.99 * supply)
  echo "ERROR: VDD ended at $&supply_end V, lv_low_min_pct and sleep_min_pct not printed"
else
  let lv_low_min_pct = vecmin(low_pct)
  let sleep_min_pct = vecmin(sleep_pct)
  echo "ramp_us = $&ramp_us"
  echo "lv_low_min_pct = $&lv_low_min_pct"
  echo "sleep_min_pct = $&sleep_min_pct"
end

* VDD_LV ramp
alterparam ramp_case = 0
reset
tran 1u $&hold_stop 0 $&hold_max

let half = supply / 2
let last = length(time) - 1
let release = -1
meas tran release find v(vdd_lv) when v(lv_low)=$&half fall=1
meas tran sleep_asleep find v(sleep) at=$&asleep_read
meas tran sleep_b_asleep find v(sleep_b) at=$&asleep_read

let low_start = v(lv_low)[0]
let lv_end_v = v(vdd_lv)[last]
let lv_low_on_mv = v(lv_low)[last] * 1e3
let idd_ua = i(vsense)[last] * 1e6
let sleep_asleep_pct = 100 * sleep_asleep / supply
let sleep_b_asleep_pct = 100 * sleep_b_asleep / supply
let sleep_awake_pct = 100 * v(sleep)[last] / supply
let sleep_b_awake_pct = 100 * v(sleep_b)[last] / supply

if (release le 0) | (low_start lt 0.9 * supply)
  echo "ERROR: lv_low started at $&low_start V and never fell through half VDD, threshold_v not printed"
else
  let threshold_v = release
  echo "threshold_v = $&threshold_v"
end
echo "vdd_lv_end = $&lv_end_v"
echo "lv_low_on_mv = $&lv_low_on_mv"
echo "idd_ua = $&idd_ua"
echo "sleep_asleep_pct = $&sleep_asleep_pct"
echo "sleep_b_asleep_pct = $&sleep_b_asleep_pct"
echo "sleep_awake_pct = $&sleep_awake_pct"
echo "sleep_b_awake_pct = $&sleep_b_awake_pct"
.endc

.end
