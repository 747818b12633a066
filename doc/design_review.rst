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
covers it with its result now. Results are from the schematic, in the
`signoff run signoff/gilrung.toml` of 2026-12-24 unless another run is named.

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
     - Own row lshift_toggle at 3.6 V, 1.08 V, -40 C at every corner: 1.67 ns
       worst against 20 ns. sf and fs at that crossing were run by hand
       outside CI: 1.37 ns each.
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
       (ff_hot, 125 C). inl met at every corner and both ends (0.090 LSB
       worst), offset met (4.60 mV worst).
   * - R3
     - A margin of 60 deg set at typical falls to about 53 deg with fast
       passives hot.
     - serious
     - Aimed at 65 deg typical, second stage about 100 uA.
     - loop bench at every corner: 77.6 deg worst. ss with fast passives at
       125 C (2.7 and 3.3 V) and ff with slow passives at -40 C were run by
       hand outside CI: 78.1, 78.2 and 80.4 deg.
   * - R4
     - Leg wiring resistance has no budget and a capacitance-only extraction
       cannot see it.
     - serious
     - MSB legs at the centre, wide stacked metal, spread of 2 ohm printed by
       the layout script.
     - Not covered yet. The layout script is not built, and the item stands
       in the pending list.
   * - R5
     - The CI time budget missed its aim and left out several runs.
     - serious
     - One warm-started dc bench serves dnl, inl and offset, and faults aim at
       short benches.
     - Measured from the run logs: 72.0 CPU minutes, 69.9 of them in the dc
       bench, against 60 planned. The whole check took 9.4 minutes on 8
       cores. Still open against the plan.
   * - R6
     - The pad row needs code 255 in test mode, which the sequencer reaches
       only after 255 edges.
     - serious
     - Until the sequencer exists the pad bench holds code 255 through the
       stdcell drivers with test_en high.
     - pad bench at every corner at 125 C: 0.159 LSB worst, code 255 reached.
       The sequencer version is not built yet.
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
       current for the 48 to 255 step: 115 mV and 11.5 mA at tt.
   * - R10
     - A model from eight single-bit weights misses the VREF drop and the
       level-dependent offset.
     - minor
     - The model takes the VREF drop and the offsets at codes 48 and 255.
     - Not covered yet. The model is not built.
   * - R11
     - A failed operating point can leave a latch between its rails while a
       DNL figure still prints.
     - minor
     - The dc bench stops with no figure when any q or qb is more than 10 %
       of VDD from a rail.
     - The check is in the dc bench. A copy with one shifter input held at
       mid-rail, run by hand at tt, 125 C, did not trip it, because the latch
       still resolved to a rail. That run failed in the linearity code
       instead, which found bit 3 with no weight. No planted entry exists yet.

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
       values of both signs in both orders: pass. The model-INL figure will
       follow the same rule when the model is built.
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
     - Not covered yet. The sequencer and its self-checking bench are not
       built.
