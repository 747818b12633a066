Gilrung buffer loop bench: phase margin of the buffer alone at codes 48 and 255
* ----------------------------------------------------------------------------
* buffer_loop.sp    Buffer alone, unity-gain loop broken for AC
* ----------------------------------------------------------------------------
* Extracted gilrung_buffer (or its schematic), two copies side by side. vbp
* comes from an ideal 5 uA into one unit of the reference's PMOS mirror, and
* sleep is held low. The input comes through one ladder unit, the feedback
* through 1 GH, and the test signal enters inn through 1 F.

* ----------------------------------------------------------------------------
* Supplies, levels and bias
* ----------------------------------------------------------------------------

vsupply     vdd       0  {vdd}
vlevel_low  lev_low   0  0.225
vlevel_high lev_high  0  1.195
vinject     inject    0  dc 0 ac 1
vsleep      sleep     0  0

iref        vbp       0  5u
xref        vbp  vbp  vdd  vdd  sg13_hv_pmos w=12u l=1u ng=2

* ----------------------------------------------------------------------------
* Code 48 and code 255
* ----------------------------------------------------------------------------

xsource_low   lev_low   inp_low   0  rppd w=3u l=180u b=0
xbuffer_low   inp_low   inn_low   out_low   vbp  sleep  vdd  0  gilrung_buffer
cload_low     out_low   0  10p
lbreak_low    out_low   inn_low   1g
cbreak_low    inject    inn_low   1

xsource_high  lev_high  inp_high  0  rppd w=3u l=180u b=0
xbuffer_high  inp_high  inn_high  out_high  vbp  sleep  vdd  0  gilrung_buffer
cload_high    out_high  0  10p
lbreak_high   out_high  inn_high  1g
cbreak_high   inject    inn_high  1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each case must follow its level within 20 mV at DC and cross unity loop gain
* once, or pm_deg is not printed and the row fails.

.control
save v(out_low) v(inn_low) v(out_high) v(inn_high)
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

* figures
strcmp dc_differs "$dc_state" "good"
if found & ($dc_differs = 0)
  let pm_low  = 180 + phu_low
  let pm_high = 180 + phu_high
  let ugf_low_mhz  = ugf_low / 1e6
  let ugf_high_mhz = ugf_high / 1e6
  let pm = pm_low
  if pm_high lt pm
    let pm = pm_high
  end
  echo "pm_low_deg = $&pm_low"
  echo "pm_high_deg = $&pm_high"
  echo "ugf_low_mhz = $&ugf_low_mhz"
  echo "ugf_high_mhz = $&ugf_high_mhz"
  echo "pm_deg = $&pm"
else
  echo "ERROR: loop measurement incomplete, pm_deg not printed"
end
.endc

.end
