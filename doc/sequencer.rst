.. ----------------------------------------------------------------------------
.. sequencer.rst    Test-mode sequencer, code against tester edge
.. ----------------------------------------------------------------------------

==========================
Gilrung test-mode sequence
==========================

1. Operation
============

With ``test_en`` high, the code applied to the ladder comes from the sequencer
instead of ``code[7:0]``, and the buffered output reaches the pad. Every rising
edge of ``test_clk`` moves the code one step. The code climbs from 0 to 255,
turns without repeating 255, falls back to 0, and ``done`` is asserted on the
edge that delivers the last 0. The tester reads the pad between edges, so each
reading belongs to the code of the edge before it.

In test mode ``test_sel`` chooses what the pad shows: the buffered output
while it is low, and the ladder output vdac while it is high. ``pd`` puts the
macro into power-down at any time.

The code mux, the sequencer and the mode enables are one module,
``gilrung_seq``, written in SystemVerilog (``rtl/gilrung_seq.sv``) and
synthesised to sg13g2_stdcell on VDD_LV. Its outputs drive eleven level
shifters of the macro: eight for the code, one for each test channel and one
for power-down. The ports of the module are listed below.

==========  =========  ======================================================
Port        Direction  Function
==========  =========  ======================================================
code[7:0]   input      DAC code, passed to ``q`` while test_en is low
test_en     input      Test mode, and sequence clear while low
test_sel    input      Test channel, low for out and high for vdac on the pad
pd          input      Power-down, active high, asynchronous clear
test_clk    input      Tester clock, one step for each rising edge
rst_n       input      Asynchronous clear, active low
q[7:0]      output     Code to the level shifters, 0 in power-down
done        output     Sequence finished
out_en      output     Output channel on, test_en and not test_sel and not pd
tap_en      output     Ladder tap channel on, test_en and test_sel and not pd
awake       output     Not pd, to the power-down level shifter
==========  =========  ======================================================

The power-down level shifter takes ``awake`` rather than ``pd``, so that a
low input, the side to which the supply detector resets it, means asleep.

2. Code and done against edge number
====================================

Edges are counted from the release of ``rst_n`` with ``test_en`` high. The
code and ``done`` after each rising edge of ``test_clk`` are given below.

===============  ======  ======
Edge             Code    done
===============  ======  ======
reset            0       0
1                1       0
2                2       0
n (1 to 255)     n       0
255              255     0
256              254     0
257              253     0
m (256 to 510)   510-m   0 (1 at 510)
509              1       0
510              0       1
511 and later    0       1
===============  ======  ======

A full sequence therefore takes 510 edges and visits every code twice except
255, which is read once.

3. Mode changes
===============

When ``test_en`` goes low, the ladder takes ``code[7:0]`` again and the
sequencer is held at code 0 with ``done`` low. When ``test_en`` goes high
again, the sequence restarts from the reset row of the table, as after
``rst_n``. ``rst_n`` low clears the code and ``done`` at any time.

``test_sel`` acts on the two channel enables alone. It may change at any
edge, in the middle of the sequence too, and the count, the code and
``done`` go on unchanged. The enables in each mode are given below.

========  ========  ====  ==============  ======  ======  =====
test_en   test_sel  pd    q               out_en  tap_en  awake
========  ========  ====  ==============  ======  ======  =====
0         any       0     code[7:0]       0       0       1
1         0         0     count           1       0       1
1         1         0     count           0       1       1
any       any       1     0               0       0       0
========  ========  ====  ==============  ======  ======  =====

``pd`` clears the count, the direction and ``done`` asynchronously, as
``rst_n`` does, and holds them cleared while it is high. It also forces
``q`` to 0 in either mode, so every leg of the ladder sits on VSS. In test
mode ``pd``, like ``rst_n`` and ``test_en``, must change between 5 and 20 ns
after a rising edge of ``test_clk``. The flow times its release against the
recovery and removal checks of the flip-flops, so the first rising edge after
the release is edge 1. The effect of ``pd`` during the test sequence is given
below.

============================  ====================  ================  ========================
Event                         Code                  done              Enables and awake
============================  ====================  ================  ========================
pd rises on the way up        0 at once             stays low         all low at once
pd rises on the way down      0 at once             stays low         all low at once
pd rises after the last edge  stays 0               low at once       all low at once
Edges while pd is high        stay 0                stay low          stay low
pd falls, test_en high        0, then the table     low until edge    awake high, the channel
                              from edge 1           510               of test_sel on
pd falls, test_en low         code[7:0]             stays low         awake high, channels off
============================  ====================  ================  ========================

4. Implementation
=================

The state is an 8-bit count, a direction flag and ``done``, in ten
sg13g2_dfrbpq_1 flip-flops whose reset is ``rst_n``, ``test_en`` and not
``pd`` together. ``make seq`` synthesises the module with Yosys against the
typical Liberty (1.2 V, 25 C) and writes three views into ``build/seq/``: a
gate-level Verilog netlist, its JSON, and a SPICE subcircuit of the kit's
stdcell subcircuits typed out by ``synth/seq_spice.py``. The synthesis gave
93 cells, 10 of them flip-flops, and 1248 um2 of cell area.

The top netlist instantiates ``gilrung_seq`` without defining it. Each bench
includes one of three forms, listed below.

====================  ===============================================  =================================================
Form                  Contents                                         Benches
====================  ===============================================  =================================================
Synthesised stdcells  ``build/seq/gilrung_seq.spice``, transistors     settle, current, psrr, function, switching,
                                                                       supply_order, model
d_cosim               ``benches/seq_cosim.spice``, RTL in Icarus       pad, sequencer
Stdcell stand-in      ``benches/seq_code_path.spice``, no count        dc
====================  ===============================================  =================================================

The benches of the synthesised form drive every logic input through stdcell
drivers, so the code passes through the synthesised mux. The d_cosim wrapper
reads the inputs through adc bridges at half of VDD_LV, runs the RTL compiled
by Icarus, and drives every output through a dac bridge and an sg13g2_buf_1
on VDD_LV, so the level shifters see real edges and drive. Each deck that
includes the wrapper compiles the RTL into its own run folder before it
simulates.

The stand-in keeps the gates between the pins and the level shifters and
leaves out the count, because the synthesised netlist makes each of the dc
bench's 96 runs four to ten times as long. Each ``q`` is ``code`` and not
``pd`` through one sg13g2_nor2b_1, ``out_en``, ``tap_en`` and ``awake`` are
the logic of the RTL in sg13g2_inv_1 and sg13g2_and3_1 cells, and ``done`` is
held low. With ``test_en`` high the stand-in passes ``code`` rather than the
count, so a bench can hold any code with either test channel on.

5. Verification
===============

The sequencer bench is a command bench with no corner, because no transistor
corner acts in a logic simulation. It runs two checks:

* The RTL in d_cosim drives the Verilog-A model with its ideal parameters
  through stdcell buffers. The tester's steps are listed below, at 10 MHz.
  A reset, and any other step that moves the code by more than one, is
  followed by 2 us. Before every next step the model output must lie within
  0.5 LSB of the code of the table, and ``done``, ``out_en``, ``tap_en`` and
  ``awake`` must each be below 20 % or above 80 % of VDD_LV and match it.
  Each miss is a failure.
* A testbench in Icarus starts with every input and flip-flop unknown and
  applies rst_n with test_en, test_sel and pd each in both states, pd high
  while the code is still unknown among them. It then releases rst_n, clocks
  in both modes and raises and lowers pd with an edge between. Every sampled
  bit of q, done, out_en, tap_en and awake that is x or z counts, once on the
  RTL and once on the gate netlist with the kit's stdcell Verilog models. The
  kit's models carry specify paths that Icarus refuses, so they are compiled
  with specify blocks ignored.

The steps of the bench around the model are the following, with code[7:0]
at 0x5A throughout:

#. rst_n pulse with test_en high, test_sel and pd low, and 100 edges.
#. test_sel high and 415 edges, so the sequence ends with ``done`` high.
#. pd high, one edge, pd low and 3 edges.
#. test_sel low, test_en low, one edge, test_sel high, pd high and pd low.
#. test_en high, 260 edges, an rst_n pulse on the way down and 3 edges.
#. pd high at code 3, one edge, pd low, test_sel low and 3 edges.

The pad bench starts test mode from reset with the sequencer in d_cosim,
gives exactly 255 rising edges of a 10 MHz test_clk through a stdcell
driver and then holds the clock low, so the code stays at 255. It reads the
code from the sequencer outputs and stops the run unless it is 255, and
reads pad against out over 29 us to 31 us, from 2.6 us after the last edge.

6. Results
==========

The figures below come from single runs of ``signoff sim`` on 2026-12-25,
outside CI. The sequencer bench ran once with no corner and the flow bench
read the reports of one ``make flow``, both on this revision. The pad rows
come from the revision before ``test_sel`` and ``pd`` were added and were not
run again, because the top netlist does not yet connect the new ports. Those
pad runs were at 125 C at each corner, the tt and ss_cold runs with a 20 ns
largest step and the ff_hot run with the 10 ns of the deck.

=========================  ========  ==========================  ===================
Figure                     Limit     Result                      Where
=========================  ========  ==========================  ===================
sequencer.failures         0         0                           no corner
sequencer.unknown_outputs  0         0 (RTL 0, gates 0)          no corner
sequencer.worst_error_lsb            0.105 LSB                   step 384
flow.setup_slack_ns        0 ns      19.190 ns                   slow corner
flow.hold_slack_ns         0 ns      0.128 ns                    fast corner
flow.violations            0         0                           routed sequencer
pad.code_reached           255       255 at every corner         tt, ss_cold, ff_hot
pad.pad_error_lsb          0.25 LSB  0.134, 0.159, 0.119 LSB     tt, ss_cold, ff_hot
=========================  ========  ==========================  ===================

With the planted fault that turns at 255 without stepping, applied to a copy,
the sequencer bench gave 261 failures and a worst error of 1.105 LSB.
