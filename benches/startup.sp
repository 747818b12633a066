Gilrung startup bench: reference ready after a supply ramp of tramp
* ----------------------------------------------------------------------------
* startup.sp    Reference and buffer start-up on a VDD ramp
* ----------------------------------------------------------------------------
* Extracted gilrung_bias with the extracted gilrung_buffer on its vbp, the
* buffer following 0.6 V through one ladder unit into 10 pF. VDD rises from 0 V
* over tramp. The reference current is read in the 0 V source on the bias's vdd
* pin.

.param tstop = {tramp + 120u}
.param tmax  = {min(tramp / 50, 1u)}

* ----------------------------------------------------------------------------
* Supplies and level
* ----------------------------------------------------------------------------
* The dc value serves the running-state operating point, the ramp the
* transient, which starts from 0 V everywhere.

vsupply   vdd      0  dc {vdd} pwl(0 0 {tramp} {vdd})
vsense    vdd      vdd_bias  0
vlevel    level    0  0.6

* ----------------------------------------------------------------------------
* Reference, buffer and load
* ----------------------------------------------------------------------------

xbias     vbp  0  vdd  vdd_bias  0  gilrung_bias
xsource   level  inp  0  rppd w=3u l=180u b=0
xbuffer   inp  out  out  vbp  0  vdd  0  gilrung_buffer
cload     out  0  10p

* ----------------------------------------------------------------------------
* Dead-state hold
* ----------------------------------------------------------------------------
* A reference can leave its zero-current state by itself on a fast ramp,
* through the PMOS mirror that conducts while vbp lags VDD. To show that the
* start-up leg, not the ramp, brings it up, vbp is held at VDD until VDD
* reaches 95 % and released in 10 ns. In the operating point the hold is off.

xhold     vbp  hold  vdd  vdd  sg13_hv_pmos w=2u l=0.5u
vhold     hold 0  dc {vdd} pwl(0 0 {0.95 * tramp} 0 {0.95 * tramp + 10n} {vdd})

* Running state, for the operating point only
.nodeset v(vbp)={vdd - 0.85} v(xbias.gate)=0.9 v(xbias.sense)=0 v(xbias.source)=0.15

.tran {tmax / 10} {tstop} 0 {tmax}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The running-state current comes from the operating point at the final VDD,
* never from the end of the transient, so a reference that stays dead cannot
* read as settled. Both it and the final current must lie within 4 to 25 uA,
* which is 0.4 to 2.5 times the 5 uA of each of the two branches.

* Sparse 1.3, ngspice's default: with KLU ready_us moved from 1.1303 to
* 1.1186 us at ss_cold on the 1 ms ramp (Gilrung design notes, section 4.11).

* The kick is judged by its gate, sense, which is labelled in the drawn bias.
* A device's name in the merged extraction follows its nets, so it changes
* under a planted fault and a probe by that name would void the run.

.control
save v(vdd) v(out) i(vsense) v(xbias.sense)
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

* curve for the datasheet
wrdata startup.txt iref v(vdd)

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
