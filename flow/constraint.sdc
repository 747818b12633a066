# ----------------------------------------------------------------------------
# constraint.sdc    Sequencer timing on the 10 MHz tester clock
# ----------------------------------------------------------------------------

current_design gilrung_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name test_clk -period 100.0 [get_ports test_clk]
set_clock_uncertainty -setup 0.2  [get_clocks test_clk]
set_clock_uncertainty -hold  0.05 [get_clocks test_clk]
set_clock_transition 0.5 [get_clocks test_clk]

# ----------------------------------------------------------------------------
# Drive, load and derate
# ----------------------------------------------------------------------------
# Each q, each channel enable and awake drives the input inverter and the
# 20 um thick-oxide pull-down of one level shifter, about 25 fF with its wire.

set shifter_outputs [get_ports {q[*] out_en tap_en awake}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.030 $shifter_outputs
set_load 0.010 [get_ports done]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Tester inputs
# ----------------------------------------------------------------------------
# The tester or host moves test_en, test_sel, pd and rst_n between 5 and
# 20 ns after the rising edge. All but test_sel reach the flops' reset pins,
# so their release is held to the recovery and removal checks.

set tester_inputs [get_ports {test_en test_sel pd rst_n}]
set_input_delay -clock test_clk -max 20.0 $tester_inputs
set_input_delay -clock test_clk -min 5.0  $tester_inputs

# ----------------------------------------------------------------------------
# Level-shifter outputs
# ----------------------------------------------------------------------------
# The level shifters take up to 20 ns to toggle, and the new code must reach
# the ladder inside the same tester period.

set_output_delay -clock test_clk -max 20.0 [get_ports {q[*] out_en tap_en awake done}]
set_output_delay -clock test_clk -min 0.0  [get_ports {q[*] out_en tap_en awake done}]

# ----------------------------------------------------------------------------
# Functional code path
# ----------------------------------------------------------------------------
# code comes from the regulator's own logic, on no clock of this block, and
# passes the mux to static level shifters, so only its delay is bounded. The
# 20 ns output delay of q counts against the bound, which leaves the mux 20 ns.

set_max_delay 40.0 -from [get_ports {code[*]}] -to [get_ports {q[*]}]
