.. ----------------------------------------------------------------------------
.. vref_transient.rst    VREF current and dip on a code step
.. ----------------------------------------------------------------------------

===========================
Gilrung VREF load transient
===========================

1. Description
==============

The ladder draws a code-dependent DC current from VREF, at most about 78 uA
(0.78 mV across the 10 ohm source in the dc bench at tt). On a code step
every changing leg takes charge from VREF. An up switch turning on charges
its sw node and its channel, and one turning off returns its channel
charge. The level shifter spreads each of those edges over about 3 ns and
gates each leg's lines so that its two switches never conduct together
(Gilrung design notes, section 1.8), so the pin moves by tens of mV only.

2. Code steps
=============

The settle bench steps the code from 48 to 255, where six legs turn on, and
from 127 to 128, where seven turn off and one turns on. It prints the
largest excursion of the VREF pin either way from its level before each
edge, which the own row vref_dip holds to 60 mV, and the charge that VREF
delivers in the microsecond after each edge beyond the ladder's new static
current. The figures below come from the merged extracted ladder with the
other blocks as schematics and the synthesised sequencer in transistors, in
the ``.ci/run`` of 2026-12-25 at revision 693e7fa.

=========  =========  =========  =========  =========  =========  ========
Corner     48 to 255             127 to 128            Charge (pC)
---------  --------------------  --------------------  -------------------
\          Up         Down       Up         Down       48-255     127-128
=========  =========  =========  =========  =========  =========  ========
tt         4.4 mV     18.4 mV    2.4 mV     24.4 mV    1.15       2.40
ss_cold    1.9 mV     14.1 mV    3.9 mV     18.9 mV    2.62       0.97
ff_hot     5.5 mV     20.6 mV    2.8 mV     24.3 mV    0.27       3.27
=========  =========  =========  =========  =========  =========  ========

The first cut, whose level shifter let the up PMOS gate fall before the up
NMOS gate rose, dipped 86.9 mV at tt and 111.2 mV at ff_hot on the 48 to 255
step in the ``.ci/run`` of 2026-12-25 at revision e23b3fb.

3. Both switches of a leg
=========================

The switching bench steps the code through 0, 255, 0, 127, 128, 127, 48 and
255 and reads the channel current of both switches of every leg. The
smaller of the two at each instant is the current that could flow from VREF
to VSS through the leg, about 40 mA if both conducted fully. In the same run the largest
such current was 1.6 nA at tt, 1 pA at ss_cold and 0.61 uA at ff_hot, and
the largest charge through a leg in the 50 ns after an edge was 0.83 fC at
ff_hot. The own row switch_overlap holds the current to 10 uA.

4. Use
======

The settling figures above include the excursion, so the 10 ohm source with
no decoupling meets the settling row. A lower source impedance or a
capacitor on the VREF pin makes it smaller. No bench with a decoupling
capacitor has been run.
