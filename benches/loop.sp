Gilrung loop bench: buffer phase margin at codes 48 and 255, direct and in test mode
* ----------------------------------------------------------------------------
* loop.sp    Buffer loop gain, unity-gain feedback broken for AC
* ----------------------------------------------------------------------------
* Extracted gilrung_bias and gilrung_buffer, in test mode also the extracted
* gilrung_testmux. Four copies run side by side, each with its
* own reference.
* The input comes through one ladder unit, the ladder's output resistance.
* The feedback runs through 1 GH, which closes the loop at DC and opens it
* for AC, and the test signal enters inn through 1 F.

* ----------------------------------------------------------------------------
* Supplies and levels
* ----------------------------------------------------------------------------

vsupply     vdd       0  {vdd}
vlevel_low  lev_low   0  0.225
vlevel_high lev_high  0  1.195
vinject     inject    0  dc 0 ac 1

* ----------------------------------------------------------------------------
* Direct output, code 48 and code 255
* ----------------------------------------------------------------------------

xsource_low   lev_low   inp_low   0  rppd w=3u l=180u b=0
xbias_low     vbp_low   0  vdd  vdd  0  gilrung_bias
xbuffer_low   inp_low   inn_low   out_low   vbp_low   0  vdd  0  gilrung_buffer
cload_low     out_low   0  10p
lbreak_low    out_low   inn_low   1g
cbreak_low    inject    inn_low   1

xsource_high  lev_high  inp_high  0  rppd w=3u l=180u b=0
xbias_high    vbp_high  0  vdd  vdd  0  gilrung_bias
xbuffer_high  inp_high  inn_high  out_high  vbp_high  0  vdd  0  gilrung_buffer
cload_high    out_high  0  10p
lbreak_high   out_high  inn_high  1g
cbreak_high   inject    inn_high  1

* ----------------------------------------------------------------------------
* Test mode, code 48 and code 255
* ----------------------------------------------------------------------------
* The output channel is enabled and the tap channel held off from the rails.
* The pad carries the tester's 10 Mohm and 20 pF.

xsource_tlow  lev_low   inp_tlow  0  rppd w=3u l=180u b=0
xbias_tlow    vbp_tlow  0  vdd  vdd  0  gilrung_bias
xbuffer_tlow  inp_tlow  inn_tlow  out_tlow  vbp_tlow  0  vdd  0  gilrung_buffer
xmux_tlow     out_tlow  inp_tlow  pad_tlow  vdd  0  0  vdd  0  gilrung_testmux
cload_tlow    out_tlow  0  10p
rtester_tlow  pad_tlow  0  10meg
ctester_tlow  pad_tlow  0  20p
lbreak_tlow   out_tlow  inn_tlow  1g
cbreak_tlow   inject    inn_tlow  1

xsource_thigh lev_high  inp_thigh 0  rppd w=3u l=180u b=0
xbias_thigh   vbp_thigh 0  vdd  vdd  0  gilrung_bias
xbuffer_thigh inp_thigh inn_thigh out_thigh vbp_thigh 0  vdd  0  gilrung_buffer
xmux_thigh    out_thigh inp_thigh pad_thigh vdd  0  0  vdd  0  gilrung_testmux
cload_thigh   out_thigh 0  10p
rtester_thigh pad_thigh 0  10meg
ctester_thigh pad_thigh 0  20p
lbreak_thigh  out_thigh inn_thigh 1g
cbreak_thigh  inject    inn_thigh 1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each case must follow its level within 20 mV at DC and cross unity loop gain
* once, or the figures of that group are not printed and the row fails.

* Sparse 1.3, ngspice's default: KLU took longer here at every corner and
* moved pm_test_high_deg in its fifth digit at tt (Gilrung design notes,
* section 4.11).

.control
save all
op

* DC levels
set dc_state = good
let follow_low = abs(v(out_low) - 0.225)
if follow_low gt 0.02
  echo "ERROR: low output is $&follow_low V away from its level at DC"
  set dc_state = bad
end
let follow_high = abs(v(out_high) - 1.195)
if follow_high gt 0.02
  echo "ERROR: high output is $&follow_high V away from its level at DC"
  set dc_state = bad
end
let follow_tlow = abs(v(out_tlow) - 0.225)
if follow_tlow gt 0.02
  echo "ERROR: tlow output is $&follow_tlow V away from its level at DC"
  set dc_state = bad
end
let follow_thigh = abs(v(out_thigh) - 1.195)
if follow_thigh gt 0.02
  echo "ERROR: thigh output is $&follow_thigh V away from its level at DC"
  set dc_state = bad
end

ac dec 40 10 1g

* loop gain crossings
let found = 1
let gain_low  = db(-v(out_low) / v(inn_low))
let phase_low = 180 / pi * cph(-v(out_low) / v(inn_low))
let ugf_low   = -1
let phu_low   = 999
let glow_low  = -999
meas ac glow_low find gain_low at=100
meas ac ugf_low when gain_low=0 fall=1
if ugf_low gt 0
  meas ac phu_low find phase_low at=$&ugf_low
end
if (ugf_low le 0) | (phu_low gt 900) | (glow_low lt 40)
  echo "ERROR: low loop gain has no unity crossing or too little gain at 100 Hz"
  let found = 0
end

let gain_high  = db(-v(out_high) / v(inn_high))
let phase_high = 180 / pi * cph(-v(out_high) / v(inn_high))
let ugf_high   = -1
let phu_high   = 999
let glow_high  = -999
meas ac glow_high find gain_high at=100
meas ac ugf_high when gain_high=0 fall=1
if ugf_high gt 0
  meas ac phu_high find phase_high at=$&ugf_high
end
if (ugf_high le 0) | (phu_high gt 900) | (glow_high lt 40)
  echo "ERROR: high loop gain has no unity crossing or too little gain at 100 Hz"
  let found = 0
end

let gain_tlow  = db(-v(out_tlow) / v(inn_tlow))
let phase_tlow = 180 / pi * cph(-v(out_tlow) / v(inn_tlow))
let ugf_tlow   = -1
let phu_tlow   = 999
let glow_tlow  = -999
meas ac glow_tlow find gain_tlow at=100
meas ac ugf_tlow when gain_tlow=0 fall=1
if ugf_tlow gt 0
  meas ac phu_tlow find phase_tlow at=$&ugf_tlow
end
if (ugf_tlow le 0) | (phu_tlow gt 900) | (glow_tlow lt 40)
  echo "ERROR: tlow loop gain has no unity crossing or too little gain at 100 Hz"
  let found = 0
end

let gain_thigh  = db(-v(out_thigh) / v(inn_thigh))
let phase_thigh = 180 / pi * cph(-v(out_thigh) / v(inn_thigh))
let ugf_thigh   = -1
let phu_thigh   = 999
let glow_thigh  = -999
meas ac glow_thigh find gain_thigh at=100
meas ac ugf_thigh when gain_thigh=0 fall=1
if ugf_thigh gt 0
  meas ac phu_thigh find phase_thigh at=$&ugf_thigh
end
if (ugf_thigh le 0) | (phu_thigh gt 900) | (glow_thigh lt 40)
  echo "ERROR: thigh loop gain has no unity crossing or too little gain at 100 Hz"
  let found = 0
end

* curves for the datasheet
wrdata loop.txt gain_low phase_low gain_high phase_high

* figures
strcmp dc_differs "$dc_state" "good"
if found & ($dc_differs = 0)
  let pm_low       = 180 + phu_low
  let pm_high      = 180 + phu_high
  let pm_test_low  = 180 + phu_tlow
  let pm_test_high = 180 + phu_thigh
  let ugf_low_mhz       = ugf_low / 1e6
  let ugf_high_mhz      = ugf_high / 1e6
  let ugf_test_low_mhz  = ugf_tlow / 1e6
  let ugf_test_high_mhz = ugf_thigh / 1e6
  let dc_gain_low_db  = glow_low
  let dc_gain_high_db = glow_high
  let pm = pm_low
  if pm_high lt pm
    let pm = pm_high
  end
  let pm_test = pm_test_low
  if pm_test_high lt pm_test
    let pm_test = pm_test_high
  end
  echo "pm_low_deg = $&pm_low"
  echo "pm_high_deg = $&pm_high"
  echo "ugf_low_mhz = $&ugf_low_mhz"
  echo "ugf_high_mhz = $&ugf_high_mhz"
  echo "loop_gain_low_db = $&dc_gain_low_db"
  echo "loop_gain_high_db = $&dc_gain_high_db"
  echo "pm_deg = $&pm"
  echo "pm_test_low_deg = $&pm_test_low"
  echo "pm_test_high_deg = $&pm_test_high"
  echo "ugf_test_low_mhz = $&ugf_test_low_mhz"
  echo "ugf_test_high_mhz = $&ugf_test_high_mhz"
  echo "pm_test_deg = $&pm_test"
else
  echo "ERROR: loop measurement incomplete, pm_deg and pm_test_deg not printed"
end
.endc

.end
