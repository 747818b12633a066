Gilrung power-down bench: code 255, pd high and low again
* ----------------------------------------------------------------------------
* powerdown.sp    Whole DAC into power-down and awake again
* ----------------------------------------------------------------------------

.include netlist/gilrung.spice
.include benches/drivers.spice
.include build/seq/gilrung_seq.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* The pin drivers have a supply of their own, so that vlv carries the
* macro's VDD_LV current alone.
vdd    vdd       0    {vdd}
vlv    vdd_lv    0    {vdd_lv}
vlvd   vdd_lvd   0    {vdd_lv}
vref   vref_src  0    1.2
rref   vref_src  vref 10

* ----------------------------------------------------------------------------
* Pin drivers
* ----------------------------------------------------------------------------
* Code 255 in normal mode throughout. pd rises at 2 us and falls at 22 us.
vbits  s1  0 {vdd_lv}
vten   st  0 0
vsel   ssel 0 0
vpd    spd 0 pwl(0 0 2u 0 2.0002u {vdd_lv} 22u {vdd_lv} 22.0002u 0)
vclk   sclk 0 0
vrst   srst 0 {vdd_lv}

xdrivers s1 s1 s1 s1 s1 s1 s1 s1 st ssel spd sclk srst
+ c7 c6 c5 c4 c3 c2 c1 c0 ten tsel tpd clk rstn vdd_lvd 0 gilrung_drivers

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut vdd vdd_lv 0 vref c7 c6 c5 c4 c3 c2 c1 c0 ten tsel tpd clk rstn done out pad gilrung
cload out 0 10p
rtest pad 0 10meg
ctest pad 0 20p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Power-down is read from 7 to 22 us, once the clamps have emptied the
* load, and its currents as means over the last 5 us of it. Wake runs from
* pd falling at the pin to the last exit of out from 0.5 LSB around its
* level at 36 to 38 us.

.option klu

.control
save v(out) v(tpd) v(vdd_lv) i(vdd) i(vref) i(vlv)
tran 2n 38u 0 20n

* pd edges at the pin, and out awake at code 255
let half_lv = v(vdd_lv)[0] / 2
let pd_rise = 0
let pd_fall = 0
let awake_out = -1
let final = -1
meas tran pd_rise when v(tpd)=$&half_lv rise=1
meas tran pd_fall when v(tpd)=$&half_lv fall=1
meas tran awake_out avg v(out) from=1.5u to=2u
meas tran final avg v(out) from=36u to=38u
if (pd_rise lt 1.9e-6) or (pd_fall lt 21.9e-6) or (awake_out lt 1) or (final lt 1)
  echo "powerdown_error: a pd edge or the code-255 level was not found"
  quit 1
end

* power-down state
let draw = -i(vdd) - i(vref)
let vref_draw = -i(vref)
let lv_draw = -i(vlv)
meas tran pd_total avg draw from=17u to=22u
meas tran pd_vref avg vref_draw from=17u to=22u
meas tran pd_lv avg lv_draw from=17u to=22u
let out_size = abs(v(out))
meas tran pd_out_max max out_size from=7u to=22u
let pd_current_ua = pd_total*1e6
let pd_vref_ua = pd_vref*1e6
let pd_lv_ua = pd_lv*1e6
let pd_out_mv = pd_out_max*1000
echo "pd_current_ua = $&pd_current_ua"
echo "pd_vref_ua = $&pd_vref_ua"
echo "pd_lv_ua = $&pd_lv_ua"
echo "pd_out_mv = $&pd_out_mv"

* wake, last exit from the 0.5 LSB band
let error = abs(v(out) - final)
let tlast = 0
meas tran tlast when error=2.34e-3 fall=last from=22u to=38u
if tlast lt pd_fall
  echo "powerdown_error: out never left the band around its awake level"
  quit 1
end
let wake = (tlast - pd_fall)*1e6
let awake_shift_mv = (final - awake_out)*1000
echo "wake_us = $&wake"
echo "awake_shift_mv = $&awake_shift_mv"
.endc
.end
