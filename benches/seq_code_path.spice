* ----------------------------------------------------------------------------
* seq_code_path.spice    Stdcell stand-in for gilrung_seq without the sequence
* ----------------------------------------------------------------------------

* The dc bench runs 96 operating-point sweeps, and the synthesised sequencer
* in transistors makes each four to ten times as long, which takes CI past
* its time limit. This stand-in keeps the gates between the pins and the
* level shifters and leaves out the count: q is code gated by pd, out_en,
* tap_en and awake are the logic of the RTL, and done is held low. With
* test_en high it therefore passes code rather than the count, which lets a
* short bench hold code 255 with a test channel on. test_clk and rst_n go
* nowhere. The model bench sweeps the synthesised netlist over all codes at
* every corner in place of the dc bench.
.subckt gilrung_seq code7 code6 code5 code4 code3 code2 code1 code0 test_en test_sel pd test_clk rst_n
+ q7 q6 q5 q4 q3 q2 q1 q0 done out_en tap_en awake vdd_lv vss

* ----------------------------------------------------------------------------
* Code gated by pd
* ----------------------------------------------------------------------------
* Y = !(A | !B_N), so q = code & !pd
xgate7  q7     pd     code7  vdd_lv vss sg13g2_nor2b_1
xgate6  q6     pd     code6  vdd_lv vss sg13g2_nor2b_1
xgate5  q5     pd     code5  vdd_lv vss sg13g2_nor2b_1
xgate4  q4     pd     code4  vdd_lv vss sg13g2_nor2b_1
xgate3  q3     pd     code3  vdd_lv vss sg13g2_nor2b_1
xgate2  q2     pd     code2  vdd_lv vss sg13g2_nor2b_1
xgate1  q1     pd     code1  vdd_lv vss sg13g2_nor2b_1
xgate0  q0     pd     code0  vdd_lv vss sg13g2_nor2b_1

* ----------------------------------------------------------------------------
* Mode enables
* ----------------------------------------------------------------------------
xawake  awake  pd                     vdd_lv vss sg13g2_inv_1
xselb   sel_n  test_sel               vdd_lv vss sg13g2_inv_1
xout    out_en test_en sel_n    awake vdd_lv vss sg13g2_and3_1
xtap    tap_en test_en test_sel awake vdd_lv vss sg13g2_and3_1
xdone   done   vss                    vdd_lv vss sg13g2_buf_1
.ends gilrung_seq
