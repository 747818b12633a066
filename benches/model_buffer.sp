Gilrung model bench: buffer offset, slew and unity-gain frequency
* ----------------------------------------------------------------------------
* model_buffer.sp    Buffer with its bias into 10 pF
* ----------------------------------------------------------------------------
* Transistor schematic: gilrung_bias and gilrung_buffer, three copies each with
* its own reference. The input comes through one ladder unit, the ladder's
* output resistance. The model bench puts the kit header and the cells in
* front of this deck.

* ----------------------------------------------------------------------------
* Supplies and levels
* ----------------------------------------------------------------------------
* Codes 48 and 255 at an ideal LSB of 1.2 V / 256

vsupply      vdd       0  {vdd}
vlevel_low   lev_low   0  0.225
vlevel_high  lev_high  0  1.1953125
vinject      inject    0  dc 0 ac 1
vstep        lev_step  0  pwl(0 0.225 1u 0.225 1.001u 1.1953125)

* ----------------------------------------------------------------------------
* Follower, code 48 stepping to code 255
* ----------------------------------------------------------------------------

xsource_step  lev_step  inp_step  0  rppd w=3u l=180u b=0
xbias_step    vbp_step  0  vdd  vdd  0  gilrung_bias
xbuffer_step  inp_step  out_step  out_step  vbp_step  0  vdd  0  gilrung_buffer
cload_step    out_step  0  10p

* ----------------------------------------------------------------------------
* Open loop at codes 48 and 255
* ----------------------------------------------------------------------------
* The feedback runs through 1 GH, which closes the loop at DC and opens it
* for AC, and the test signal enters inn through 1 F.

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
* Measurements
* ----------------------------------------------------------------------------
* Every measure is checked, because a failed one keeps its old value. A
* missing figure stops the run with an error.

.control
save v(out_step) v(lev_step) v(out_low) v(inn_low) v(out_high) v(inn_high)

* offsets
op
let offset_low = v(out_low) - 0.225
let offset_high = v(out_high) - 1.1953125
if (abs(offset_low) gt 0.02) | (abs(offset_high) gt 0.02)
  echo "buffer_error: an output is more than 20 mV from its level at DC"
  quit 1
end
let offset_step = v(out_step) - 0.225
if abs(offset_step - offset_low) gt 1e-4
  echo "buffer_error: the follower and the open-loop copy disagree at code 48"
  quit 1
end
echo "offset48_v = $&offset_low"
echo "offset255_v = $&offset_high"

* Each later analysis opens a plot of its own, so the step's crossing levels
* are kept as variables.
let span = 1.1953125 - 0.225
let level30 = 0.225 + offset_low + 0.3*span
let level70 = 0.225 + offset_low + 0.7*span
set level30 = "$&level30"
set level70 = "$&level70"
set span = "$&span"

* unity-gain frequency
ac dec 40 10 1g
let gain_low  = db(-v(out_low) / v(inn_low))
let gain_high = db(-v(out_high) / v(inn_high))
let ugf_low  = -1
let ugf_high = -1
meas ac ugf_low when gain_low=0 fall=1
meas ac ugf_high when gain_high=0 fall=1
if (ugf_low le 0) | (ugf_high le 0)
  echo "buffer_error: the loop gain has no unity crossing"
  quit 1
end
echo "ugf48_hz = $&ugf_low"
echo "ugf255_hz = $&ugf_high"

* slew
* The rise from code 48 to 255 is timed between 30 and 70 % of the step,
* where the model's slew limit is fully in force.
tran 1n 4u 0 5n
let time30 = -1
let time70 = -1
meas tran time30 when v(out_step)=$level30 rise=1
meas tran time70 when v(out_step)=$level70 rise=1
if (time30 le 1e-6) | (time70 le time30)
  echo "buffer_error: the step did not cross 30 and 70 % in order"
  quit 1
end
let slew = 0.4*$span / (time70 - time30)
echo "slew_v_per_s = $&slew"
.endc

.end
