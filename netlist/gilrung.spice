* ----------------------------------------------------------------------------
* gilrung.spice    Gilrung DAC macro, top level
* ----------------------------------------------------------------------------

.subckt gilrung vdd vdd_lv vss vref code7 code6 code5 code4 code3 code2 code1 code0
+ test_en test_sel pd test_clk rst_n done out pad

* ----------------------------------------------------------------------------
* Code mux, sequencer and mode enables
* ----------------------------------------------------------------------------
* gilrung_seq is not defined here. Each bench includes either its synthesised
* stdcell netlist, its d_cosim wrapper or the stdcell stand-in of its
* normal-mode path.
xseq code7 code6 code5 code4 code3 code2 code1 code0 test_en test_sel pd test_clk rst_n
+ seq7 seq6 seq5 seq4 seq3 seq2 seq1 seq0 done out_en tap_en awake vdd_lv vss gilrung_seq

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
* lv_low resets every latch to its off side while VDD_LV is absent. In sleep
* the code shifters hold their down switches off and the ladder's
* termination switch is off, so the ladder carries no current while VDD is
* too low for an up PMOS to be turned off. The power-down shifter takes
* awake, so its off side is asleep, read on its down line.
xshift7 seq7    lv_low sleep_b u7 ub7 d7     vdd vdd_lv vss gilrung_lshift
xshift6 seq6    lv_low sleep_b u6 ub6 d6     vdd vdd_lv vss gilrung_lshift
xshift5 seq5    lv_low sleep_b u5 ub5 d5     vdd vdd_lv vss gilrung_lshift
xshift4 seq4    lv_low sleep_b u4 ub4 d4     vdd vdd_lv vss gilrung_lshift
xshift3 seq3    lv_low sleep_b u3 ub3 d3     vdd vdd_lv vss gilrung_lshift
xshift2 seq2    lv_low sleep_b u2 ub2 d2     vdd vdd_lv vss gilrung_lshift
xshift1 seq1    lv_low sleep_b u1 ub1 d1     vdd vdd_lv vss gilrung_lshift
xshift0 seq0    lv_low sleep_b u0 ub0 d0     vdd vdd_lv vss gilrung_lshift
xshifto out_en  lv_low vdd     uo ubo dout   vdd vdd_lv vss gilrung_lshift
xshiftt tap_en  lv_low vdd     ut ubt dtap   vdd vdd_lv vss gilrung_lshift
xshiftp awake   lv_low vdd     ua uba asleep vdd vdd_lv vss gilrung_lshift

* ----------------------------------------------------------------------------
* Supply detector and sleep
* ----------------------------------------------------------------------------
xpower vdd_lv asleep lv_low sleep sleep_b vdd vss gilrung_power

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------
* The ladder's vdd pin is the gate of its termination switch, on while awake.
xladder vref vdac u7 u6 u5 u4 u3 u2 u1 u0 ub7 ub6 ub5 ub4 ub3 ub2 ub1 ub0
+ d7 d6 d5 d4 d3 d2 d1 d0 sleep_b vss gilrung_ladder

* ----------------------------------------------------------------------------
* Reference and buffer
* ----------------------------------------------------------------------------
xbias   vbp sleep sleep_b vdd vss gilrung_bias
xbuffer vdac out out vbp sleep vdd vss gilrung_buffer

* ----------------------------------------------------------------------------
* Test paths
* ----------------------------------------------------------------------------
xmux out vdac pad uo ubo ut vdd vss gilrung_testmux

* ----------------------------------------------------------------------------
* Wiring between blocks
* ----------------------------------------------------------------------------
* Each drawn block's extraction holds its own wiring only. The nets that run
* between blocks keep their estimates until the macro is drawn: vbp to the
* buffer's tail and source, lv_low to the eleven shifters, sleep and sleep_b
* to the reference, the buffer and the ladder.
xwire_vbp     vbp      vss  cparasitic c=100f
xwire_lv_low  lv_low   vss  cparasitic c=50f
xwire_sleep   sleep    vss  cparasitic c=30f
xwire_sleep_b sleep_b  vss  cparasitic c=20f

.ends gilrung
