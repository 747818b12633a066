* ----------------------------------------------------------------------------
* gilrung.spice    Gilrung DAC macro, top level
* ----------------------------------------------------------------------------

.subckt gilrung vdd vdd_lv vss vref code7 code6 code5 code4 code3 code2 code1 code0
+ test_en test_clk rst_n done out pad

* ----------------------------------------------------------------------------
* Code mux and sequencer
* ----------------------------------------------------------------------------
* gilrung_seq is not defined here. Each bench includes either its synthesised
* stdcell netlist or its d_cosim wrapper.
xseq code7 code6 code5 code4 code3 code2 code1 code0 test_en test_clk rst_n
+ seq7 seq6 seq5 seq4 seq3 seq2 seq1 seq0 done vdd_lv vss gilrung_seq

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
xshift7 seq7    u7 ub7 d7 vdd vdd_lv vss gilrung_lshift
xshift6 seq6    u6 ub6 d6 vdd vdd_lv vss gilrung_lshift
xshift5 seq5    u5 ub5 d5 vdd vdd_lv vss gilrung_lshift
xshift4 seq4    u4 ub4 d4 vdd vdd_lv vss gilrung_lshift
xshift3 seq3    u3 ub3 d3 vdd vdd_lv vss gilrung_lshift
xshift2 seq2    u2 ub2 d2 vdd vdd_lv vss gilrung_lshift
xshift1 seq1    u1 ub1 d1 vdd vdd_lv vss gilrung_lshift
xshift0 seq0    u0 ub0 d0 vdd vdd_lv vss gilrung_lshift
xshiftt test_en ut ubt dt vdd vdd_lv vss gilrung_lshift

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------
xladder vref vdac u7 u6 u5 u4 u3 u2 u1 u0 ub7 ub6 ub5 ub4 ub3 ub2 ub1 ub0
+ d7 d6 d5 d4 d3 d2 d1 d0 vdd vss gilrung_ladder

* ----------------------------------------------------------------------------
* Reference and buffer
* ----------------------------------------------------------------------------
xbias   vbp vdd vss gilrung_bias
xbuffer vdac out out vbp vdd vss gilrung_buffer

* ----------------------------------------------------------------------------
* Test path
* ----------------------------------------------------------------------------
xmux out pad ut ubt vdd vss gilrung_testmux

.ends gilrung
