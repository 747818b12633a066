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
conductance. The PMOS was kept at 4 um to load q and qb as little as
possible, and was later removed (1.7).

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
charge with one leg switching. This order was later found to leave a dip of
109 mV on VREF and was replaced (1.8).

1.5 Termination-leg correction
------------------------------
The correction was found by a sweep of termination_dl on the ladder
schematic with the ladder bench alone, at tt, ss_cold and ff_hot, each at
-40 and 125 C (``make termination``, run on 2026-12-24 and 25, before the
estimated wire loads were removed, which does not change a DC figure). The
table below gives the worst DNL magnitude at the ladder output in LSB, the
worst over the six cases, and the largest DNL magnitude at the MSB
transition (code 128). The sweep ran from -1 to +10 um, in 0.1 um steps from
-1 to +1 um and from +6 to +7.5 um, and in 0.5 um steps elsewhere. Only some
of its rows are repeated here.

========  ======  ======  ===========  ===========  ==========  ==========  ======  ========
dl (um)   tt -40  tt 125  ss_cold -40  ss_cold 125  ff_hot -40  ff_hot 125  Worst   Code 128
========  ======  ======  ===========  ===========  ==========  ==========  ======  ========
-1.0      0.0501  0.0475  0.0455       0.0432       0.0555      0.0527      0.0555  0.0186
-0.5      0.0484  0.0457  0.0437       0.0416       0.0537      0.0509      0.0537  0.0167
0.0       0.0466  0.0441  0.0419       0.0400       0.0520      0.0492      0.0520  0.0148
+0.1      0.0462  0.0438  0.0416       0.0397       0.0516      0.0488      0.0516  0.0144
+0.2      0.0459  0.0435  0.0412       0.0393       0.0512      0.0485      0.0512  0.0141
+0.3      0.0455  0.0432  0.0409       0.0390       0.0509      0.0481      0.0509  0.0145
+0.5      0.0448  0.0426  0.0402       0.0384       0.0502      0.0475      0.0502  0.0152
+1.0      0.0433  0.0416  0.0390       0.0374       0.0484      0.0466      0.0484  0.0171
+2.0      0.0414  0.0398  0.0372       0.0356       0.0465      0.0447      0.0465  0.0208
+4.0      0.0377  0.0361  0.0335       0.0319       0.0428      0.0410      0.0428  0.0282
+6.0      0.0341  0.0324  0.0299       0.0354       0.0391      0.0374      0.0391  0.0354
+6.7      0.0328  0.0312  0.0286       0.0379       0.0379      0.0361      0.0379  0.0379
+7.0      0.0323  0.0307  0.0281       0.0390       0.0373      0.0355      0.0390  0.0390
+8.0      0.0305  0.0302  0.0283       0.0425       0.0356      0.0338      0.0425  0.0425
+10.0     0.0367  0.0373  0.0353       0.0496       0.0320      0.0331      0.0496  0.0496
========  ======  ======  ===========  ===========  ==========  ==========  ======  ========

Lengthening the termination lowers the positive DNL at codes 240 and 248 and
the negative DNL at code 225 together, so the worst DNL over all codes falls
until +6.7 um. Beyond about +5 um the MSB transition takes over, and at
+6.7 um it carries 0.025 LSB at tt and 0.038 LSB at ss_cold, 125 C, against
0.015 LSB with no correction. Unit mismatch adds about 0.08 LSB (one sigma)
at that same transition, so a systematic error there adds to the worst
mismatch sample, while the gain elsewhere is 0.014 LSB. The correction is
therefore set where the MSB transition is least, at +0.2 um, in the netlist
and the layout script. The two units then add 0.4 um to a 360 um leg, 0.11 %,
far inside the 1 % that LVS compares, so a pytest case holds the two files
equal.

1.6 DNL under mismatch, drawn ladder
------------------------------------
The merged extraction of the drawn ladder
(``build/merged/gilrung_ladder.spice``) was run through the ladder bench at
tt, 3.3 V and 27 C with 300 fixed-seed mismatch samples, by
``make mismatch`` on 2026-12-25 at revision f0a31c3.
That target runs ``signoff sim signoff/gilrung_ladder.toml ladder --corner tt
--samples 300 -j 2 --out build/mismatch`` and then ``sweeps/mismatch.py``,
and took 7 minutes with two runs at a time. signoff also ran the ladder row's
-40 and 125 C cases without mismatch, and the summary did not read them. The
table below gives the signed DNL of the step from code 127 to 128 and the
largest DNL magnitude over all codes, with the standard deviation taken over
n - 1.

=====================  ========  =======  ========  ======
Figure (LSB)           Mean      Std dev  Worst     Sample
=====================  ========  =======  ========  ======
DNL at code 128        +0.0035   0.0728   -0.1849   227
Largest DNL magnitude  0.0808    0.0303   0.1849    227
=====================  ========  =======  ========  ======

The standard deviation at code 128 is close to the 0.08 LSB estimated in
1.5. The MSB transition carried the worst DNL in 127 samples, and codes 192,
240 and 224 in most of the others. No sample reached 0.25 LSB at any code.
The yield at each limit below is the fraction of parts whose DNL magnitude at
code 128 lies under it, taking that DNL as normal with the mean and standard
deviation above. The limits then lie 6.8 and 3.4 standard deviations above
the mean.

=========  ===============  ===========  ==============
Limit      Yield            Outside      Samples within
=========  ===============  ===========  ==============
0.5 LSB    above 99.9999 %  6.7e-6 ppm   300 of 300
0.25 LSB   99.940 %         599 ppm      300 of 300
=========  ===============  ===========  ==============

1.7 VREF current with VDD at 0
------------------------------
With VREF up and VDD and VDD_LV at 0 every gate line sits at 0 V, so each up
PMOS conducts and puts its sw node at VREF. The down PMOS and the
termination PMOS then had their p+ at VREF and their wells on the
unpowered VDD. Moving those wells to VREF removes the junction path, but
with their gates at 0 V their channels still conducted from VREF to VSS.
The ladder schematic alone drew 0.34 mA at ss_cold, 0.49 mA at tt and
0.66 mA at ff_hot in an operating point with the wells on VREF. Neither
device conducts in normal operation (1.2), so both were removed. The
ladder then drew 42 pA at tt and 75 nA at ff_hot in the same operating
point, and the up PMOS is the only PMOS left in the ladder.

1.8 Switching charge into VREF
------------------------------
With the order of 1.4, VREF dipped 109 mV at ff_hot on the 48 to 255 step,
while qb fell and the up PMOS coupled its gate charge into its VREF well,
and overshot when q rose 0.4 ns later. The fixes below were tried in turn
with eight level shifters and the ladder schematic stepped through 48,
255, 48, 127, 128 and 127. The figures are the largest dip of the VREF pin.

=======================================================  =========  =========
Level shifter                                            tt         ff_hot
=======================================================  =========  =========
Three gate lines, 0.4 ns edges                           210 mV     222 mV
Weak drivers on the turn-on edges of u and ub            not run    134 mV
Weak drivers on every edge of u and ub                   not run    547 mV
Weak drivers on u and ub, each line sensed by the other  20 mV      24 mV
=======================================================  =========  =========

In the first row u and ub come from y with matched complementary drivers
and d from x. Separate gate lines alone did not help, because the charge that VREF must
deliver is not only gate feedthrough. An up switch turning on charges its
sw node and its own channel from VREF, and one turning off returns its NMOS
channel charge (about 1.2 pC at ff, from its gate area and overdrive). With
0.4 ns edges one leg drew 1.7 mA, and the 210 mV dip at tt is about 21 mA
through the 10 ohm source. Slow edges on u
and ub spread that charge over about 3 ns, but a slow fall of u then let d
rise while the up switch still conducted, and 9.4 mA flowed through a leg
at ff_hot. Each line is now gated by a sense inverter on the other (a strong
NMOS against a weak, long PMOS, with its threshold well below half VDD), so
u rises only
once d has fallen and d rises only once u has fallen, and the edges can be
as slow as the VREF source needs. The scratch runs above were
``signoff sim`` runs of a bench outside the project on 2026-12-25. The
settle bench (own row vref_dip) and the switching bench (own row
switch_overlap) hold the result on the macro.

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

3.2 Ladder tap
--------------
With test_en and test_sel high the tap NMOS puts vdac on the pad through
the shared rppd. The tap bench holds code 255 through the stdcell stand-in,
reads the pad with test_sel low and then high, and judges pad against vdac
at 125 C. Runs of ``signoff sim signoff/gilrung.toml tap --corner C`` at
revision cbc33c0 on 2026-12-25 printed the figures below, and the tap met
its own row of 0.25 LSB at every corner. With test_sel low the pad read
against out the pad bench's figures to five digits (4.12).

=======  =================  ===============  ==================
Corner   Pad against vdac   Loading of vdac  Pad against out
=======  =================  ===============  ==================
tt       0.1335 LSB         -0.404 LSB       -0.1338 LSB
ss_cold  0.1591 LSB         -0.445 LSB       -0.1587 LSB
ff_hot   0.1188 LSB         -0.364 LSB       -0.1188 LSB
=======  =================  ===============  ==================

The tester's 10 Mohm loads the ladder's Thevenin resistance, which is the
unit R at every code, so the tap should scale every code by one factor and
leave DNL as it is. ``make tap-sweep`` at revision f2b45e9 on 2026-12-25
swept every code at tt and 27 C twice with the dc bench's scheme, first
with the tap off and vdac unloaded, then with the tap on and the tester
load on the pad. The table below compares the two DNL records.

=====================================  =========================
Figure                                 Value
=====================================  =========================
DNL of vdac, tap off                   0.044964 LSB (code 240)
DNL of the pad, tap on                 0.044937 LSB (code 240)
Largest difference of the two records  3.5e-5 LSB (code 254)
Gain, pad against vdac                 0.997945 (-0.21 %)
=====================================  =========================

The gain is the 10 Mohm against the ladder's 15.6 kohm and the path
together. The largest differences, about 0.16 uV, lie at the top codes,
as the tap NMOS's resistance, which rises with the voltage that it passes,
would give. Each sweep fell back to gmin stepping once, at its first
point, and the ``signoff sim`` run took about 90 s. Both benches ran as
first written, and no design attempt failed on the way.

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

4.5 Sweep records rounded by echo
---------------------------------
ngspice's ``echo $&vector`` prints six significant digits, which is 10 uV
near full scale, or 0.002 LSB. That rounding hid every termination step below
about 0.4 um in the first sweep. The ladder bench writes its record with
``wrdata`` from a plot of its own, which keeps ten digits. The dc bench still
writes with ``echo``, so its DNL and INL carry up to 0.002 LSB of rounding.

4.6 DC sweep slowed by the extracted ladder
-------------------------------------------
The extracted ladder holds every switch finger as a transistor of its own,
about 600 instead of 34 in the schematic. The dc bench's sweep of 2041
points, eight for each code, then took about 9 minutes at 125 C and longer
at -40 C for each run. The sweep now applies the Gray code of a step index,
so every step still flips exactly one level shifter, and 256 points suffice.
It took 25 s at tt and 125 C. At -40 C about half of the steps still fall
back to gmin stepping, and the run takes about 5 minutes. An iteration limit
of 200 and a 1e12 ohm shunt on every node were both tried at tt, -40 C, and
neither removed a fallback.

4.7 A latch that never flips is no caught fault
-----------------------------------------------
The first planted level-shifter fault drew the pull-downs so weak that the
latch never flipped. The lshift bench then prints no toggle time, and signoff
counts a run with no figure as an error, not as a caught fault. The planted
pull-downs are now two 1 um fingers, which still flip the latch, in 23 ns at
ss_cold, so the own row reads a figure and fails.

4.8 Parallel fingers merged after extraction
--------------------------------------------
Magic writes every finger of the switch devices as a transistor of its own,
601 in the drawn ladder against 34 in the schematic. ``make extract`` now
writes signoff's flat extraction to ``build/flat`` and merges it with
``gilrung.merge_fingers`` into ``build/merged/gilrung_ladder.spice``, which
both configurations name as the ladder's extracted netlist. Fingers that
share model, gate, bulk, length, finger width and the pair of channel nets
become one device with ``ng`` fingers and the summed width. The kit's MOS
subcircuits pass given ``as``, ``ad``, ``ps`` and ``pd`` to the model as
totals, so each finger's drain and source figures are added to the terminal
on the same net. For an up NMOS of 32 fingers this gives 60.8 um2 and
332.16 um on the switch node and 63.8 um2 and 352.76 um on VREF, the values
that the kit computes for ``ng`` = 32 when they are left unset. Capacitors
and resistors pass unchanged, so the wiring capacitance stays Magic's
4799 fF, and signoff's match finds 63 devices equal to the schematic's.

Both netlists were compared at tt, 3.3 V, with ``signoff sim`` on
2026-12-25, the flat one at revision 0281ad0 and the merged one at revision
98ad9b6, two runs at a time on the shared machine, with no mismatch
samples. The table below gives the run time of each case and the largest
difference of any code between the two records.

=============  ==========  ============  ======================  ======================
Case           Flat (s)    Merged (s)    vdac, largest (V)       out, largest (V)
=============  ==========  ============  ======================  ======================
ladder, -40 C  27.3        2.9           1e-10 (code 226)        none
ladder, 125 C  24.3        2.4           1e-11 (code 68)         none
dc, -40 C      295.9       90.2          1e-7 (code 7)           5e-6 (code 48)
dc, 125 C      23.5        7.6           8e-13 (code 0)          0
=============  ==========  ============  ======================  ======================

The ladder bench wrote ten significant digits and the dc bench, at that
revision, six (4.5), so a dc difference below one unit of the sixth digit
does not show. The dc bench now writes its records with wrdata as well. At
-40 C, where the dc sweep falls back to gmin stepping at about half of its
steps (4.6), out differed at codes 6, 7 and 48 only. The whole commands,
with their extraction and match, took 35 s against 11 s for the ladder
bench and 304 s against 99 s for the dc bench. The printed figures that
moved are listed below, and every other printed figure of both benches was
equal.

=======================  ===========  ===========
dc figure at -40 C       Flat         Merged
=======================  ===========  ===========
offset48_mv              -0.23846     -0.23323
inl_lsb                  0.082319     0.082536
inl_worst_signed         -0.082319    -0.082536
margin_driver_v          0.13539      0.1354
margin_source_v          2.9478       2.9477
=======================  ===========  ===========

At 125 C only latch_margin_v moved, from 0.32996 to 0.33 V. DNL was
0.045554 and 0.044065 LSB in both dc runs, and 0.045869 and 0.043468 LSB
in both ladder runs. A reltol of 1e-5 or 1e-6 on the first 33 steps of the
dc sweep at -40 C, run in ngspice outside signoff, went through on the flat netlist and
stopped with "timestep too small" on the merged one, so the benches' reltol
of 1e-4 is not to be tightened without such a run.

4.9 DC sweep with the synthesised logic, merged ladder
------------------------------------------------------
With the fingers merged (4.8) the dc bench was run with the synthesised
sequencer in place of the stdcell stand-in. At tt and -40 C one run took
485 s with 120 of its 256 steps falling back to gmin stepping, against 88 s
and 73 with the stand-in. Both gave the same ladder and output records
within 0.3 uV. A shunt on every node conditions the extracted resistor
bodies (1e15 ohm to ground) and the stdcells' internal nodes. The table
below gives the runs of ``signoff sim`` with six runs at a time on
2026-12-25, at tt and -40 C, against the run without a shunt.

=====================================  ======  =========  ==============
Options besides KLU                    Time    Fallbacks  Largest change
=====================================  ======  =========  ==============
none                                   485 s   120        reference
itl2 300                               801 s   101        not compared
rshunt 1e12                            221 s   45         0.3 uV
rshunt 1e11                            158 s   30         2.0 uV
rshunt 1e10                            171 s   34         20 uV
rshunt 1e12, itl2 20                   247 s   42         not compared
rshunt 1e12, itl2 100                  225 s   52         not compared
rshunt 1e12, itl1 300                  260 s   45         not compared
rshunt 1e12, abstol 1e-10              227 s   46         not compared
rshunt 1e12, gmin 1e-10                238 s   51         not compared
rshunt 1e12, pivtol 1e-10              225 s   45         not compared
rshunt 1e12, Sparse                    failed  none       none
rshunt 1e12, gminsteps 0               failed  none       none
=====================================  ======  =========  ==============

The last two stopped at the first point with "timestep too small".
The dc and model benches keep KLU with a 1e11 ohm shunt, which moved no
code by more than 2 uV (0.0004 LSB) and the offset at code 48 by 3 uV.
Applying each code twice, so that the warm start of a new code never
extrapolates the previous step, took 257 s with 48 fallbacks and was
dropped. The stand-in with a 1e12 ohm shunt took 60 s. The sequencer costs
the rest, in the evaluation of its devices at every iteration more than in
further fallbacks.

Twelve runs at the three corners (both temperatures and two samples each),
eight to ten at a time, took 2 to 11 minutes each, and in a ``.ci/run`` of
revision e607811 the first fifteen dc runs took 6 to 17 minutes each with
three other simulations sharing the machine. At that rate the dc bench's 96
runs alone take longer than CI's limit of 120 minutes on 8 cores, so the
run was stopped and the dc bench keeps the stdcell stand-in. The records of
both forms agreed within 0.3 uV at tt and -40 C, and the model bench
sweeps the synthesised netlist over every code at every corner (own rows
dnl_logic and inl_logic).

4.10 DC sweep falling back to gmin stepping
-------------------------------------------
In the clean-clone CI that this section starts from, about half of the dc
bench's steps fell back to gmin stepping at -40 C and in the mismatch samples
(Gilrung architecture, section 9.8). The bench as it stood before this
section (revision b9194f8), run with ``signoff sim signoff/gilrung.toml dc
-j 5`` on 2026-12-25, took 100.0 single-thread minutes for its 96 runs with
6,073 fallbacks, the longest run 185 s (ss_cold, sample 10). All runs of
this section shared a machine whose CPU time was about half stolen by its
host (vmstat), so their seconds compare only within one table.

Where it failed. The runs below are ngspice runs of copies of signoff's run
folders, with the sweep cut to its first 64 steps where the table says so,
traced through libngspice so that each fallback is tied to its step.

* ss_cold, -40 C, 64 steps: 29 fallbacks, mixed bits. With the buffer's input
  held at 0.6 V, or driven by an ideal source that follows the Gray code's
  value, 1 (the first point). The latches alone and the buffer alone
  converge; the buffer's loop fails when the Newton iterates of a latch flip
  move vdac (the nulling resistor then warns of voltages beyond its vmax).
  From such an iterate the loop sits in a rail state (first near 0.76 V, out
  near 10 mV), and plain Newton does not bring it back within 100
  iterations; itl2 1000 still left 17.
* The buffer alone with an ideal input fails every step up from its low
  rail (0.05 V or less) to 0.9 V, and converges on steps of a factor of two.
* ss_cold, sample 20, and ff_hot at -40 C, with the flip taken apart from
  the buffer (below): every fallback left is at the flip itself. The level
  shifter alone at ff, 3.6 V, 1.32 V, -40 C, switched 0 to 1 to 0 through two
  stdcell buffers, fell back at 33 of 64 points, every rising flip and no
  falling one. With its input inverter replaced by an ideal complement it
  fell back once. A 1 Gohm resistor on each NAND stack node, Sparse in place
  of KLU, gmin 1e-10, rshunt 1e9, abstol 1e-9, pivrel 0.1 and itl2 of 100,
  200 and 400 changed nothing. The same shifter converged at 3.3 V and at
  VDD_LV 1.2 V and failed at 2.7 V and at 1.08 V, and a sweep of its input in
  10 mV steps fell back once, at the fold of the latch.

Cause. Both are the solver's. Every code has one operating point: the
buffer with an ideal input and each latch alone reach it by plain Newton,
and gmin stepping reaches the same point within 0.1 uV. The kit's MOS
models run as OSDI devices with no voltage limiting, and ngspice damps node
voltages only in operating points, not between the points of a DC sweep, so
an undamped Newton step across a latch's fold, with exponential currents at
-40 C, lands where it cannot return from.

Mend, in the bench. Each code takes nine sweep points. The latch flips at
the first with VREF at 0 V, so that vdac cannot move whatever the latch's
iterates do; VREF then doubles from 0.05 V to 1.2 V; the point at 1.2 V is
solved twice and the second is read; the last point returns VREF to 0 V.
Below 0 C every point is solved first at 27 C and then at the run's
temperature, so the latch flips at 27 C. A single solve after a step of VREF
or temperature stops inside Newton's voltage tolerance (reltol 1e-4 of
1.2 V): the repeated point removed an error of up to 23 uV on the switch
nodes and vdac, and the margins of the buffer's devices at -40 C, which the
first stage's high-impedance output sets, are read from operating points
solved afresh at codes 48 and 255. The attempts, in order:

=========================================================  ==========  ===========  ======================
Attempt (ss_cold, -40 C unless named)                      Time        Fallbacks    Largest change
=========================================================  ==========  ===========  ======================
Bench as it stood, 64 steps                                26.8 s      29           reference
VREF 0 V at the flip, then 1.2 V in one step, 64 steps     35.7 s      37           not compared
VREF 0, 0.02, 1.2 V; 0, 0.2, 1.2 V; 64 steps               38.8, 25.6  39, 16       not compared
VREF 0, 0.3, 1.2 V, 64 steps at ss_cold; 256 at tt         10.3, 126   1, 142       not compared
VREF 0, 0.1, 0.4, 1.2 V, 256 steps                         36.3 s      2            not compared
VREF doubling from 0.05 to 1.2 V, read once, 256 steps     32.9 s      1            23 uV (vdac, code 144)
Same, 1.2 V solved twice, 256 steps                        35.8 s      1            0.0008 uV
Same at tt, -40 C, against 16.5 s for the bench as it was  30.7 s      1            not compared
Whole bench, 96 runs, 8 at a time                          71.1 min    2,342        0.2 uV (DNL, sample)
Level shifter's bit in two steps, 0.3 to 0.7 of VDD_LV     not timed   33 of 64     shifter alone
VDD lowered to 3.3, 3.0, 2.0, 1.0 V at the flip            not timed   1, 33, 1, 1  shifter alone
Flip at 27 C, then -40 C, shifter alone                    not timed   1 of 64      shifter alone
Flip at 27 C, VREF at 1.2 V throughout, 256 steps          26 to 99 s  8 to 84      not compared
Flip at 27 C, VREF 0, 0.1, 0.4, 1.2, 1.2 V, 256 steps      59 to 93 s  15 to 64     not compared
Flip at 27 C with the nine points, ss, ff, tt, 2 samples   63 to 70 s  1 each       2.5 uV (out, code 3)
Flip at 0 C with the nine points, ss, tt, 4 samples        44 to 58 s  1 to 7       not compared
Whole bench, flip at 27 C below 0 C, 6 at a time           74.4 min    129          50 uV (margin_input_v)
Same, margins below 0 C from fresh operating points        see below   see below    see below
=========================================================  ==========  ===========  ======================

The times of the single runs were taken with six to eight runs at a time.
The two whole-bench rows ran with ``signoff sim signoff/gilrung.toml dc`` on
2026-12-25, against the bench as it stood run the same way. In the second,
margin_input_v at ff_hot, -40 C, moved from 0.234343 to 0.234293 V, and an
operating point solved afresh at code 48 gave 0.234343 V; the fresh
operating points of the last row give 0.234343 V again, and the ff_hot,
-40 C run then took 55 s with three fallbacks, one for each cold start.
Across the 96 runs of the second whole-bench row, against the bench as it
stood, DNL moved by at most 4.4e-5 LSB (ff_hot, sample 12), INL by 1.8e-5 LSB,
the offset at code 48 by 0.42 uV, and every other printed figure by less
than 1 uV but the margins above. Two single codes of the output records
moved by more than 5 uV, code 143 of ff_hot sample 11 by 17.1 uV and code 38
of tt sample 7 by 13.3 uV; an operating point solved afresh at each of them
gave the new value to 0.01 uV, so the earlier warm start had stopped short
there. Neither code sets a printed figure of its run.

The ff_hot sample 23, at 125 C, still falls back at 33 points, and the
synthesised-logic sweep of the model bench does not gain: with the same
nine points and the flip at 27 C its ss_cold run took 494 s with 35
fallbacks against 250 s with 64 and printed the same figures, so the model
bench keeps its one point for each code. The sweep that the model bench
keeps is named in section 6.5.

4.11 Solver of each transient and AC deck
-----------------------------------------
Sparse 1.3 spends most of an ss_cold transient factoring its matrix (Tool
notes, section 2, item 17, gives 290 s of 419 s for settle). Each
deck was run with and without ``.option klu`` at every corner with
``signoff sim signoff/gilrung.toml BENCH --corner C --samples 0`` on
2026-12-25, both forms side by side and up to eight runs at a time. Times
are those runs' wall seconds.

============  =========================  ======================  ========================================
Deck          Sparse, tt / ss_cold / ff  KLU, tt / ss_cold / ff  Printed figures with KLU
============  =========================  ======================  ========================================
settle        93 / 392 / 90              79 / 83 / 74            all equal
switching     78 / 341 / 75              71 / 71 / 63            all equal
function      81 / 348 / 76              65 / 77 / 67            all equal
current       23 / 82 / 26               20 / 24 / 22            all equal
psrr (AC)     14 / 37 / 15               16 / 13 / 13            all equal
lshift        13 / 12 / 12               11 / 10 / 11            low-line residues of 1e-11 V moved by fV
supply_order  33 / 71 / 32               29 / 34 / 29            VREF current residue 4.9e-6 to 2.6e-7 uA
startup       2.6 / 2.3 / 2.3            2.6 / 2.9 / 2.4         ready_us 1.1303 to 1.1186 us (ss_cold)
loop (AC)     1.4 / 1.7 / 1.3            1.9 / 2.1 / 2.6         pm_test_high_deg 78.958 to 78.959 (tt)
============  =========================  ======================  ========================================

The first six decks take KLU. supply_order, startup and loop keep Sparse:
their figures moved beyond their printed precision, and their runs are
short either way. No deck runs ``.noise``.

4.12 Pad bench timestep
-----------------------
The pad bench's d_cosim devices make ngspice lower trtol from 7 to 1 for
the whole circuit, so every node's truncation-error bound is seven times
tighter than in the other transients, and the run accepted 111,561
timepoints at tt, 125 C (Tool notes, section 2, item 14). The deck
now sets ``xtrtol`` to 7 before its ``tran``, which keeps SPICE's default.
With ``signoff sim signoff/gilrung.toml pad --samples 0`` on 2026-12-25
(two runs at a time beside other simulations) the runs accepted 61,740
timepoints at tt, 58,910 at ss_cold and 63,582 at ff_hot, and took 598 s,
595 s and 388 s. The figures were 0.13376, 0.15872 and 0.11883 LSB,
the same to five digits as with trtol 1 (0.15872 and 0.11883 LSB in runs of
the deck before this change at ss_cold and ff_hot, 788 s for the pair two at
a time, and 0.13376 LSB at tt in Tool notes, section 2, item 14). The test clock's 255 edges, the check of
code 255 and the window from 29 to 31 us are unchanged. What sets the step is the code change at each
rising edge. A bare ngspice run of the tt deck with ``rusage all`` and its
accepted times written out (2026-12-25) accepted 61,740 and rejected 23,315
timepoints in 304,292 iterations, 372 s of its 444 s spent loading the
devices. Of about 240 timepoints in each 100 ns period, 170 lie from 2 to
10 ns after the rising edge, where the sequencer's outputs step, a level
shifter flips and the ladder's switches and the buffer move, 20 lie within
1 ns of each clock edge, and the rest of the period takes about 15. The
largest step of 10 ns therefore sets little, and the code steps themselves
set the rest.

The crossing at ff, 2.7 V, VDD_LV 1.32 V and 125 C stopped with "timestep
too small" at 3.30216 us with trtol 1, 2.2 ns after the 24th rising edge as
the outputs stepped from code 23 to 24. With trtol 7 it ran through with
``signoff sim sweeps/gilrung_sweeps.toml pad --corner ff_hot_low`` on
2026-12-25 in 447 s and read 0.13952 LSB. The stop lies in the step
control under the seven times tighter bound: with the bound that every other
transient of the project uses, the same circuit passes that code step and
the run gives its figure. Whether ngspice's control should have found a
step there with trtol 1 was not traced further.


5. Ladder layout
================

5.1 Via1 cuts with no Metal2
----------------------------
Via1 arrays were first drawn on every terminal pad, including dummy pads and
the second pad of each series link, which carry no Metal2. That gave 840
M2.c1 errors. Via1 is now drawn only under a spur.

5.2 VREF bus too tall for Metal4 and Metal5
-------------------------------------------
A single VREF bus over both up-switch devices would be about 49 um tall, more
than the 30 um that Metal4 and Metal5 may run without slits (Slt.c). VREF is
now two buses, one over each up device.

5.3 Switch bands measured at the wrong gate length
--------------------------------------------------
The height of each switch band was first measured from PCells drawn with a
1 um gate, which made every band too tall. The measurement now draws the
device at its real gate length.

5.4 Metal1 beside the termination switch
----------------------------------------
In the termination column, the Metal1 widened for the VSS via stack came
0.16 um from the down NMOS strips, where M1.b asks 0.18 um. It is widened away
from the device instead.

5.5 No room for Via1 over the MOS strips
----------------------------------------
Via1 cuts found no room in the 0.25 um Metal1 drawn over the 0.16 um source
and drain strips with the default 0.06 um enclosure. The narrow sides use
0.03 um, with the end enclosure along the strip.

6. Model and logic
==================

6.1 Saturated slew limit in DC sweeps
-------------------------------------
The model's slew limit is a tanh of the pole's error. In a DC sweep, Newton
overshot that saturated function after every large code step and fell back
to gmin and source stepping, and the 256-code model sweep at ff_hot took
140 s. Static analyses now take the pole alone, whose slope at zero error is
the same, and the sweep takes 1.4 s. Both times are from
``signoff sim signoff/gilrung.toml model --corner ff_hot`` on 2026-12-25. The first operating point of a transient
is not a static analysis in ngspice, so it still needs gmin stepping once.

6.2 Reset at time zero in Icarus
--------------------------------
A testbench that holds rst_n low from time zero never clears the flip-flops,
because the change from x to 0 at time zero comes before the always block
waits for its edge. The outputs stayed x through the whole sequence. The
testbenches drive rst_n high first and pull it low after time zero.

6.3 Kit stdcell models refused by Icarus
----------------------------------------
Icarus stops on the kit's stdcell Verilog with "sorry: ifnone with an
edge-sensitive path". The gate-level reset test compiles those models with
``-gno-specify``, so it checks the function of every cell and none of the
specify timing.

6.4 Pad bench timestep at ff_hot
--------------------------------
With the sequencer in d_cosim stepping the code 255 times, the pad bench
stopped with "timestep too small" at 25.7 us in a level shifter at ff_hot,
with a largest step of 20 ns, in ``signoff sim`` runs of the pad bench at
125 C on 2026-12-25. With 10 ns it ran through at ff_hot in that way, and at
every corner in the ``.ci/run`` of revision e23b3fb, in about 26 minutes a
run, so the bench has a time-out of 60 minutes.

6.5 DC sweep slowed by the logic in transistors
-----------------------------------------------
With the synthesised sequencer in the macro, a dc run takes about three times
as long (775 s against 244 s at tt, 805 s against 293 s at ss_cold, from
``signoff sim signoff/gilrung.toml dc --samples 0`` on 2026-12-25), with
the same figures. Newton now needs about 120 iterations for a code where it
needed 20, with gmin stepping at more codes, even with the sequencer's
outputs disconnected, while the sequencer alone converges in about 25. A
larger device gmin (1e-10 and 1e-9 S), a looser vntol (1e-5 and 1e-4 V),
test_clk held high and Sparse in place of KLU were each tried on a 64-code
copy of the dc deck at tt and 125 C, run in ngspice outside signoff, and took 55 to 78 s against 6.5 s without the logic. An
iteration limit of 200, a 1e12 ohm node shunt and an abstol of 1e-10 did not
help either. d_cosim cannot
stand in for a DC sweep, because its outputs stay at their initial value
through every point. The cause is not found, and the cost stays.

7. Sign-off cost
================

The table below sets the clean-clone ``.ci/run`` of revision 9d28736, as
Gilrung architecture, section 9.8, gives it (44.1 minutes on 8 cores, 242
single-thread minutes), beside the clean-clone ``.ci/run`` of revision
bd7beeb with an empty HOME on 2026-12-25 (19.3 minutes on 8 cores, SIGNOFF
PASS for both configurations), whose figures are ``make cost`` as that run
printed it. Minutes are single-thread minutes. The host of the machine took
a large share of its CPU time in the second run too, so neither column is
an idle machine's. A further clean-clone ``.ci/run``, of revision 36670d1
(which changed only ``make cost`` and how ``make check`` calls it), kept the
same 866,842 rows with the same 389 fallbacks in 145.2 single-thread minutes
and 25.1 minutes of wall time (dc 73.3, pad 28.4, model 14.0), so these
minutes vary by 40 % from run to run with the host's load.

======================================  ==========  ==============  ==========  ==============
Bench                                   Runs        Minutes before  Runs after  Minutes after
======================================  ==========  ==============  ==========  ==============
dc                                      96          134             96          52.7
pad                                     3           46              3           20.3
model                                   3           12              3           10.1
faults (both configurations)            4           11              14          6.2
settle, switching, function             9           30              9           9.9
the rest                                22          9               28          6.1
all                                                 242             153         105.2
======================================  ==========  ==============  ==========  ==============

The longest runs were 3.3 minutes (dc, ss_cold sample) and 15.7 minutes
(pad) before, and 66 s (dc, ss_cold sample 7) and 7.0 minutes (pad, ff_hot)
after. The dc bench misses its budget of 40 minutes and 60 s a run
(section 4.10). The rest before counts 22 runs, and after 28, which
takes in the sequencer, the ladder configuration's runs and every short
bench; the fault runs after count each run of a planted fault's copy. No
row, corner, temperature, sample, code or clock edge was given up.

The dc bench's printed figures before and after are set side by side
below: before from ``signoff sim signoff/gilrung.toml dc -j 5`` at revision
b9194f8, whose dc deck was the one of revision 9d28736, and after from the
``.ci/run`` above. Every other printed figure of the six nominal runs
moved by less than 0.5 uV; the largest change of any figure was the offset
at code 48 at ff_hot, -40 C, by 0.42 uV.

==============  ==============  =========  =========
Run             Figure          Before     After
==============  ==============  =========  =========
tt, -40 C       dnl_lsb         0.045882   0.045882
tt, -40 C       inl_lsb         0.082744   0.082744
tt, -40 C       offset48_mv     -0.238761  -0.23876
tt, -40 C       margin_input_v  0.224299   0.224299
tt, 125 C       dnl_lsb         0.043473   0.043473
tt, 125 C       inl_lsb         0.076700   0.076700
tt, 125 C       offset48_mv     -0.443122  -0.443122
tt, 125 C       margin_input_v  0.122379   0.122379
ss_cold, -40 C  dnl_lsb         0.041232   0.041232
ss_cold, -40 C  inl_lsb         0.081818   0.081818
ss_cold, -40 C  offset48_mv     -0.100113  -0.100111
ss_cold, -40 C  margin_input_v  0.21504    0.21504
ss_cold, 125 C  dnl_lsb         0.039348   0.039348
ss_cold, 125 C  inl_lsb         0.082030   0.082030
ss_cold, 125 C  offset48_mv     -0.160543  -0.160543
ss_cold, 125 C  margin_input_v  0.109749   0.109749
ff_hot, -40 C   dnl_lsb         0.051250   0.051250
ff_hot, -40 C   inl_lsb         0.090097   0.090115
ff_hot, -40 C   offset48_mv     -0.396795  -0.396375
ff_hot, -40 C   margin_input_v  0.234343   0.234343
ff_hot, 125 C   dnl_lsb         0.048472   0.048472
ff_hot, 125 C   inl_lsb         0.078810   0.078810
ff_hot, 125 C   offset48_mv     -0.75835   -0.75835
ff_hot, 125 C   margin_input_v  0.13598    0.13598
==============  ==============  =========  =========

Over the mismatch samples DNL and the offset at code 48 moved as below.

=======  =======  =====================  =====================
Corner   Samples  Largest DNL change     Largest offset change
=======  =======  =====================  =====================
tt       30       3.0e-06 LSB (0.01 uV)  0.02 uV
ss_cold  30       0.0e+00 LSB (0.00 uV)  0.06 uV
ff_hot   30       4.4e-05 LSB (0.21 uV)  0.01 uV
=======  =======  =====================  =====================

8. Supplies and power-down
==========================

8.1 Detector released below 0.5 V
---------------------------------
With a sense NMOS of 1 um by 1 um, which carries the detector's load current
in weak inversion, lv_low fell at 0.45 V of VDD_LV at ff_hot, below the
release window of 0.5 to 0.9 V. The sense NMOS is now 17 um long, and the
release lies at 0.61 V at ff_hot and 0.81 V at ss_cold. Because the sense
NMOS works near its threshold voltage, temperature moves the release more
than process does, and the crossings at ff, 2.7 V, 125 C and at sf, 3.6 V,
-40 C read 0.54 and 0.86 V. Those first figures came from a VDD_LV rise of
2 ms, which read the release 31 to 48 mV high, because det holds about
1.5 pF and the load supplies only tens of nA. The power bench therefore
raises VDD_LV over 2 s, which agrees with a 20 s rise within 0.5 mV.

8.2 Tap PMOS fed VREF into an unpowered VDD
-------------------------------------------
The tap channel was first a transmission gate with its PMOS well on VREF,
like the ladder's up switches. With VREF up and VDD at 0 V every gate line
is at 0 V, vdac sits near VREF, and that PMOS passed it to mid, where the
output channel's PMOS has its p+ in a well on VDD. The VREF current with VDD
off read 15.5 uA at tt (supply_order bench, signoff sim of 2026-12-25). A
well on VREF for the output channel's PMOS as well would only move the
junction to the buffer's output PMOS. The tap channel is therefore one NMOS,
sized as the output channel's, and the same run without the PMOS read
4.6e-5 uA.

8.3 Both switches of a leg on while VDD rises
---------------------------------------------
With lv_low resetting every latch to its off side, the 1 ms VDD ramp with
VREF up drew 287 uA from VREF at tt, at VDD = 0.6 V. The reset worked from
VDD = 0.48 V, and ub and d then followed VDD. An up PMOS has its source and
well on VREF and its gate only at VDD, so it conducts until VDD passes
about 0.85 V, while the down NMOS with its gate at VDD turns on from about
0.5 V. Moving the ladder's termination switch gate from VDD to sleep_b
alone changed nothing (286.9 uA). Resetting the code latches to their up
side instead met the VDD ramps (0.069 uA), but with pd high the latches
then flipped to code 0 when lv_low released at a VDD_LV of about 0.8 V,
where the pull-downs barely win, and the ramp of VDD_LV drew 2966 uA. The
code shifters now hold their down switches off while sleep is high (a third
input on the down line's NAND, driven by sleep_b), the termination switch
follows sleep_b, and the latches still reset to their off side. The three
sequences then drew at most 0.81 uA at tt. With the termination gate back
on VDD and the hold kept, the 1 us ramp read 24 uA at ss_cold.

8.4 Output lifted by leakage at low VDD
---------------------------------------
At ff_hot the 1 ms ramp lifted out to 18.0 mV at VDD = 0.21 V, where every
device is in weak inversion and out divides between the source PMOS's
leakage and that of the driver and the clamp. The output clamp was widened
from 4 um to 40 um, which read 10.6 mV, and the vbp clamp from 1 um to
4 um, so that vbp follows VDD more closely, which read 8.8 mV. The wider
clamp leaks about 2 nA into out at 125 C in normal mode, against the
100 uA of the second stage.

8.5 VREF current on the 1 us ramp at ss_cold
--------------------------------------------
On the 1 us VDD ramp at ss_cold the largest VREF current is a pulse of a
few ns near VDD = 0.8 V, where the sleep logic resolves and sleep_b and the
down lines fall by a few tens of mV. Their gates couple that step into the
ladder nodes, which sit at VREF. The pulse read 1.06 uA. A pull-down on
sleep_b driven by det, which leads lv_low on the ramp, was tried at 2, 4, 6
and 10 um and read 1.52, 1.006, 1.023 and 1.225 uA. The 4 um device is
kept. The ramp's largest return into VREF is about 41 uA, while ub rises
with VDD, and it is printed apart from the drawn current that the row
reads. The 1 ms ramp draws at most 0.004 uA at ss_cold. After the trickle cut
moved to the sense end (section 8.7) the pulse read 1.0037 uA, and the row
stays listed as missed.

8.6 Pad bench slower with eleven level shifters
-----------------------------------------------
The pad bench's runs took about 20 minutes each in ``make crossings``, where
the same crossings took 7.5 minutes before the power-down and tap work. The
revision before that work (56d8c04) and the present one were run side by
side at tt and 125 C with ``signoff sim signoff/gilrung.toml pad --corner tt``
on 2026-12-25, with three crossing runs sharing the machine. They took 895 s
and 1202 s for 61,740 and 61,776 accepted timepoints. The circuit grew from
317 to 434 MOS devices, mostly the three new level shifters, which accounts
for the 34 % per timepoint. The rest of the difference from the earlier
figures is the machine, which ran the old revision's pad bench in 895 s
where the ``.ci/run`` of revision bd7beeb took at most 418 s.

8.7 Trickle stack left floating in sleep
----------------------------------------
The pad bench stopped with a timestep too small at 35 ns at ff_hot and
125 C, and at two crossings at 125 C, while the macro woke from the sleep
state in which its first operating point leaves it. The trickle cut then
sat at the VDD end of the start-up stack, so in sleep the four stack nodes
floated, and one of them read -2.3 V at ff_hot before it was pulled up on
wake. The cut now sits at the sense end. The stack rests at VDD through its
own channels, whose gates the gate clamp holds at VSS, and the pad bench
passes its first 1.5 us at every corner and at both crossings. The
precharged stack also kicks the loop at once, so wake fell from 1.93 to
0.22 us at tt and from 1.07 to 0.24 us at ss_cold (``signoff sim`` of the
powerdown bench on 2026-12-25).

8.8 More gmin fallbacks in the operating-point benches
------------------------------------------------------
In the ``.ci/run`` of revision f39be92 the dc and model benches fell back to
gmin stepping 456 and 332 times, against 195 and 154 before the power-down
work, and took about five times as long. A dc run at tt with
``signoff sim signoff/gilrung.toml dc --corner tt --samples 0`` on
2026-12-26 fell back 12 times at -40 C and 4 times at 125 C, and its first
solve reported a singular matrix at an internal node of a ladder resistor.
In sleep both switches of every leg and the termination switch are off, so
the ladder's nodes then have no DC path, and a solve whose iterates pass
through that state is ill-conditioned. This is what was seen; no change was
tried, and the cost stays listed as ci_time and dc_cost.

9. Drawn blocks
===============

9.1 Devices shorted through merged gate bars
--------------------------------------------
The first extraction of the drawn reference shorted vbp to sleep, sleep_b
and vdd. The script took a device's right edge from the first piece of the
PCell's Activ, but the kit draws Activ in several pieces, so devices were
placed 1.7 um too close and their gate bars merged into one poly net. Each
script now takes the bounding box of the whole Activ.

9.2 Well enclosure of ties under thick oxide
--------------------------------------------
DRC flagged NW.e1 in the reference and the level shifter: an ntap1 inside
ThickGateOx needs 0.62 um of NWell around it, and the wells gave 0.5 and
0.24 um. The wells now reach 0.7 to 1.0 um beyond every tie.

9.3 Implant gaps between single-finger PMOS
-------------------------------------------
The buffer's input pair is drawn as single-finger PCells 0.5 um apart, so
that each finger and each end dummy sits wholly on its own nets. Their own
pSD shapes left 0.14 um gaps, under the 0.31 um pSD space. One pSD rectangle
now covers the whole row. A Metal1 notch of 0.06 um beside the mirror's gate
bar (M1.b) was filled at the same time.

9.4 Planted faults on a schematic that no bench simulates
---------------------------------------------------------
Once a block is drawn, every whole-DAC bench simulates its merged
extraction, so a planted fault that patches only the block's schematic no
longer reaches any run and can never be caught. Each fault on a drawn block
now patches the layout script and the schematic together and rebuilds the
extraction (``make extract``), so LVS still holds and the benches simulate
the faulty circuit. With the drawn reference, startup_leg_open read 27.3 us
against 20 us on the 1 ms ramp at tt, miller_cap_slip read 2.04 us against
1.5 us on the settle row at ss_cold, and lshift_pulldown_weak read 31.8 ns
against 20 ns at ss_cold (``signoff sim`` of one row on patched copies,
2026-12-26).

9.5 A probe by a merged device name
-----------------------------------
The start-up benches read the kick device's current under its name in the
merged extraction, which is made from its drain, gate, source and bulk nets.
Under the fault startup_leg_open the drain moves to a net of its own, the
name changes, and the run stopped on an unknown vector, so the row had no
figure and the fault would not count as caught. The benches now print the
kick's gate voltage (``startup_sense_mv``) on the labelled net sense. Only
the dc bench still reads buffer devices by merged name, for its headroom
margins; no planted fault changes a buffer device's nets.

9.6 Wiring between blocks
-------------------------
The wire estimates of lv_low (50 fF), sleep (30 fF), sleep_b (20 fF) and vbp
(100 fF) modelled wiring that runs between blocks, which no block's
extraction holds. They were moved from the block schematics to the top-level
netlist, where they stay until the macro is drawn. With every block
extracted and these loads in place, the supply-order bench at tt read
0.872 uA of VREF current on the 1 us ramp, against 0.651 uA in the
``.ci/run`` of revision f39be92 with schematic blocks (``signoff sim`` of
the supply_order bench at tt, 2026-12-26). The row already misses its 1 uA
at ss_cold and stays listed. The cause of the rise within the extracted
blocks was not traced.

9.7 Supply order and start-up at the crossings
----------------------------------------------
With every block extracted, ``make crossings`` of revision 4ba2111 read the
VREF current on the 1 us VDD ramp at 1.7 to 2.4 uA at the cold crossings,
against 1.1 to 1.4 uA with schematic blocks, and out on the 1 ms ramp at
ss, 125 C with fast passives at 12.16 mV against 11.54 mV. The startup bench
at sf, 3.6 V, 1.08 V and -40 C stopped on the 1 us ramp with a timestep too
small at 1.39 us at the reference's gate node, while its 1 ms ramp read
2.25 us. None of the three was mended, and each is listed.

9.8 Fault builds that removed each other's files
------------------------------------------------
In the ``.ci/run`` of revision 31ffc29 the builds of startup_leg_open,
trickle_cut_inverted and miller_cap_slip failed, and signoff counted none
of them as caught. signoff builds the patched copies at the same time, and
the kit's PCell library writes each preprocessed PCell module to the
temporary folder under a fixed name and removes it after loading, so one
KLayout run removed a file that another was about to read. Each KLayout run
of ``make layout`` now gets a temporary folder of its own. Three patched
copies then built at the same time without error.
