Gilrung bias startup bench: extracted reference ready after a supply ramp of tramp
* ----------------------------------------------------------------------------
* bias_startup.sp    Bias reference alone on a VDD ramp
* ----------------------------------------------------------------------------
* Extracted layout: gilrung_bias awake, vbp loaded by the gates of the
* buffer's tail and source. VDD rises from 0 V over tramp. The reference
* current is read in the 0 V source on the bias's vdd pin.

.param tstop = {tramp + 120u}
.param tmax  = {min(tramp / 50, 1u)}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* The dc value serves the running-state operating point, the ramp the
* transient, which starts from 0 V everywhere. sleep_b rides on the supply.

vsupply   vdd      0  dc {vdd} pwl(0 0 {tramp} {vdd})
vsense    vdd      vdd_bias  0

* ----------------------------------------------------------------------------
* Reference and load
* ----------------------------------------------------------------------------
* The buffer's tail and source are 22 mirror units of w=12u l=1u ng=2 on vbp.
* They are one device here, its drain on ground through vload.

xbias     vbp  0  vdd  vdd_bias  0  gilrung_bias
xload     load  vbp  vdd  vdd  sg13_hv_pmos w=264u l=1u ng=44
vload     load  0  0

* ----------------------------------------------------------------------------
* Dead-state hold
* ----------------------------------------------------------------------------
* As in the whole-DAC startup bench, vbp is held at VDD until VDD reaches
* 95 % and released in 10 ns, so that the start-up leg and not the ramp
* brings the loop up. In the operating point the hold is off.

xhold     vbp  hold  vdd  vdd  sg13_hv_pmos w=2u l=0.5u
vhold     hold 0  dc {vdd} pwl(0 0 {0.95 * tramp} 0 {0.95 * tramp + 10n} {vdd})

* Running state, for the operating point only
.nodeset v(vbp)={vdd - 0.85} v(xbias.gate)=0.9 v(xbias.sense)=0 v(xbias.source)=0.15

.tran {tmax / 10} {tstop} 0 {tmax}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The running-state current comes from the operating point at the final VDD,
* so a reference that stays dead cannot read as settled. It and the final
* current must both lie within 4 to 25 uA. The kick is judged by its gate,
* sense, a labelled net, because a device's merged name follows its nets.

.control
save v(vdd) i(vsense) v(xbias.sense)
op
let supply_final = v(vdd)
let iref_run = i(vsense)
set supply_final = "$&supply_final"
set iref_run = "$&iref_run"

run

let supply_final = $supply_final
let iref_run = $iref_run
let iref = i(vsense)
let window_ok = (iref_run ge 4u) & (iref_run le 25u)
let iref_end = iref[length(iref) - 1]
let end_ok = (iref_end ge 4u) & (iref_end le 25u)
let tend = time[length(time) - 1]

* 95 % of the final supply
let t95 = -1
meas tran t95 when v(vdd)=$&supply_final*0.95 rise=1

* last time outside 2 % of the running value
let error = abs(iref - iref_run) / iref_run
let tlast = -1
let error_end = error[length(error) - 1]
meas tran tlast when error=0.02 cross=last

* kick gate after start
let sense = v(xbias.sense)
let sense_mv = sense[length(sense) - 1] * 1e3

let iref_run_ua = iref_run * 1e6
let iref_end_ua = iref_end * 1e6
echo "iref_run_ua = $&iref_run_ua"
echo "iref_end_ua = $&iref_end_ua"

if (t95 le 0) | (window_ok = 0)
  echo "ERROR: supply never reached 95 % or the running-state current is outside 4 to 25 uA"
  echo "  running-state current $&iref_run_ua uA, ready_us not printed"
else
  if error_end gt 0.02
    let ready_us = (tend - t95) * 1e6
    echo "ERROR: the reference did not start, its current stays outside 2 % of the running state"
    echo "ready_us = $&ready_us"
  else
    if end_ok = 0
      echo "ERROR: final reference current $&iref_end_ua uA is outside 4 to 25 uA, ready_us not printed"
    else
      let ready_us = 0
      if tlast gt t95
        let ready_us = (tlast - t95) * 1e6
      end
      echo "ready_us = $&ready_us"
      echo "startup_sense_mv = $&sense_mv"
    end
  end
end
.endc

.end
