* ----------------------------------------------------------------------------
* seq_code_path.spice    Normal-mode code path of gilrung_seq, dc bench only
* ----------------------------------------------------------------------------

* The dc bench runs 96 operating-point sweeps, and the synthesised sequencer
* in transistors makes each four to ten times as long, which takes CI past
* its time limit. This stand-in keeps only the path that test_en low leaves,
* one sg13g2_buf_1 for each code bit and done held low, so the level
* shifters still see stdcell drive. The model bench sweeps the synthesised
* netlist over all codes at every corner in its place.
.subckt gilrung_seq code7 code6 code5 code4 code3 code2 code1 code0 test_en test_clk rst_n
+ q7 q6 q5 q4 q3 q2 q1 q0 done vdd_lv vss
xpass7 q7   code7 vdd_lv vss sg13g2_buf_1
xpass6 q6   code6 vdd_lv vss sg13g2_buf_1
xpass5 q5   code5 vdd_lv vss sg13g2_buf_1
xpass4 q4   code4 vdd_lv vss sg13g2_buf_1
xpass3 q3   code3 vdd_lv vss sg13g2_buf_1
xpass2 q2   code2 vdd_lv vss sg13g2_buf_1
xpass1 q1   code1 vdd_lv vss sg13g2_buf_1
xpass0 q0   code0 vdd_lv vss sg13g2_buf_1
xdone  done vss   vdd_lv vss sg13g2_buf_1
.ends gilrung_seq
