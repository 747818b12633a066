.. ----------------------------------------------------------------------------
.. design_review.rst    Review findings, fixes and covering runs
.. ----------------------------------------------------------------------------

=====================
Gilrung design review
=====================

1. Scope
========

The plan was reviewed against the specification by reviewers who had no part
in it, working cases by hand and in Python without circuit simulation. A
second review of the plan followed the same way. Each finding below gives the
failing case, its severity, the fix that was taken, and the test or run that
covers it with its result now. Results are from the `signoff run` of
signoff/gilrung.toml and signoff/gilrung_ladder.toml inside `.ci/run` on
2026-12-25 at revision e23b3fb unless another run is named, those of the
fourth review from the ``.ci/run`` of revision 693e7fa, and those of the
fifth review from the ``.ci/run`` of revision bd7beeb. In those runs every whole-DAC bench
simulates the extracted ladder with the other blocks as schematics, and the
logic in the form that the README gives for its bench.

2. First review
===============

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - The level-shifter fight is worst at VDD 3.6 V, VDD_LV 1.08 V and
       -40 C, and at sf, which no locked corner holds. A shifter that does
       not flip freezes a bit.
     - serious
     - Pull-downs sized at that crossing with 2.6 times the PMOS current at
       sf and ss.
     - Own row lshift_toggle at 3.6 V, 1.08 V, -40 C at every corner:
       1.60 ns worst against 20 ns. At the crossings (``make crossings``,
       schematic, 2026-12-24, Gilrung crossings section 2) sf and fs at that
       condition read 1.37 ns each, and the slowest crossing was ss with fast
       passives at 125 C, 2.61 ns.
   * - R2
     - Overdrives grow about 2.7 times hot under beta-multiplier bias. The
       second-stage NMOS at code 48 and the tail at code 255 can leave
       saturation at ff_hot and at ss, 2.7 V, 125 C.
     - serious
     - Each saturation voltage sized at its worst corner (driver W/L 1600,
       pair well on its sources, mirror 32 um / 2 um).
     - dc bench prints vds minus vdsat at codes 48 and 255. Least over the
       corners at -40 and 125 C: tail 0.59 V at code 255 (ss_cold, -40 C),
       input 0.11 V at code 48 (ss_cold, 125 C), driver 0.078 V at code 48
       (ff_hot, 125 C). inl met at every corner and both ends (0.091 LSB
       worst), offset met (-4.58 mV worst).
   * - R3
     - A margin of 60 deg set at typical falls to about 53 deg with fast
       passives hot.
     - serious
     - Aimed at 65 deg typical, second stage about 100 uA.
     - loop bench at every corner: 77.6 deg worst. At the crossings
       (``make crossings``) ss with fast passives at 125 C and 2.7 V read
       78.1 deg, and ff with slow passives at -40 C 80.4 deg.
   * - R4
     - Leg wiring resistance has no budget and a capacitance-only extraction
       cannot see it.
     - serious
     - MSB legs at the centre, wide stacked metal, spread of 2 ohm printed by
       the layout script.
     - layout_rules bench of the ladder configuration, from the drawn
       shapes at the kit's high sheet and via resistances: legs 4.30 to
       5.21 ohm, spread 0.92 ohm against the own row of 2 ohm, largest series
       link 0.17 ohm against 12 ohm. The dc and settle benches simulate the
       extracted ladder, which holds capacitance only.
   * - R5
     - The CI time budget missed its aim and left out several runs.
     - serious
     - One warm-started dc bench serves dnl, inl and offset, and faults aim at
       short benches.
     - Measured from the run folders, with the ladder extracted and the
       model, sequencer and flow built: 302 minutes of single-threaded runs,
       163.7 in the dc bench and 78.6 in the pad bench's 255 clock edges,
       against 60 planned. The whole ``.ci/run`` took 56.3 minutes on 8
       cores, past the 30 minutes that the specification aims at. The dc
       bench runs a stdcell stand-in for the sequencer, because the
       synthesised netlist tripled its time (listed as dc_logic_form).
   * - R6
     - The pad row needs code 255 in test mode, which the sequencer reaches
       only after 255 edges.
     - serious
     - Until the sequencer exists the pad bench holds code 255 through the
       stdcell drivers with test_en high.
     - The pad bench now starts test mode from reset with the sequencer in
       d_cosim and gives exactly 255 edges of a 10 MHz test_clk. At every
       corner at 125 C it read code 255 and 0.159 LSB worst (ss_cold), 0.134 LSB at tt.
   * - R7
     - The start-up figure was undefined and could read negative or far too
       long.
     - serious
     - Defined from VDD at 95 % to the reference within 2 % of its settled
       value.
     - startup bench at both ramps at every corner: 2.49 us worst.
   * - R8
     - The pad's 20 pF behind a bare transmission gate sits in the buffer
       loop, and a gate alone spreads five times over the corners.
     - minor
     - Gate in series with an rppd, 4 to 7 kohm.
     - Path 4.3 to 6.2 kohm over 135 hand runs outside CI. Own row pm_test:
       77.5 deg worst against 45 deg.
   * - R9
     - With q and qb from opposite latch sides both switches of a leg
       conduct and draw tens of mA from VREF.
     - minor
     - q and qb both through two inverters, so the off-going switch opens
       first.
     - 50 mA peak with the opposite arrangement and 4 to 5.5 mA of gate charge
       now, one leg, by hand. The settle bench prints the VREF dip and peak
       current for the 48 to 255 step at every corner: 86.9 mV and 8.69 mA at
       tt, 111.2 mV and 11.1 mA at ff_hot (Gilrung VREF load transient).
   * - R10
     - A model from eight single-bit weights misses the VREF drop and the
       level-dependent offset.
     - minor
     - The model takes the VREF drop and the offsets at codes 48 and 255.
     - The model bench fits the ladder's VREF current to the ideal R-2R
       form with one unit resistance (worst residual 0.143 uA, 0.0003 LSB,
       at ff_hot) and prints the model and transistor INL of every code.
       Its largest per-code INL difference was 0.0063, 0.0026 and 0.0433 LSB
       at tt, ss_cold and ff_hot (Gilrung behavioural model, section 5). The
       planted Miller fault moves the model's fitted slew rate from 3.233 to
       0.921 V/us at tt and from 2.196 to 0.620 V/us at ss_cold, in model
       bench runs on a patched copy outside CI.
   * - R11
     - A failed operating point can leave a latch between its rails while a
       DNL figure still prints.
     - minor
     - The dc bench stops with no figure when any q or qb is more than 10 %
       of VDD from a rail.
     - The check is in the dc bench, whose least latch margin was 0.27 V
       from a rail (ss_cold). A copy with one shifter input held at mid-rail
       did not trip it, because the latch still resolved to a rail, and no
       design slip leaves an input there, so that case is not kept. The
       planted fault lshift_pulldown_weak (pull-downs sized at typical
       supplies) stands in its place. At 3.6 V, 1.08 V and -40 C its latch
       takes 22.9 ns to flip at ss_cold, and the own row lshift_toggle
       fails against 20 ns.

3. Second review
================

The cases of the second review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - S1
     - Rows with only a maximum pass a negative error of any size, such as a
       pad reading 0.51 LSB low or a DNL step of -0.8 LSB.
     - serious
     - DNL, INL, pad and function figures are the largest absolute values,
       and the signed worst is printed beside them.
     - pytest cases with a negative worst (-0.8 LSB reads 0.8) and unequal
       values of both signs in both orders: pass. The model-INL figure is
       the largest absolute per-code difference, with its signed value and
       code printed beside it.
   * - S2
     - A reference stuck in its zero-current state reads as settled, because
       the current is compared with its own final value.
     - serious
     - The startup bench compares against the running-state current from a
       separate operating point, requires 4 to 25 uA, and holds vbp at VDD
       until VDD reaches 95 %, so a missing start-up leg cannot hide behind
       a fast ramp.
     - Planted fault startup_leg_open: caught, 48.2 us at ss_cold on the 1 ms
       ramp. The intact circuit reads 2.49 us worst.
   * - S3
     - The sequence does not say which code belongs to which tester edge, so
       a tester following the other reading sees 1 LSB errors on the way
       down.
     - serious
     - The code and done are tabulated against the edge number, with the
       turn at 255 not repeated, done on the edge of the last 0, and the
       behaviour on later edges and on test_en.
     - The sequencer bench drives the Verilog-A model with the RTL in
       d_cosim through reset, 515 edges, test_en low and high again and an
       rst_n pulse, and checks the code and done before every edge against
       the table (Gilrung test-mode sequence, section 2): 0 failures, worst error 0.105 LSB before an edge. Planted
       fault seq_turn_repeat, where the turn holds 255 for a second edge:
       caught, 261 failures.

4. Third review
===============

The work orders for the ladder layout, the model and the logic were read
against the specification, the plan and the landed first circuit. Its
findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - D1
     - A command bench for the own rule script in the ladder's analog
       configuration is refused without a cell, without reading the
       extracted netlist, or with the same figures at every corner.
     - blocks the work
     - The bench layout_rules names gilrung_ladder, checks that every port of
       the extracted ladder carries a label in the GDS, and runs once with
       its rows at tt.
     - layout_rules in the ladder configuration: every row met, no port
       unlabelled.
   * - D2
     - A MSB link drawn as one thin Metal1 track carries 55 to 67 ohm and
       moves DNL by about 0.23 LSB, which the capacitance-only extraction
       cannot see.
     - false result
     - Own rows on leg_spread_ohm (2 ohm) and link_max_ohm (12 ohm, where one
       link moves some code's DNL by 0.05 LSB in a nodal model), and a
       planted layout fault aimed at them.
     - Planted fault link_track_narrow (TopMetal1 tracks at the 1.64 um
       minimum width): caught, leg spread 2.25 ohm against 2 ohm. The clean
       layout reads 0.92 ohm.
   * - D3
     - A model figure taken as the difference of two maximum INLs passes a
       model with ideal weights or a mirrored bow.
     - false result
     - The figure is the largest per-code INL difference over codes 48 to
       255.
     - The model bench prints the per-code figure for the row and the
       difference of the maxima beside it: model_inl 0.0433 LSB worst
       (ff_hot, code 91), where the maxima differ by 0.0156 LSB. pytest cases: an ideal model
       against a 0.3 LSB bow reads 0.3 LSB and fails, and a mirrored pair of
       0.15 LSB bows reads 0.3 LSB with a difference of maxima of 0: pass.
   * - D4
     - With a free-running test clock, code 255 lasts one period and the pad
       trails out by about 1 LSB, and a clock stopped one edge late reads
       254 and passes.
     - false result
     - Exactly 255 edges after reset, the clock then held low, a window at
       least 2 us after the last edge, and a stop unless the code reached is
       255.
     - The pad bench gives exactly 255 edges, holds the clock low, reads
       pad against out from 2.6 us after the last edge, and stops unless the
       code read from the sequencer outputs is 255. A copy with 3 edges
       printed code_reached = 3 and stopped with exit 1, outside CI. In CI
       every corner read 255 (code_reached = 255 at tt, ss_cold and ff_hot).
   * - D5
     - The new measurement code had no tests, so a reader stopping at the
       first corner, a missing report read as zero, or ``==`` against X
       would pass.
     - false result
     - Known answers, unequal worst values in both orders, and missing or
       garbled inputs for each reader.
     - The layout rule code has such pytest cases (strips and via arrays
       within 1 %, every rule failing and passing, missing, garbled and
       unlabelled inputs failing), and so does the termination sweep
       summary. The model comparison and the ladder fit of the model bench
       have known answers (bows, bumps, a nodal R-2R), unequal worst values
       in both orders, and missing, short and garbled records that must
       raise: pass. The sequencer checker has known traces (the table
       passes, 255 repeated at the turn and done one edge late fail), the
       unknown-output count has a trace with one x bit that counts one, and
       the flow reader has a two-corner report whose negative hold slack at
       the second corner is found, unequal slacks in both orders, a route
       report with three violations, and missing, cut and garbled reports
       that must fail: pass.

5. Fourth review
================

The landed macro and the plan for its modes, supplies and drawn blocks were
reviewed in the same way, and each finding was checked against the netlists
or the sign-off tool's behaviour. The findings on the landed macro (L1 to
L6) and on the plan for its modes and supplies (M1 to M5) are listed below.
The results of M1 to M5 are from the ``.ci/run`` of revision 04d630c, which
gave the same figures as that of revision f39be92.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - L1
     - The pending key for the dc bench's logic stand-in held no colon, so
       both configurations read SIGNOFF PASS while dnl, dnl_mismatch, inl
       and offset ran a buffer in place of the logic.
     - false result
     - The dc bench was run with the synthesised sequencer on the merged
       ladder, where each run still took four to ten times as long, and
       the dc bench's 96 runs alone would pass CI's 120-minute limit
       (Gilrung design notes, section 4.9). A colon key cannot hold the dc
       rows open either, because signoff fails a pending row under which
       nothing fails. The stand-in stays, listed as dc_logic_form with
       those reasons, and the own rows dnl_logic and inl_logic on the
       model bench's sweep of the synthesised netlist stand in.
     - Not fixed, listed as dc_logic_form. In the same run dnl_logic read 0.048
       LSB worst (ff_hot) and inl_logic 0.082 LSB (tt) on the model
       bench's sweep of the synthesised netlist.
   * - L2
     - The VREF dip (109 mV at ff_hot on the 48 to 255 step) was taken for
       crossover, but is gate feedthrough of the up PMOS while qb falls
       before q rises, and break-before-make was never shown.
     - serious
     - Three gate lines for each leg. u and ub move together on weak
       drivers, each line is gated by a sense of the other, so the up
       switch turns on only after the down switch is off and the down
       switch only after the up switch is off (Gilrung design notes,
       section 1.8).
     - The settle bench holds vref_dip: 24.4 mV worst (tt, 127 to 128) against
       60 mV, 24.3 mV at ff_hot and 18.9 mV at ss_cold. The switching
       bench turns every leg on and off and reads the current through
       both switches of a leg at once: 0.61 uA worst (ff_hot) against
       the own row of 10 uA, where both switches fully on would pass
       about 40 mA, and 0.83 fC in the 50 ns after an edge. The settle
       bench also prints the VREF charge of each step (0.27 to 3.27 pC)
       and the glitch impulse on 127 to 128 (1.21 nV s worst).
   * - L3
     - CI took 56 minutes on 8 cores, and the extracted ladder's 601
       fingers cost the dc bench a factor of ten.
     - serious
     - Parallel fingers merged into one device each (``make extract``),
       shown equal to the flat extraction on the ladder and dc benches
       (Gilrung design notes, section 4.8).
     - Partly. The merged netlist matched the flat one within 1e-10 V on the
       ladder bench and 5 uV on the dc bench at -40 C, in a tenth and a
       third of the time. The whole ``.ci/run`` took 76.9 minutes on 8
       cores with three other simulations sharing the machine, still
       past 30 minutes (listed as ci_time, README section 3). The
       ``.ci/run`` of revision bd7beeb took 19.3 minutes (fifth review,
       C1 to C5); ci_time stays listed for the single-thread aim.
   * - L4
     - The model's offset, slew and GBW are not held against the
       transistors, so a wrong slew passes model_inl.
     - moderate
     - Step settling and the offset at code 48 held against the transistors
       at the same corner, with the model's pd and test_sel.
     - Not covered yet. It comes with the model's power-down and tap
       inputs.
   * - L5
     - The latch-margin figure read 0.27 V "from a rail" where it was the
       distance from VDD/2 less 0.4 VDD.
     - minor
     - The dc bench prints the largest distance of any gate line from its
       rail, in mV.
     - dc bench: 6.4 uV worst (ff_hot, sample 23), printed as gate_rail_max_mv.
       The run stops with no figure when a line is more than 10 % of VDD
       from its rail.
   * - L6
     - The current bench starts its measures at 1 A, so a failed measure
       would print a negative total.
     - wrong
     - No change. signoff fails a run in which a failed measure's value is
       used again.
     - None needed.
   * - M1
     - With VREF at 1.2 V and VDD at 0 every up PMOS conducts, and the down
       and termination PMOS forward-bias their p+ into an unpowered VDD
       (5.1 mA from VREF at ff_hot, 125 C).
     - serious
     - Wells on VREF were not enough, because those PMOS then conducted
       through their channels with their gates at 0 V (0.34 to 0.66 mA).
       Both were removed, since neither conducts in normal operation
       (Gilrung design notes, section 1.7).
     - supply_order bench, VREF up with VDD and VDD_LV at 0 V for 10 us, then
       VDD ramped over 1 us: own row supply_order_vref 75 nA worst
       (ff_hot) against 1 uA, 45 pA at tt, at revision e23b3fb. In the
       ``.ci/run`` of revision f39be92 it read 75 nA at ff_hot.
   * - M2
     - A detector load of 0.3 uA has about 180 fF of gate and cannot follow
       a 1 us VDD ramp. At ss_cold its node crosses VDD/2 only at 1.1 to
       1.25 us, while the latches resolve unreset near 0.37 us, so out
       follows a random code for about 0.7 us.
     - serious
     - gilrung_power lifts its detector node with 1 pF of cap_cmim from
       VDD, and lv_low resets every code and channel latch to its off side
       through one hv NMOS on the latch node (Gilrung design notes,
       section 8.1). The sleep NOR also takes the detector node, which
       leads lv_low on a ramp.
     - Own row power_detect on gilrung_power alone: lv_low at least 99.84 %
       of VDD from VDD = 1 V on both ramps against 90 %. power_threshold
       0.606 to 0.809 V against 0.5 to 0.9 V. supply_order_out on the 1 us ramp:
       6.75 mV at ss_cold against 10 mV.
   * - M3
     - With pd held high while VDD_LV ramps, the detector releases near
       0.5 V but the pd shifter's pull-down wins only near 0.65 V, and in
       between sleep follows the pd latch's power-up state.
     - moderate
     - The power-down shifter takes awake, so the lv_low reset, which puts
       every latch on its off side, presets it to asleep.
     - supply_order sequence 3 (VDD over 1 ms, then VDD_LV over 1 ms with
       pd high and code 255 asked): out 8.80 mV and VREF 0.081 uA
       at most, against 10 mV and 1 uA.
   * - M4
     - The power-down budget gave the VREF switches 0.05 uA, but 2560 um of
       NMOS at 59 pA/um with 1.2 V across leaks 0.15 uA at ff and 125 C,
       and well junctions had no line.
     - moderate
     - In sleep the code shifters hold both switches of every leg off and
       the termination switch is off, so no switch has VREF across it to
       VSS. vbp is clamped to VDD, gate and the start-up sense node to
       VSS, and a series PMOS cuts the trickle.
     - Own rows pd_current (0.158 uA worst at ff_hot, against 1 uA) and pd_current_hot at
       125 C (0.158 uA), with pd_out 0.00047 mV against 10 mV and wake
       0.239 us worst (ss_cold) against 5 us. The VDD_LV current in power-down is printed
       beside them (0.012 uA at tt, 2.10 uA at ff_hot). The planted fault
       trickle_cut_inverted (the trickle cut's gate on sleep_b) is caught
       by startup at 46.8 us at ss_cold against 20 us. The fault pd_kick_unclamped, planted while the
       cut sat at the VDD end, is no longer caught by pd_current
       (0.158 uA at ff_hot with it) and is listed.
   * - M5
     - Reading the tap at the end of the pad bench lengthens its three runs,
       which already set the end of CI.
     - minor
     - The tap has its own bench with a stdcell stand-in holding code 255
       and the tap channel on.
     - Own row tap at 125 C: 0.159 LSB worst (ss_cold) against 0.25 LSB, gain of the tester
       load -0.36 to -0.44 LSB printed beside it. The tap bench's three runs took
       0.7 single-thread minutes. ``make tap-sweep`` at tt shows the
       tap's DNL equal to the ladder's within 3.5e-5 LSB (Gilrung design
       notes, section 3.2).

Two hazards that the review did not name were met while these modes were
built. A tap PMOS passed VREF into the unpowered VDD through the output
channel's PMOS, so the tap channel is one NMOS (Gilrung design notes,
section 8.2). While VDD rises below about 0.85 V an up PMOS cannot be
turned off, and a down NMOS reset on turns on from about 0.5 V, so both
switches of a leg conducted (287 uA from VREF at tt). The code shifters
therefore hold their down lines low in sleep, and the termination switch
follows sleep_b (Gilrung design notes, section 8.3). supply_order_current
covers both.

6. Fifth review: sign-off cost
==============================

One clean-clone ``.ci/run`` of revision 9d28736 (44.1 minutes on 8 cores,
242 single-thread minutes of simulation) was read run by run, and the two
failing or costly cases were rerun alone. The results below are from the
runs that Gilrung design notes, sections 4.10 to 4.12 and 7, name, and from
the clean-clone ``.ci/run`` of revision bd7beeb (19.3 minutes on 8 cores, SIGNOFF PASS for both configurations) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - C1
     - The dc bench took 134 of 242 single-thread minutes. At ss_cold and
       -40 C 128 of its 256 steps fell back to gmin stepping, and the
       mismatch samples averaged 29 to 107 fallbacks a run.
     - serious
     - Cause found in two parts, both in the solver: the Newton iterates of
       a latch flip threw the buffer's loop out of its linear range, and
       at -40 C the rising latch flips themselves failed. The bench now
       flips each latch with VREF at 0 V, raises VREF in doubling steps,
       solves the read point twice, and below 0 C flips at 27 C (Gilrung
       design notes, section 4.10).
     - Partly. In the ``.ci/run`` the dc bench's 96 runs took 52.7
       single-thread minutes against 134, with 195 gmin fallbacks (one
       first point a run, two cold starts in each of the 33 runs below 0 C,
       and 33 in ff_hot sample 23, at 125 C) against about 6,000; the
       longest run took 66 s. Every printed figure moved by at most 0.42 uV,
       and DNL and offset of every sample by at most 0.21 uV (Gilrung design
       notes, section 7). The budget of 40 minutes and 60 s a run is missed
       and listed as dc_cost.
   * - C2
     - Every ss_cold transient took about four times its tt time, in
       Sparse 1.3's factoring.
     - moderate
     - KLU for settle, switching, function, current, psrr and lshift, whose
       printed figures stayed the same at every corner; Sparse kept for
       startup, supply_order and loop (Gilrung design notes, section 4.11).
     - In the ``.ci/run`` settle, switching and function took 9.9
       single-thread minutes for their nine runs against 30, the longest
       82 s, and no run but the pad's took over 5 minutes (model, ss_cold,
       252 s). The Miller fault's settle reads 2.04 us at ss_cold and fails
       its row, in 140 s for all four faults.
   * - C3
     - The pad row started after the dc bench's runs, and the pad bench's
       d_cosim devices lowered trtol to 1 for the whole circuit.
     - moderate
     - The locked limits list the pad row first; the pad deck sets xtrtol
       to 7, with the same figures at every corner (Gilrung design notes,
       section 4.12).
     - In the ``.ci/run`` the pad bench's three runs took 20.3
       single-thread minutes against 46, the longest 418 s (ff_hot) against
       15.7 minutes, and read 0.13376, 0.15872 and 0.11883 LSB, the figures
       of the deck with trtol 1 at each corner.
   * - C4
     - The pad bench at ff, 2.7 V, VDD_LV 1.32 V, 125 C stopped with
       "timestep too small" at 3.30216 us.
     - serious
     - With trtol at 7 the run passes that code step; the stop lay in the
       step control under the tighter bound (Gilrung design notes,
       section 4.12).
     - ``signoff sim sweeps/gilrung_sweeps.toml pad --corner ff_hot_low`` on
       2026-12-25: 0.13952 LSB against 0.25 LSB, in 447 s. ``make crossings`` on 2026-12-25: 49 runs, every row met at every
       crossing, the pad at ff_hot_low 0.13952 LSB; the crossing is no longer
       listed.
   * - C5
     - The plan budgeted 58 single-thread minutes for the whole sign-off;
       the landed macro needed 242.
     - moderate
     - ``make cost`` prints runs, single-thread minutes, the longest run,
       rows kept and gmin fallbacks of each bench from the run folders,
       and ``make check`` prints it after every sign-off run.
     - ``make cost`` in the ``.ci/run``: 153 runs, 105.2 single-thread
       minutes against 242, the longest 418 s (pad, ff_hot); 19.3 minutes of
       wall time on 8 cores against CI's aim of 30. A second clean-clone
       ``.ci/run``, of revision 36670d1, took 25.1 minutes and 145.2
       single-thread minutes for the same rows kept and fallbacks, so the
       120-minute aim is listed as ci_time.
   * - C6
     - The rows on the dc bench's logic stand-in could not be held open by
       pending keys with a colon.
     - minor
     - Accepted as it stands: dc_logic_form stays listed, and the model
       bench sweeps the synthesised netlist at every corner.
     - In the ``.ci/run`` dnl_logic read 0.048 LSB worst (ff_hot) and
       inl_logic 0.082 LSB (tt); dc_logic_form stays listed.
