.. ----------------------------------------------------------------------------
.. vref_transient.rst    VREF current and dip on a code step
.. ----------------------------------------------------------------------------

===========================
Gilrung VREF load transient
===========================

1. Description
==============

The ladder draws a code-dependent DC current from VREF, at most about 78 uA
(0.78 mV across the 10 ohm source in the dc bench at tt).
On a code step the switch gates of every changing leg inject their charge
into VREF, so the reference input sees a short current pulse of several
milliamperes. Behind the 10 ohm source of every bench that pulse becomes a
dip of VREF, which the user must keep inside the settling budget by
decoupling the VREF pin on the board.

2. Full-scale step
==================

The settle bench steps the code from 48 to 255, so six legs switch at once.
It prints the largest dip of VREF below 1.2 V and the peak current drawn from
the VREF source. The figures below come from the extracted ladder with the
other blocks as schematics, in the `.ci/run` of 2026-12-25.

=========  ========  ============  ================
Corner     VREF dip  Peak current  Settling time
=========  ========  ============  ================
tt         97.5 mV   9.75 mA       0.377 us
ss_cold    65.5 mV   6.55 mA       0.528 us
ff_hot     115.8 mV  11.58 mA      0.254 us
=========  ========  ============  ================

The crossings, run on the schematics with estimated wire loads outside CI,
gave dips from 71 to 163 mV, the largest with ff transistors and slow
passives at -40 C (Gilrung crossings, section 3).

3. Single leg
=============

The lshift bench switches the bit 7 leg alone and prints the peak VREF
current. It reads 1.7 to 5.5 mA over the crossings.

4. Use
======

The settling figures above include the dip, so the 10 ohm source with no
decoupling meets the settling row. A lower source impedance or a capacitor on
the VREF pin makes the dip smaller. No bench with a decoupling capacitor has
been run, so the capacitance needed for a given dip is not stated here.
