Gilrung pad bench: test mode from reset, 255 test_clk edges, tester load on the pad
* ----------------------------------------------------------------------------
* pad.sp    Whole DAC, pad against out in test mode
* ----------------------------------------------------------------------------

.include netlist/gilrung.spice
.include benches/drivers.spice
.include benches/seq_cosim.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd    vdd      0    {vdd}
vlv    vdd_lv   0    {vdd_lv}
vref   vref_src 0    1.2
rref   vref_src vref 10

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------
* test_en is high throughout and rst_n is pulsed low once. test_clk then gives
* exactly 255 rising edges at 10 MHz, the first at 1 us and the last at
* 26.4 us, and stays low. Code 255 lasts only one period on a free-running
* clock, so the clock must stop on that edge.
vbit7  s7   0 0
vbit6  s6   0 0
vbit5  s5   0 0
vbit4  s4   0 0
vbit3  s3   0 0
vbit2  s2   0 0
vbit1  s1   0 0
vbit0  s0   0 0
vten   st   0 {vdd_lv}
vsel   ssel 0 0
vpd    spd  0 0
vrst   srst 0 pwl(0 {vdd_lv} 100n {vdd_lv} 100.2n 0 300n 0 300.2n {vdd_lv})
vclk   sclk 0 pulse(0 {vdd_lv} 1u 200p 200p 49.8n 100n 255)
xdrivers s7 s6 s5 s4 s3 s2 s1 s0 st ssel spd sclk srst
+ c7 c6 c5 c4 c3 c2 c1 c0 ten tsel tpd clk rstn vdd_lv 0 gilrung_drivers

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
xdut vdd vdd_lv 0 vref c7 c6 c5 c4 c3 c2 c1 c0 ten tsel tpd clk rstn done out pad gilrung
cload out 0 10p
rtest pad 0 10meg
ctest pad 0 20p

* KLU, because the 255 clocked steps make this the longest transient of the
* project and KLU took 15 % less time than Sparse 1.3 on its first 3 us.
.option klu

.control
* sequencer image
* The run folder is fresh, so a missing or failed compile leaves no image and
* d_cosim stops the run.
shell rm -f gilrung_seq.vvp
shell iverilog -g2012 -o gilrung_seq.vvp $ROOT/rtl/gilrung_seq.sv

save v(out) v(pad) v(vdd_lv) v(xdut.seq7) v(xdut.seq6) v(xdut.seq5) v(xdut.seq4)
+ v(xdut.seq3) v(xdut.seq2) v(xdut.seq1) v(xdut.seq0)
* A 10 ns largest step, because with 20 ns the run stopped at ff_hot, 125 C
* with a timestep too small on a level-shifter node at 25.7 us.
* d_cosim lowers trtol from 7 to 1 for the whole circuit; xtrtol keeps 7.
set xtrtol=7
tran 5n 31u 0 10n

* code reached
* Read from the sequencer's outputs in the middle of the window.
let supply = -1
meas tran supply find v(vdd_lv) at=30u
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let level = -1
  meas tran level find v(xdut.seq$bit) at=30u
  if level lt -0.5
    echo "pad_error: bit $bit of the sequencer output was not measured"
    quit 1
  end
  let code = code + weight*(level gt supply/2)
  let weight = 2*weight
end
echo "code_reached = $&code"
if code ne 255
  echo "pad_error: the sequencer did not reach code 255"
  quit 1
end

* pad against out
* The window opens 2.6 us after the last edge.
let lsb = 1.2/256
let outv = -1
let padv = -1
meas tran outv avg v(out) from=29u to=31u
meas tran padv avg v(pad) from=29u to=31u
if outv lt 0.5
  echo "pad_error: output did not reach code 255"
  quit 1
end
let signed = (padv - outv)/lsb
echo "pad_minus_out_lsb = $&signed"
let magnitude = abs(signed)
echo "pad_error_lsb = $&magnitude"
.endc
.end
