.. ----------------------------------------------------------------------------
.. datasheet.rst    Gilrung 8-bit setpoint DAC, datasheet
.. ----------------------------------------------------------------------------

===========================================
Gilrung 8-bit R-2R setpoint DAC, IHP SG13G2
===========================================

1. Description
==============

Gilrung is an 8-bit voltage-output DAC hard macro for IHP SG13G2 that sets
the output setpoint of a buck regulator. A binary R-2R ladder of rppd units,
switched to VREF or ground by sg13_hv transmission gates, feeds a two-stage
Miller buffer that drives the regulator's 10 pF reference pin. The output
covers 225 mV (code 48) to 1.195 V (code 255) with 1 LSB of 4.69 mV at the
nominal VREF of 1.2 V. The analog blocks run from VDD (2.7 to 3.6 V). The
code arrives from sg13g2_stdcell logic on VDD_LV (1.08 to 1.32 V) and is
level-shifted to VDD inside the macro.

A production test mode puts either the buffered output or the ladder output
on an analog pad and lets a tester step the code with one clock pin. In
power-down, and whenever the logic supply is absent, the output is held at
ground and the macro draws leakage only, so the supplies may come up in any
order. The macro holds no trim.

2. Block diagram
================

The signal path is shown below.

::

     VDD_LV domain                             VDD domain
                   +--------------+  q[7:0]  +-------------------+ u, ub, d +----------------+  vdac  +----------------+  out
     code[7:0] --->| gilrung_seq  |--------->| gilrung_lshift x8 |--------->| gilrung_ladder |--+---->| gilrung_buffer |--+--> 10 pF
     test_clk ---->|              |          +-------------------+          | R-2R, rppd,    |  |     | PMOS pair,     |  |
     rst_n ------->| code mux,    |  out_en, +-------------------+          | TG switches    |  |     | Miller, x1     |  |
     test_en ----->| sequencer,   |  tap_en  | gilrung_lshift x2 |--+       +----------------+  |     +----------------+  |
     test_sel ---->| mode enables |--------->+-------------------+  |         ^ VREF 1.2 V,     |          ^ vbp          |
     pd ---------->|              |  awake   +-------------------+  |           10 ohm          |     +----------------+  |
     done <--------|              |--------->| gilrung_lshift x1 |  |                           |     |  gilrung_bias  |  |
                   +--------------+          +-------------------+  |                           |     +----------------+  |
                                                       | asleep     |  +-----------------+      |                         |
                                                       v            +->| gilrung_testmux |<-----+-------------------------+
                                             +-------------------+     | out and tap     |
                                    VDD_LV ->| gilrung_power     |     | channels, rppd  |---> pad (tester 10 Mohm, 20 pF)
                                             | detector, sleep   |     +-----------------+
                                             +-------------------+
                                               lv_low resets every shifter; sleep and sleep_b reach the code
                                               shifters, the ladder's termination switch, the bias and the buffer

The blocks are listed below.

===============  ============================================================
Block            Function
===============  ============================================================
gilrung_seq      Code mux, test-mode sequencer and mode enables, sg13g2_stdcell
                 on VDD_LV
gilrung_lshift   Level shifter, VDD_LV to VDD, three sensed gate lines per leg,
                 reset while VDD_LV is absent, eleven in the macro
gilrung_power    Logic-supply detector and sleep control
gilrung_ladder   R-2R of 3 um x 180 um rppd units with sg13_hv switches, drawn
gilrung_bias     Beta-multiplier reference with a start-up leg and sleep clamps
gilrung_buffer   Two-stage Miller buffer, PMOS input, unity gain, output clamp
gilrung_testmux  Output and ladder tap channels with one rppd to the pad
===============  ============================================================

3. Pins
=======

The macro has the pins below. Every analog pin is referred to VSS.

==========  =========  ==============  ==============================================
Pin         Direction  Domain          Function
==========  =========  ==============  ==============================================
vdd         supply     2.7 to 3.6 V    Analog supply
vdd_lv      supply     1.08 to 1.32 V  Logic supply, sequencer and level-shifter inputs
vss         ground                     Ground and substrate
vref        input      1.2 V           Ladder reference
code[7:0]   input      VDD_LV          DAC code, code[7] is the MSB
test_en     input      VDD_LV          Test mode, code from the sequencer, a channel to pad
test_sel    input      VDD_LV          Test channel, low for out and high for vdac on pad
pd          input      VDD_LV          Power-down, active high
test_clk    input      VDD_LV          Tester clock, one code step per rising edge
rst_n       input      VDD_LV          Asynchronous reset of the sequencer, active low
done        output     VDD_LV          Test sequence finished
out         output     analog          Buffered output into 10 pF
pad         inout      analog          Test pad, read into 10 Mohm and 20 pF
==========  =========  ==============  ==============================================

4. Operating conditions
=======================

The figures of section 5 hold over the conditions below.

==========================  ===============  ===================================
Condition                   Range            Note
==========================  ===============  ===================================
VDD                         2.7 to 3.6 V
VDD_LV                      1.08 to 1.32 V
Junction temperature        -40 to 125 C
VREF                        1.2 V            through 10 ohm from the board
Output load                 10 pF
Codes                       48 to 255        225 mV to 1.195 V
Test clock                  10 MHz at most   the sequencer's flow is timed at 10 MHz
==========================  ===============  ===================================

5. Electrical characteristics
=============================

Every row of the specification and every own row is given below, with its
limit, its figure at tt and its worst over the corners, temperatures, ramps
and samples that the row names. Every figure in the table comes from the
``.ci/run`` of section 9. The last four rows belong to the drawn ladder's own
configuration.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 12 12 12 22

   * - Row
     - Parameter
     - Limit
     - Typical
     - Worst
     - Where
     - Circuit
   * - dnl
     - DNL at the ladder output, every code, -40 and 125 C
     - at most 0.5 LSB
     - 0.046 LSB
     - 0.051 LSB
     - ff_hot, -40 C
     - extracted blocks, logic stand-in
   * - dnl_mismatch
     - DNL at the ladder output, 30 mismatch samples per corner
     - at most 0.5 LSB
     - 0.202 LSB
     - 0.207 LSB
     - ss_cold, sample 28
     - extracted blocks, logic stand-in
   * - dnl_tight
     - DNL, stretch
     - at most 0.25 LSB
     - 0.046 LSB
     - 0.051 LSB
     - ff_hot, -40 C
     - extracted blocks, logic stand-in
   * - dnl_tight_mismatch
     - DNL under mismatch, stretch
     - at most 0.25 LSB
     - 0.202 LSB
     - 0.207 LSB
     - ss_cold, sample 28
     - extracted blocks, logic stand-in
   * - inl
     - INL at out, endpoint fit over codes 48 to 255, -40 and 125 C
     - at most 1 LSB
     - 0.083 LSB
     - 0.090 LSB
     - ff_hot, -40 C
     - extracted blocks, logic stand-in
   * - offset
     - Offset at code 48, untrimmed, 30 mismatch samples per corner
     - -15 to 15 mV
     - 3.86 mV
     - -4.25 mV
     - ff_hot, sample 9
     - extracted blocks, logic stand-in
   * - settle
     - Settling to 0.5 LSB, code 48 to 255, 10 pF
     - at most 1.5 us
     - 0.376 us
     - 0.527 us
     - ss_cold
     - extracted blocks, logic in transistors
   * - pm
     - Buffer phase margin into 10 pF
     - at least 55 deg
     - 78.9 deg
     - 77.1 deg
     - ff_hot
     - extracted bias and buffer
   * - startup
     - Reference alone, ready after a 1 us or 1 ms VDD ramp
     - at most 20 us
     - 2.76 us
     - 2.76 us
     - tt, 1 us ramp
     - extracted bias and buffer
   * - pad
     - Pad against out, code 255 from the sequencer, 125 C
     - at most 0.25 LSB
     - 0.134 LSB
     - 0.159 LSB
     - ss_cold, 125 C
     - extracted blocks, logic in d_cosim
   * - current
     - Current from VDD and VREF at code 128
     - at most 250 uA
     - 140.4 uA
     -
     - tt only
     - extracted blocks, logic in transistors
   * - psrr
     - Supply rejection at 100 kHz, stretch
     - at least 40 dB
     - 77.2 dB
     - 77.1 dB
     - ff_hot
     - extracted blocks, logic in transistors
   * - function_tt
     - Output against code times VREF/256, eight codes
     - at most 15 mV
     - 0.71 mV
     -
     - tt only
     - extracted blocks, logic in transistors
   * - function
     - The same at every corner
     - at most 15 mV
     - 0.71 mV
     - 1.01 mV
     - ff_hot
     - extracted blocks, logic in transistors
   * - model_inl
     - Largest per-code INL difference, model against transistors
     - at most 0.2 LSB
     - 0.0062 LSB
     - 0.0433 LSB
     - ff_hot
     - model against extracted blocks, logic in transistors
   * - seq_bench
     - Sequencer bench failures
     - 0
     - 0
     - 0
     - 
     - model, RTL in d_cosim
   * - seq_reset
     - Unknown output bits after reset
     - 0
     - 0
     - 0
     - 
     - Icarus
   * - seq_setup
     - Setup slack, slow and fast, 5 % derate
     - at least 0 ns
     - 
     - 19.19 ns
     - slow
     - routed sequencer
   * - seq_hold
     - Hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - 
     - 0.128 ns
     - fast
     - routed sequencer
   * - seq_route
     - Routing, antenna and kit DRC violations
     - 0
     - 
     - 0
     - 
     - routed sequencer
   * - lshift_toggle
     - Own: level-shifter toggle, VDD 3.6 V, VDD_LV 1.08 V, -40 C
     - at most 20 ns
     - 6.06 ns
     - 6.96 ns
     - ss_cold
     - extracted shifter, extracted ladder as load
   * - pm_test
     - Own: phase margin in test mode, test path and pad
     - at least 45 deg
     - 78.4 deg
     - 77.0 deg
     - ff_hot
     - extracted bias, buffer and test mux
   * - dnl_logic
     - Own: DNL with the synthesised sequencer in the macro
     - at most 0.5 LSB
     - 0.045 LSB
     - 0.048 LSB
     - ff_hot
     - extracted blocks, logic in transistors
   * - inl_logic
     - Own: INL with the synthesised sequencer in the macro
     - at most 1 LSB
     - 0.082 LSB
     - 0.082 LSB
     - tt
     - extracted blocks, logic in transistors
   * - vref_dip
     - Own: largest excursion of the VREF pin, 48 to 255 and 127 to 128
     - at most 60 mV
     - 24.1 mV
     - 24.1 mV
     - tt
     - extracted blocks, logic in transistors
   * - switch_overlap
     - Own: current through both switches of a leg at once
     - at most 10 uA
     - 0.0015 uA
     - 0.60 uA
     - ff_hot
     - extracted blocks, logic in transistors
   * - supply_order_vref
     - Own: VREF current with VDD and VDD_LV at 0 V
     - at most 1 uA
     - 47 pA
     - 75 nA
     - ff_hot
     - extracted blocks, logic in transistors
   * - supply_order_out
     - Own, largest out over each of three supply sequences
     - at most 10 mV
     - 6.50 mV
     - 8.93 mV
     - ff_hot, 1 ms VDD ramp
     - extracted blocks, logic in transistors
   * - supply_order_current
     - Own, largest VREF current drawn over each sequence
     - at most 1 uA
     - 0.872 uA
     - 1.833 uA
     - ss_cold, 1 us VDD ramp, missed, listed
     - extracted blocks, logic in transistors
   * - pd_current
     - Own, VDD plus VREF current in power-down
     - at most 1 uA
     - 0.078 uA
     - 0.154 uA
     - ff_hot
     - extracted blocks, logic in transistors
   * - pd_current_hot
     - Own, the same at 125 C
     - at most 1 uA
     - 0.085 uA
     - 0.154 uA
     - ff_hot
     - extracted blocks, logic in transistors
   * - pd_out
     - Own, out in power-down, 10 pF
     - at most 10 mV
     - 0.00002 mV
     - 0.00034 mV
     - ff_hot
     - extracted blocks, logic in transistors
   * - wake
     - Own, pd falling to out within 0.5 LSB, code 255
     - at most 5 us
     - 0.225 us
     - 0.241 us
     - ss_cold
     - extracted blocks, logic in transistors
   * - tap
     - Own, pad against vdac through the tap, code 255, 125 C
     - at most 0.25 LSB
     - 0.134 LSB
     - 0.159 LSB
     - ss_cold
     - extracted blocks, logic stand-in
   * - power_detect
     - Own, lv_low from VDD = 1 V, 1 us and 1 ms ramps
     - at least 90 %
     - 99.91 %
     - 99.91 %
     - ss_cold, 1 us ramp
     - extracted detector
   * - power_threshold
     - Own, VDD_LV that releases lv_low
     - 0.5 to 0.9 V
     - 0.742 V
     - 0.606 and 0.809 V
     - ff_hot and ss_cold
     - extracted detector
   * - power_release
     - Own, lv_low with VDD_LV up, 3.6 V, 1.08 V, -40 C
     - at most 10 mV
     - 0.0000001 mV
     - 0.0000023 mV
     - ff_hot
     - extracted detector
   * - ladder_dnl
     - Drawn ladder alone: DNL, -40 and 125 C
     - at most 0.5 LSB
     - 0.046 LSB
     - 0.051 LSB
     - ff_hot, -40 C
     - extracted ladder
   * - leg_spread
     - Own: leg wiring spread, from the drawn shapes
     - at most 2 ohm
     - 
     - 0.93 ohm
     - 
     - layout
   * - link_max
     - Own: largest series-link wiring
     - at most 12 ohm
     - 
     - 0.17 ohm
     - 
     - layout
   * - lu_tie_distance
     - Own: N+ to substrate tie (LU.b)
     - at most 20 um
     - 
     - 11.2 um
     - 
     - layout

The drawn ladder alone was also run with 300 fixed-seed mismatch samples at
tt and 27 C, outside CI, by ``make mismatch`` on 2026-12-25 at revision
f0a31c3 (Gilrung design notes, section 1.6). DNL at code 128, the MSB
transition, had a mean of +0.004 LSB and a standard deviation of 0.073 LSB,
and no sample reached 0.25 LSB at any code. Each yield below is the fraction
of parts whose DNL magnitude at code 128 lies under the limit, taking that DNL as normal
with the same mean and standard deviation.

=========  ===============  ==============
DNL limit  Yield            Samples within
=========  ===============  ==============
0.5 LSB    above 99.9999 %  300 of 300
0.25 LSB   99.94 %          300 of 300
=========  ===============  ==============

6. Typical curves
=================

The curves below were simulated by ``make curves`` (``doc/plot_curves.py``),
which runs each bench afresh through ``signoff sim`` and draws what it
printed. Each picture names the runs that drew it. The curves were drawn
while only the ladder was drawn, so every whole-DAC curve simulates the
extracted ladder with the other blocks as schematics. They were not redrawn
from the extracted blocks.

DNL at the ladder output and INL at the buffered output are shown below at
tt, 27 C, and at ff_hot, -40 C, the corner where both are largest.

.. image:: linearity.png
   :width: 80 %

The full-scale step from code 48 to code 255 into 10 pF at tt is shown
below, with the step of the Verilog-A model, whose parameters the model bench
fitted at the same corner, beside it.

.. image:: step.png
   :width: 80 %

The buffer's loop gain and phase at tt, broken for AC at codes 48 and 255
into 10 pF, are shown below.

.. image:: loop.png
   :width: 80 %

The reference current after VDD ramps of 1 us and 1 ms at tt is shown below.
The start-up bench holds the bias line at VDD until VDD reaches 95 %. On the
1 ms ramp the current peaks at about 150 uA as the line is released and
settles within about 1.4 us.

.. image:: startup.png
   :width: 80 %


7. Modes
========

7.1 Mode pins
-------------

The mode follows from ``test_en``, ``test_sel`` and ``pd`` as the table below
gives.
The figures of this section come from the ``.ci/run`` of section 9, except
the tap sweep, whose run is named beside it.

=======  ========  ====  ===================  ===================  ================================
test_en  test_sel  pd    Code to the ladder   out                  pad
=======  ========  ====  ===================  ===================  ================================
low      any       low   ``code[7:0]``        code times VREF/256  both channels off
high     low       low   sequencer            code times VREF/256  out through the output channel
high     high      low   sequencer            code times VREF/256  vdac through the tap channel
any      any       high  0, sequence cleared  held at VSS          both channels off
=======  ========  ====  ===================  ===================  ================================

7.2 Test mode
-------------

With ``test_en`` high the code comes from the sequencer instead of
``code[7:0]``, and a channel of the test mux connects the pad through an rppd
of 4 to 7 kohm. Every rising edge of ``test_clk`` moves the code one step.
After ``rst_n`` the code climbs from 0 to 255 on edges 1 to 255, turns
without repeating 255, and falls to 0 on edge 510, where ``done`` is
asserted. Further edges leave code 0 and ``done`` high. With ``test_en`` low
the sequencer is cleared and the DAC takes ``code[7:0]``. The code and
``done`` after every edge, and the effect of ``test_sel`` and ``pd`` at any
edge, are tabulated in Gilrung test-mode sequence, sections 2 and 3.

A tester that reads full scale gives exactly 255 edges after reset and then
holds ``test_clk`` low. The pad follows out through about 100 ns of RC
behind the tester's 20 pF, so the reading is taken at least 2 us after the
last edge.

With ``test_sel`` high the pad shows vdac through the tap channel, one hv
NMOS with its gate at VDD. The tester's 10 Mohm then loads the ladder's
Thevenin resistance, which is one unit R at every code, so every code is
scaled by the same factor and the DNL read on the pad is the ladder's own,
the codes below 48 included. At code 255 the scaling reads -0.36 to -0.44 LSB over the corners at
125 C.
A sweep of every code at tt gave the pad's DNL equal to vdac's within
3.5e-5 LSB (``make tap-sweep``, Gilrung design notes, section 3.2). The
test-mode characteristics are given below.

=====================================  ==========  ==========  ========================
Characteristic                         Typical     Worst       Where
=====================================  ==========  ==========  ========================
Code reached after 255 edges           255         255         every corner, 125 C
Pad against out at code 255            0.134 LSB   0.159 LSB   ss_cold, 125 C
Pad against vdac through the tap       0.134 LSB   0.159 LSB   ss_cold, 125 C
Gain of the tester load, code 255      -0.40 LSB   -0.44 LSB   ss_cold, 125 C
Phase margin with test path and pad    78.8 deg    77.5 deg    ff_hot
Sequencer bench failures                           0           RTL around the model
Setup and hold slack at 10 MHz                     0.128 ns    hold, fast corner
=====================================  ==========  ==========  ========================

7.3 Power-down
--------------

With ``pd`` high the code outputs of the logic are 0, the sequence is
cleared, both test channels are off, and ``pd`` reaches the VDD domain through
its own level shifter. gilrung_power turns it, or the logic-supply detector's
lv_low, into sleep. The state of each block in power-down is given below.

===============================  ================================================  ==============================================
Block                            State in power-down                               How
===============================  ================================================  ==============================================
gilrung_seq                      q at 0, sequence and done cleared, both channel    ``pd`` gates the RTL
                                 enables low, awake low
gilrung_lshift, code bits        up switches off, down lines held low               q at 0, enable on sleep_b
gilrung_lshift, test channels    both channels off                                  out_en and tap_en low
gilrung_lshift, power-down       asleep high                                        awake low
gilrung_power                    sleep high, sleep_b low                            asleep high
gilrung_ladder                   every switch and the termination switch off, so    gate lines from the shifters, termination gate
                                 VREF carries leakage only                          on sleep_b
gilrung_bias                     vbp at VDD, gate at VSS, start-up kick held off,   three sleep clamps and a series PMOS
                                 trickle cut
gilrung_buffer                   tail and source off through vbp, first stage and   two hv NMOS clamps
                                 out at VSS
gilrung_testmux                  both channels off                                  the channel shifters
===============================  ================================================  ==============================================

On ``pd`` falling the reference restarts through its start-up leg and the
buffer slews to the code. The power-down characteristics are given below.

==========================================  ==========  ==========  ==========================
Characteristic                              Typical     Worst       Where
==========================================  ==========  ==========  ==========================
VDD and VREF current in power-down          0.079 uA    0.158 uA    ff_hot
The same at 125 C                           0.086 uA    0.158 uA    ff_hot
VDD_LV current in power-down                0.012 uA    2.10 uA     ff_hot
Output in power-down, 10 pF                 0.00002 mV  0.00047 mV  ff_hot
Wake, pd falling to 0.5 LSB at code 255     0.225 us    0.239 us    ss_cold
==========================================  ==========  ==========  ==========================

7.4 Supply order
----------------

The supplies may come up in any order. While VDD_LV is below the detector's
threshold, lv_low is high. It resets every code latch and both channel
latches to their off side and presets the power-down latch to asleep, so
the macro is in power-down whatever the logic gives. Once VDD_LV is up the
reset is off, and the latches follow their inputs. VREF may come up before
VDD and then draws leakage only. The supply-order characteristics are given
below.

================================================  ==========  ==========  ==========================
Characteristic                                    Typical     Worst       Where
================================================  ==========  ==========  ==========================
lv_low from VDD = 1 V, 1 us and 1 ms ramps        99.86 %     99.84 %     ss_cold, 1 us ramp
VDD_LV at which lv_low releases                   0.742 V     0.606 V     ff_hot (0.809 V ss_cold)
VREF current, VDD and VDD_LV at 0 V               0.00005 uA  0.075 uA    ff_hot
Largest out, VDD first over 1 us or 1 ms          5.71 mV     8.80 mV     ff_hot, 1 ms ramp
Largest out, VDD_LV last with pd high             3.27 mV     8.80 mV     ff_hot
Largest VREF current drawn, VDD over 1 us         0.872 uA    1.833 uA    ss_cold (missed, listed)
Largest VREF current drawn, VDD over 1 ms         0.0001 uA   0.081 uA    ff_hot
Largest VREF current returned, VDD over 1 us      48.4 uA     48.4 uA     tt (no limit)
================================================  ==========  ==========  ==========================

The largest VREF current drawn with VDD over 1 us is that of the row
supply_order_current in section 5, from the ``.ci/run`` of revision 31ffc29
(section 9) with every block extracted.

8. Layout
=========

The ladder with its switches is drawn by ``layout/ladder.py``, which places
the kit's rppd, nmosHV, pmosHV, ntap1 and ptap1 PCells in one row of
3 um x 180 um units with two dummies at each end. The two units of every leg
sit mirror-symmetric about the centre, with bits 7 and 6 nearest it. Leg
links run from Metal2 to Metal5 onto 6 um TopMetal1 tracks. Each leg's
switches lie in one column beyond its switch-side unit, with the up PMOS in an
n-well on VREF nearest the row, then the up NMOS and the down NMOS, and its
three gate lines (u, ub, d) end on Metal1 at the outer edge. The termination
switch takes vdd on its gate line in the same way. The drawn ladder is
174 um x 329 um and is shown below (``make layout-png``).

.. image:: ladder_layout.png
   :width: 60 %

Every other analog block is drawn in the same way, by one short KLayout
script in ``layout/`` that places the kit's PCells and joins them with
explicit metal. Device sizes are parameters of each script, and a test holds
every one equal to the block's netlist. Each block is extracted by Magic,
matched against its schematic by LVS, and its parallel fingers are merged
into one device each, which every bench simulates. The drawn blocks are
listed below with their size as drawn (``make layout``).

===============  ====================  ==========================================================
Block            Size                  Matching and placement
===============  ====================  ==========================================================
gilrung_buffer   87.4 um x 63.8 um     input pair as single fingers D A B B A A B B A D in one
                                       n-well on tail, mirror in the same pattern with dummies on
                                       VSS, driver and source as multi-finger rows beside the
                                       41 um x 41 um cap_cmim and its rppd
gilrung_bias     262.4 um x 26.4 um    unit NMOS in the middle of its four copies (B B A B B) with
                                       a dummy at each end, PMOS mirror as A B B A with a dummy
                                       at each end, the 260 um rppd straight along the bottom
gilrung_lshift   35.0 um x 16.0 um     latch pull-downs side by side in one orientation, loads
                                       likewise, straight vss, vdd and vdd_lv rails, the thin
                                       inverter in its own n-well on vdd_lv
gilrung_power    434.1 um x 30.7 um    26 um x 26 um cap_cmim with its bottom plate on vdd, the
                                       400 um detector load straight along the bottom
gilrung_testmux  40.9 um x 11.6 um     both channels in one row with their shared diffusion on
                                       mid, the shared rppd along the bottom
===============  ====================  ==========================================================

The matched devices are measured from the drawn shapes (``gilrung.matching``):
the distance between the centroids of the two devices of each matched group,
and the row ends without a dummy. The pictures below are drawn by
``make layout-png``.

.. image:: buffer_layout.png
   :width: 60 %

.. image:: bias_layout.png
   :width: 90 %

.. image:: lshift_layout.png
   :width: 40 %

.. image:: power_layout.png
   :width: 90 %

.. image:: testmux_layout.png
   :width: 40 %

The sequencer is placed and routed by the kit's stock OpenROAD flow
(``flow/run.sh``) in a block of 140 um x 140 um with a 100 um core. The
flow's synthesis gave 92 cells with 1421 um2 of cell area, before its repair
buffers and fill. The blocks are not yet assembled into one macro, so the
macro has no outline and the nets between blocks carry estimated wire loads.


9. Verification
===============

Every figure in the table of section 5 comes from one ``.ci/run`` from a
clean clone with an empty HOME on 2026-12-26 (revision 31ffc29, 71.9
minutes on 8 cores, SIGNOFF PASS for each drawn block's configuration, and
SIGNOFF FAIL for the whole DAC's in its faults check alone, see below). The
run drew and extracted every analog block, built the model, the
sequencer's synthesis and its flow from source, then ran ``signoff run`` on
every configuration. ``signoff/gilrung.toml``
(kind models) holds every row of the specification and the own rows at the
corners tt (3.3 V, 1.2 V, 27 C), ss_cold (ss, 2.7 V, 1.08 V, -40 C, slow
passives) and ff_hot (ff, 3.6 V, 1.32 V, 125 C, fast passives), with 30
fixed-seed mismatch samples per corner where matching matters.
``signoff/gilrung_ladder.toml`` and one configuration for each other drawn
block (kind analog) check its DRC, LVS and extraction and hold it to its
own rows: ladder_dnl, pm on the buffer alone, startup on the reference
alone, lshift_toggle, power_detect and the test path resistance, with the
tie distance, wide-metal spacing, labels and, for the buffer and the
reference, the centroid distance of their matched devices. The circuit behind each
bench is listed below.

============  =====================================================================
Bench         Circuit
============  =====================================================================
dc            Whole DAC, 256 codes, stdcell stand-in for the logic
settle        Whole DAC, 48 to 255 and 127 to 128 steps, synthesised sequencer
switching     Whole DAC, every leg on and off, switch channel currents
supply_order  Whole DAC, VREF up with VDD at 0 V, then VDD over 1 us or 1 ms with
              VDD_LV at 0 V, or VDD over 1 ms and then VDD_LV over 1 ms with pd
              high, synthesised sequencer
powerdown     Whole DAC at code 255 into power-down and awake again, synthesised
              sequencer
pad           Whole DAC in test mode from reset, sequencer RTL in d_cosim
tap           Whole DAC at code 255 with the tap channel on, 125 C, stdcell
              stand-in for the logic
power         Logic-supply detector alone, VDD and VDD_LV ramps
current       Whole DAC at code 128, synthesised sequencer in transistors
psrr          Whole DAC, VDD to out at 100 kHz, synthesised sequencer
function      Whole DAC, eight codes through the synthesised mux
loop          Buffer with its bias in its unity-gain loop
startup       Reference and buffer, VDD ramps
lshift        One level shifter with its switch load, from a stdcell buffer
model         Block runs, Verilog-A model, and the macro with the synthesised
              sequencer over 256 codes
sequencer     Sequencer RTL in d_cosim around the ideal model, and Icarus alone
flow          Reports of the kit's stock OpenROAD flow on the sequencer
============  =====================================================================

Every bench simulates the merged extraction of every analog block, in which
the parallel fingers of each device are one device (Gilrung design notes,
section 4.8). The nets between blocks carry estimated wire loads in the top
netlist, because the blocks are not yet assembled. The dc bench runs a stand-in for the sequencer, one
sg13g2_nor2b_1 for each code bit, because the synthesised netlist made each
of its 96 sweeps four to ten times as long and CI would pass its time
limit. This is listed as open. The model bench sweeps the macro with the
synthesised netlist over every code at every corner in its place (own rows
dnl_logic and inl_logic).

Planted faults, each a patch applied to a copy, must turn a passing row
into a failing one. A fault on a drawn block patches its layout script with
its schematic and rebuilds the extraction. Their results in the same run are
given below. The builds of three faults failed there, because the KLayout
runs of patched copies built at the same time removed each other's
temporary files of the kit's PCell library. Each KLayout run now has a
temporary folder of its own, and those three were then rebuilt at the same
time and run on one bench at one corner each (``signoff sim``, 2026-12-26),
with no full ``.ci/run`` since.

====================  ==========================================  ==============================================
Fault                 Slip                                        Result
====================  ==========================================  ==============================================
startup_leg_open      start-up leg left open                      build failed in CI; startup 25.8 us at tt, 1 ms
trickle_cut_inverted  trickle cut's gate on sleep_b               build failed in CI; startup 23.6 us at tt, 1 ms
miller_cap_slip       Miller capacitor at four times its area     build failed in CI; settle 2.04 us at ss_cold
lshift_pulldown_weak  latch pull-downs sized at typical supplies  caught by lshift_toggle, 31.8 ns at ss_cold
seq_turn_repeat       255 held for a second edge at the turn      caught by seq_bench, 261 failures
link_track_narrow     TopMetal1 link tracks at minimum width      caught by leg_spread, 2.26 ohm
pair_side_by_side     buffer input pair drawn side by side        caught by pair_centroid, 8.72 um
pd_kick_unclamped     start-up kick without its sleep clamp       not caught, listed
====================  ==========================================  ==============================================

The Miller fault also moves the model's fitted slew rate from 3.23 to
0.92 V/us at tt and from 2.20 to 0.62 V/us at ss_cold, in runs of the model
bench on a patched copy outside CI (Gilrung behavioural model, section 6).

The review findings and the runs that cover them are kept in Gilrung design
review, and the design failures met along the way in Gilrung design notes.


10. Limits of use
=================

The limits of use are the following:

* Codes 0 to 47 drive the ladder correctly, and the ladder's DNL holds at
  every code, but the buffer output cannot follow below about 0.2 V. The
  output is specified from code 48 only.
* On a code step the switching legs take charge from VREF. The pin moves by
  at most 24.4 mV through the 10 ohm source (own row vref_dip), and VREF
  delivers 0.27 to 3.27 pC beyond the ladder's static current (Gilrung VREF
  load transient, section 2). The settling figure includes that
  excursion. A source of higher impedance must be decoupled on the board so
  that its excursion is no larger. The static VREF current is
  code-dependent, up to 77.1 uA (0.77 mV across the 10 ohm source) at the
  typical corner, as the model bench's ladder run gave it.
* VDD must lie within 2.7 to 3.6 V and VDD_LV within 1.08 to 1.32 V. The
  start-up row times the reference alone, with its sleep input low, on VDD
  ramps of 1 us and 1 ms. In the macro the output reaches its code only
  after lv_low has released the reference's sleep and the reference has
  started, so later than the row's figure. The supply-order rows cover VREF
  first, VDD ramps of 1 us and 1 ms with VDD_LV absent, and VDD_LV ramped
  over 1 ms after VDD with pd high (section 7.4). With every block
  extracted, the VREF current on the 1 us VDD ramp at -40 C peaks at
  1.833 uA at ss_cold (the ``.ci/run`` of section 9), and up to 2.386 uA at
  the crossings (ss, 2.7 V, VDD_LV 1.32 V, ``make crossings`` of revision
  4ba2111, Gilrung crossings, section 2), for a few ns, against the 1 uA of
  its row, which is listed as missed.
  At ss, 2.7 V and 125 C with fast passives the 1 ms VDD ramp lifts out
  to 11.54 mV against the 10 mV of its row, also listed. Faster ramps were not simulated. The level shifters were sized
  for VDD 3.6 V with VDD_LV 1.08 V at -40 C, the worst fight in that range.
* pd and the other logic inputs must be driven from VDD_LV. pd may change at
  any time, and clears a test sequence in progress (Gilrung test-mode
  sequence, section 3). After pd falls the output needs the wake time of
  section 7.3 before it is within 0.5 LSB.
* The test clock must not exceed 10 MHz, the frequency at which the
  sequencer was timed, and a full-scale reading needs the clock held after
  edge 255.
* The macro has no trim. Offset and INL are those of the untrimmed circuit.

