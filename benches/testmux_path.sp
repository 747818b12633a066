Gilrung test path bench: resistance from each channel's input to the pad
* ----------------------------------------------------------------------------
* testmux_path.sp    Test mux alone, path resistance of each channel
* ----------------------------------------------------------------------------
* Extracted layout: four copies of gilrung_testmux, the output channel on in
* two and the tap channel on in the other two, with the input at 0.225 V
* (code 48) and 1.195 V (code 255). The other input sits at the same level.
* A current stepped from 0 to 100 nA into each pad gives the path as the
* pad's voltage change over the step, so that the off leakage drops out.

* ----------------------------------------------------------------------------
* Supply and levels
* ----------------------------------------------------------------------------

vsupply     vdd       0  {vdd}
vlevel_low  lev_low   0  0.225
vlevel_high lev_high  0  1.195
vstep       step      0  0

* ----------------------------------------------------------------------------
* Output channel on
* ----------------------------------------------------------------------------

xout_low    lev_low   lev_low   pad_out_low   vdd  0  0  vdd  0  gilrung_testmux
xout_high   lev_high  lev_high  pad_out_high  vdd  0  0  vdd  0  gilrung_testmux

* ----------------------------------------------------------------------------
* Tap channel on
* ----------------------------------------------------------------------------

xtap_low    lev_low   lev_low   pad_tap_low   0  vdd  vdd  vdd  0  gilrung_testmux
xtap_high   lev_high  lev_high  pad_tap_high  0  vdd  vdd  vdd  0  gilrung_testmux

* ----------------------------------------------------------------------------
* Test current
* ----------------------------------------------------------------------------
* 1 uA per volt of vstep into each pad

gout_low    0  pad_out_low   step  0  1u
gout_high   0  pad_out_high  step  0  1u
gtap_low    0  pad_tap_low   step  0  1u
gtap_high   0  pad_tap_high  step  0  1u

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Every path must lie within 1 to 100 kohm, or no figure is printed and the
* rows fail.

.control
dc vstep 0 0.1 0.1

let step_a = 100n
let paths = vector(4)
let paths[0] = (v(pad_out_low)[1] - v(pad_out_low)[0]) / step_a / 1k
let paths[1] = (v(pad_out_high)[1] - v(pad_out_high)[0]) / step_a / 1k
let paths[2] = (v(pad_tap_low)[1] - v(pad_tap_low)[0]) / step_a / 1k
let paths[3] = (v(pad_tap_high)[1] - v(pad_tap_high)[0]) / step_a / 1k
let out_low = paths[0]
let out_high = paths[1]
let tap_low = paths[2]
let tap_high = paths[3]
echo "path_out_low_kohm = $&out_low"
echo "path_out_high_kohm = $&out_high"
echo "path_tap_low_kohm = $&tap_low"
echo "path_tap_high_kohm = $&tap_high"

let path_min = vecmin(paths)
let path_max = vecmax(paths)
if (path_min lt 1) | (path_max gt 100)
  echo "ERROR: a path reads outside 1 to 100 kohm, path_min_kohm and path_max_kohm not printed"
  quit 1
end
echo "path_min_kohm = $&path_min"
echo "path_max_kohm = $&path_max"
.endc
.end
