.. ----------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

====================
Gilrung design notes
====================

Each note below records a failure met while the first cut was designed, its
cause and the fix that was kept. Figures come from schematic simulations in
ngspice with the kit's corner models.

1. Ladder and switches
======================

1.1 Up-switch PMOS nearly off
-----------------------------
With its n-well on VDD, body effect left the PMOS of the VREF switch at 9.7 to
888 kohm per 10 um at 1.2 V. Its well is tied to VREF instead, which gives 1.4
to 1.8 kohm per 10 um and about 22 % of the switch conductance at ss, 125 C.

1.2 Down-switch PMOS cannot conduct near 0 V
--------------------------------------------
The PMOS of the VSS switch has no overdrive at 0 V, so the NMOS carries the
conductance. The PMOS is kept at 4 um to load q and qb as little as possible.

1.3 Switches sized cold only
----------------------------
The NMOS passing 1.2 V is 1.7 times weaker at ss, 2.7 V, 125 C than at
ss_cold. The switches are sized there, which gives 16.5 ohm at worst.

1.4 Both switches of a leg on together
--------------------------------------
Taking q and qb from opposite latch sides through one inverter each closed the
new switch before the old one opened, and a leg drew 50 mA peak from VREF.
Both outputs now come through two inverters, q from one latch node and qb from
the other, so the falling output moves first. The peak is 4 to 5.5 mA of gate
charge with one leg switching.

2. Reference and buffer
=======================

2.1 Reference current too high
------------------------------
With a 15.6 kohm resistor the beta multiplier ran at 8.9 uA per branch. The
current follows about 1/R^1.55 here, so the resistor became 3 um x 260 um
(22.5 kohm).

2.2 Start-up trickle too large
------------------------------
A single 0.3 um x 50 um PMOS with its gate on VSS drew 0.6 uA. The trickle is a
stack of four 0.4 um x 100 um PMOS with their gates on the NMOS gate node, and
draws 15 to 87 nA.

2.3 Input pair body effect
--------------------------
With the pair's well on VDD its threshold was 1.27 V at code 48, and the tail
lost its headroom at code 255 and 2.7 V. The pair's well is tied to its
sources.

2.4 Second-stage NMOS near triode when hot
------------------------------------------
At W/L 200 its vdsat was 0.187 V at ff_hot and code 48, and the loop gain fell
to 54 dB. At W/L 1600 it is 0.147 V and the loop gain about 69 dB.

2.5 Input pair near triode at ff_hot
------------------------------------
With a 16 um / 2 um mirror the pair had 0.02 V of vds above vdsat at code 48.
The mirror was doubled to 32 um / 2 um, which lowers its gate voltage and
leaves 0.08 V.

2.6 Gain-bandwidth too low
--------------------------
A 20 um / 2 um pair (45 uS) gave 2.2 MHz. The pair became 40 um / 1 um
(77 uS) with a 2.5 pF Miller capacitor, giving 4.2 MHz typical.

3. Test path
============

3.1 Off leakage near the limit
------------------------------
The first cut (NMOS 10 um / 0.45 um, PMOS 10 um, drains on out) leaked 0.85 nA
at ff, 3.6 V, 125 C, most of it NMOS subthreshold current at 1.195 V, and its
path resistance came within 4 % of the 4 kohm floor. The NMOS length became
0.6 um, the PMOS width 5 um, both drains moved to the inner node, and the
resistor was lengthened to 36 um. Leakage is 0.29 nA and the path 4.3 to
6.2 kohm over the corners.

4. Benches
==========

4.1 DC sweep stalled at major carries
-------------------------------------
Stepping all bits of a code at once flipped several latches in one
operating-point step, and the warm-started sweep stopped at codes such as 48.
The bits now change one at a time, an eighth of a code apart.

4.2 DC sweep stalled at -40 C
-----------------------------
Even with single-bit steps, the sweep with the buffer following the ladder
stopped on "timestep too small" at -40 C with Sparse 1.3, at codes below 50.
The same sweep with the buffer input held fixed ran through, so the solver and
not the circuit was suspected. The dc bench uses KLU, with which every tt run
at both temperature ends and all 30 mismatch samples completed.

4.3 Reads beyond a stopped sweep
--------------------------------
A sweep that stopped early still printed an offset, read from an index past
the end of the vectors. The dc bench now checks the sweep length before any
figure is printed.

4.4 Control-language comparisons
--------------------------------
In an ngspice ``let`` or ``if``, ``<`` and ``>`` are taken as redirections.
The benches use ``lt``, ``gt``, ``le`` and ``ge``. A ``$variable`` followed
by ``[`` is read as an index of the variable, so device parameters are read
through written-out names.
