# Gilrung

Gilrung is an 8-bit R-2R voltage DAC hard macro for IHP SG13G2. It sets the
setpoint of a buck regulator in a power-management chip, driving a buffered DC
level from 225 mV (code 48) to 1.195 V (code 255) into the regulator's 10 pF
reference pin. The analog blocks run on sg13_hv devices from VDD (2.7 to
3.6 V). The code arrives from sg13g2_stdcell logic on VDD_LV (1.08 to 1.32 V),
and VREF is 1.2 V from the board through 10 ohm, so one LSB is 4.69 mV. A test
mode connects the output to an analog pad through a transmission gate.

## 1 Block diagram

```
 VDD_LV domain                         VDD domain
              +-------------+  q[7:0]  +----------------+ u, ub, d +----------------+  vdac  +----------------+  out
 code[7:0] -->| gilrung_seq |--------->| gilrung_lshift |-------->| gilrung_ladder |------->| gilrung_buffer |---+---> 10 pF
 test_clk --->| code mux,   |          |   x 8          |         | R-2R, rppd,    |        | PMOS pair,     |   |
 rst_n ------>| sequencer   |          +----------------+         | TG switches    |        | Miller, x1     |   |
 test_en -+-->|             |          +----------------+         +----------------+        +----------------+   |
 done <---|---|             |     +--->| gilrung_lshift |-----+          ^ VREF 1.2 V, 10 ohm     ^ vbp          |
          |   +-------------+     |    +----------------+     |                          +----------------+      |
          +-----------------------+                           |                          |  gilrung_bias  |      |
                                                              |                          +----------------+      |
                                                              |   +-----------------+                            |
                                                              +-->| gilrung_testmux |<---------------------------+
                                                                  |  TG + rppd      |---> pad (tester 10 Mohm, 20 pF)
                                                                  +-----------------+
```

Each block is one hand-written SPICE subcircuit in `netlist/`, with the reason
for each size beside its device. `netlist/gilrung.spice` is the top level. The
ladder with its switches is drawn by `layout/ladder.py`, a KLayout script that
places the kit's own rppd, nmosHV, pmosHV, ntap1 and ptap1 PCells. The
Verilog-A model of the whole DAC is `model/gilrung.va`, described in
`doc/model.rst`. The code mux and test-mode sequencer `gilrung_seq` is
synthesisable SystemVerilog in `rtl/gilrung_seq.sv` (`doc/sequencer.rst`).
The datasheet is `doc/datasheet.rst`.

| Block | File | Function |
|---|---|---|
| gilrung_ladder | `netlist/gilrung_ladder.spice`, `layout/ladder.py` | 8-bit R-2R of 3 um x 180 um rppd units, each leg switched to VREF by an sg13_hv transmission gate and to VSS by an sg13_hv NMOS; drawn, 174 um x 329 um |
| gilrung_lshift | `netlist/gilrung_lshift.spice` | Cross-coupled level shifter from VDD_LV to VDD with three gate lines per leg, each gated by a sense of the other, so the two switches of a leg never conduct together |
| gilrung_bias | `netlist/gilrung_bias.spice` | Beta-multiplier reference, 5 uA per unit, with a start-up leg |
| gilrung_buffer | `netlist/gilrung_buffer.spice` | Two-stage Miller buffer, PMOS input, unity gain |
| gilrung_testmux | `netlist/gilrung_testmux.spice` | Transmission gate and rppd from out to the pad, 4 to 7 kohm |
| gilrung_seq | `rtl/gilrung_seq.sv`, `flow/` | Code mux and test-mode sequencer on sg13g2_stdcell, through the kit's OpenROAD flow |

The ladder's units form one row with two dummies at each end. The two units of
every leg sit mirror-symmetric about the centre, with bits 7 and 6 nearest it,
so a linear gradient cancels in every leg. Leg links run from Metal2 to Metal5
spurs onto 6 um TopMetal1 tracks over the unit bodies. The picture below was
drawn by `make layout-png`.

![Drawn ladder](doc/ladder_layout.png)

## 2 Results

The table below gives the worst figure of each row over the corners tt
(3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, slow passives) and ff_hot (ff,
3.6 V, 125 C, fast passives), at the temperatures, ramps and mismatch samples
that each row names. Every whole-DAC figure simulates the ladder's merged
extraction (capacitance only, parallel fingers merged) with the level
shifters, bias, buffer and test mux as transistor schematics, and the logic
in the form that section 5 gives for its bench. signoff prints such rows as
"met on the schematic", because part of the circuit is still schematic. The
loop and startup rows simulate only schematic blocks. All figures were made
by one `.ci/run` from a clean clone with an empty HOME on 2026-12-25 at
revision 693e7fa, which ended with SIGNOFF PASS for both configurations. The
typical column is from the same run. The `.ci/run` of revision bd7beeb
(section 3), with the benches' new solver settings, dc sweep and pad step,
printed the same worst figure for every row, to the digits given here; each
row's worst was compared with its table.

| Row | Limit | Typical | Worst | Where | Circuit | Status |
|---|---|---|---|---|---|---|
| dnl (ladder output, -40 and 125 C) | at most 0.5 LSB | 0.046 LSB | 0.051 LSB | ff_hot, -40 C | extracted ladder, logic stand-in | met |
| dnl_mismatch (30 samples per corner) | at most 0.5 LSB | 0.213 LSB | 0.217 LSB | ss_cold, sample 15 | extracted ladder, logic stand-in | met |
| dnl_tight (stretch) | at most 0.25 LSB | 0.046 LSB | 0.051 LSB | ff_hot, -40 C | extracted ladder, logic stand-in | met |
| dnl_tight_mismatch (stretch) | at most 0.25 LSB | 0.213 LSB | 0.217 LSB | ss_cold, sample 15 | extracted ladder, logic stand-in | met |
| inl (out, codes 48 to 255) | at most 1 LSB | 0.083 LSB | 0.090 LSB | ff_hot, -40 C | extracted ladder, logic stand-in | met |
| offset (code 48, 30 samples per corner) | -15 to 15 mV | -4.44 to 3.27 mV | -5.02 mV | ff_hot, sample 12 | extracted ladder, logic stand-in | met |
| settle (48 to 255, 10 pF) | at most 1.5 us | 0.380 us | 0.532 us | ss_cold | extracted ladder, logic in transistors | met |
| pm (10 pF) | at least 55 deg | 79.4 deg | 77.6 deg | ff_hot | schematic | met |
| startup (1 us and 1 ms ramps) | at most 20 us | 2.49 us | 2.49 us | tt, 1 us ramp | schematic | met |
| pad (code 255 from the sequencer, 125 C) | at most 0.25 LSB | 0.134 LSB | 0.159 LSB | ss_cold, 125 C | extracted ladder, logic in d_cosim | met |
| current (code 128) | at most 250 uA | 140.4 uA | | tt only | extracted ladder, logic in transistors | met |
| psrr (stretch, 100 kHz) | at least 40 dB | 77.2 dB | 77.0 dB | ff_hot | extracted ladder, logic in transistors | met |
| function_tt | at most 15 mV | 0.71 mV | | tt only | extracted ladder, logic in transistors | met |
| function | at most 15 mV | 0.71 mV | 1.01 mV | ff_hot | extracted ladder, logic in transistors | met |
| model_inl (largest per-code INL difference, codes 48 to 255) | at most 0.2 LSB | 0.0062 LSB | 0.0433 LSB | ff_hot | model against extracted ladder, logic in transistors | met |
| seq_bench (failures) | 0 | 0 | 0 | | model, RTL in d_cosim | met |
| seq_reset (unknown output bits) | 0 | 0 | 0 | | Icarus | met |
| seq_setup (slow and fast, 5 % derate) | at least 0 ns | | 19.275 ns | slow | routed sequencer | met |
| seq_hold (slow and fast, 5 % derate) | at least 0 ns | | 0.131 ns | fast | routed sequencer | met |
| seq_route (routing, antenna and kit DRC) | 0 | | 0 | | routed sequencer | met |
| lshift_toggle (own, 3.6 V, 1.08 V, -40 C) | at most 20 ns | 5.59 ns | 6.43 ns | ss_cold | schematic, extracted ladder as load | met |
| pm_test (own, test path and pad) | at least 45 deg | 78.9 deg | 77.5 deg | ff_hot | schematic | met |
| dnl_logic (own, ladder output) | at most 0.5 LSB | 0.045 LSB | 0.048 LSB | ff_hot | extracted ladder, logic in transistors | met |
| inl_logic (own, out) | at most 1 LSB | 0.082 LSB | 0.082 LSB | tt | extracted ladder, logic in transistors | met |
| vref_dip (own, VREF pin either way, 48 to 255 and 127 to 128) | at most 60 mV | 24.4 mV | 24.4 mV | tt, 127 to 128 | extracted ladder, logic in transistors | met |
| switch_overlap (own, current through both switches of a leg) | at most 10 uA | 0.0016 uA | 0.61 uA | ff_hot | extracted ladder, logic in transistors | met |
| supply_order_vref (own, VREF current with VDD and VDD_LV at 0 V) | at most 1 uA | 45 pA | 75 nA | ff_hot | extracted ladder, logic in transistors | met |

The DNL, INL, pad and function figures are the largest absolute values over
their codes. The dc bench also prints the signed worst and its code, the
largest distance of any gate line (u, ub, d) from its rail (6.4 uV, ff_hot
sample 23), and vds minus vdsat of the buffer's tail, input, driver and
source at codes 48 and 255 (least 0.587 V, 0.110 V, 0.078 V and 1.31 V).
The settle bench prints the charge that VREF delivers on each step beyond
the ladder's new static current (0.27 to 2.62 pC on 48 to 255, 0.97 to
3.27 pC on 127 to 128) and the glitch impulse at out on the 127 to 128 step,
the area outside the band between the two code levels (0.84 nV s at tt,
1.21 nV s at ff_hot, with a peak of 28 mV). The switching bench prints the
charge through both switches of a leg in the 50 ns after a code edge
(0.83 fC at ff_hot), and the supply_order bench prints out as its largest
value while VDD rises with VDD_LV at 0 V (674 mV at ss_cold, since the
latches then keep their power-up states).

The fixed seeds of the mismatch rows draw one value for every device in the
netlist, so the set of samples changes whenever devices are added or taken
out. The schematic ladder's set had its worst DNL at 0.279 LSB (tt, sample
1), the flat extraction's 0.183 and 0.199 LSB, and the merged extraction with
the new level shifter reads 0.217 LSB (ss_cold, sample 15). The ladder's
resistors did not change between them. The ladder bench's 300 samples at tt
give a standard deviation of 0.073 LSB at code 128 (Gilrung design notes,
section 1.6).

The drawn ladder has its own configuration, `signoff/gilrung_ladder.toml`,
whose run in the same `.ci/run` gave SIGNOFF PASS. Its figures are below. The
DNL row simulates the extracted ladder alone with its gates driven from the
rails. The other rows come from the drawn shapes, measured once, by
`gilrung/layout_rules.py`.

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| DRC (kit deck), LVS, extraction | clean, match | | | | passed, 54 devices and 28 ports match, 4543 fF of wiring |
| ladder_dnl (-40 and 125 C) | at most 0.5 LSB | 0.046 LSB | 0.051 LSB | ff_hot, -40 C | met |
| leg_spread (own) | at most 2 ohm | | 0.93 ohm | legs 4.30 to 5.22 ohm | met |
| link_max (own) | at most 12 ohm | | 0.17 ohm | | met |
| lu_tie_distance (own, LU.b) | at most 20 um | | 11.2 um | | met |
| ports_labelled (own) | 0 | | 0 | | met |
| Wide-metal spacing margins (own, M1.e to M5.f, TM2.bR) | at least 0 um | | 0.30 um | M4.f and M5.f | met |

Five planted faults were caught in the same run, each a patch applied to a
copy. With the start-up leg left open the 1 ms ramp reads 48.2 us at
ss_cold, with the Miller capacitor at four times its area the settling time
reads 2.04 us at ss_cold, with the latch pull-downs sized at typical supplies
the level shifter takes 28.6 ns at ss_cold, with the turn of the sequencer
holding 255 for a second edge the sequencer bench counts 261 failures, and
with the TopMetal1 link tracks at their minimum width the leg spread reads
2.26 ohm. The Miller fault also moves the model's fitted slew rate from
3.23 to 0.92 V/us at tt (Gilrung behavioural model, section 6).

## 3 Use

On a fresh machine with the tools below, two commands do all the set-up
that they need:

```
make sim      # builds the layout, extraction, model and logic, then every whole-DAC bench at tt
.ci/run       # installs what CI uses, builds everything and runs the sign-off and the tests
```

`make sim` prints every whole-DAC figure at the typical corner, with no
mismatch samples, and judges each row there. It is no sign-off.

The project needs these tools on the path: `signoff` (the project's
sign-off), ngspice 45 with d_cosim and the IHP SG13G2 kit under `$PDK_ROOT`,
OpenVAF (`openvaf`) for the Verilog-A model, Icarus Verilog (`iverilog`,
`vvp`) for the sequencer benches, Yosys with `read_slang`, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` for the flow, KLayout with the kit's
PCell library (`klayout -zz`), Python 3 with NumPy, the `klayout` module and
pytest, and matplotlib for `make curves` only. `signoff run` prints SIGNOFF
PASS, OPEN, PARTIAL, FAIL or ERROR as its last line, and only SIGNOFF PASS is
signed off. Entries of `signoff/pending` whose keys hold no colon are the
project's own and do not enter the verdict.

| Command | Action |
|---|---|
| `make layout` | Draws `build/gds/gilrung_ladder.gds` from `layout/ladder.py` |
| `make layout-png` | Draws the layout and `doc/ladder_layout.png` from it |
| `make extract` | Draws the layout, extracts it flat with `signoff extract` into `build/flat` and merges its parallel MOS fingers into `build/merged/gilrung_ladder.spice`, the netlist that every bench simulates |
| `make model` | Compiles `model/gilrung.va` with OpenVAF into `build/model/gilrung.osdi` |
| `make seq` | Synthesises `rtl/gilrung_seq.sv` with Yosys and types out its transistor form, `build/seq/gilrung_seq.spice` |
| `make flow` | Runs the kit's stock OpenROAD flow and the kit's DRC on the sequencer into `build/flow` (`flow/run.sh`) |
| `make curves` | Simulates the typical curves of the datasheet afresh and draws `doc/linearity.png`, `doc/step.png`, `doc/loop.png` and `doc/startup.png` (`doc/plot_curves.py`), outside CI |
| `make sim` | Builds what the benches need and runs every whole-DAC bench at the typical corner without mismatch samples, `JOBS` at a time (default: the core count) |
| `make check` | Continuous integration: the layout and its merged extraction, model, synthesis and flow, `signoff run` of `signoff/gilrung_ladder.toml` and `signoff/gilrung.toml`, the pending list, the cost table and the pytest cases |
| `make cost` | Prints, for each bench and for the planted faults, the runs, single-thread minutes, longest run, rows kept (accepted timepoints or sweep points) and fallbacks to gmin stepping, read from the run folders under `build/signoff` that the last sign-off run left (`gilrung/cost.py`); fails on a missing or unreadable log |
| `make crossings` | Runs each block's benches at the crossings of the specification's ranges, outside CI, into `doc/crossings.rst` |
| `make termination` | Sweeps the termination-leg correction on the ladder schematic, outside CI |
| `make mismatch` | Runs 300 fixed-seed mismatch samples of the ladder bench at tt and summarises their DNL (`sweeps/mismatch.py`), outside CI |

`.ci/run` installs what the check uses and calls `make check`. The sweeps
read `sweeps/gilrung_sweeps.toml`, which CI never runs. The linearity code is
`gilrung/linearity.py`, and `python3 -m gilrung.linearity FILE` prints DNL and
INL of a file of `code voltage` lines.

The layout rule code is `gilrung/layout_rules.py`. It reads the drawn ladder
and its extracted netlist, traces each labelled net through the metal stack
to the rppd and switch contacts, and solves the wiring resistance of every
leg and link from the drawn shapes. Sheet and via resistances are the tech
LEF's, which equal the kit's high-resistance corner.
`python3 -m gilrung.layout_rules GDS --netlist NETLIST` prints the figures
below and fails with a message when an input, the cell, a ladder label or a
recognisable rppd unit is missing.

| Figure | Meaning |
|---|---|
| leg_ohm_7 to leg_ohm_0, leg_ohm_term | Metal and via resistance along the leg, from its unit's terminal on the ladder node to the switch contacts |
| leg_spread_ohm | Largest leg less smallest leg |
| link_max_ohm | Largest resistance of n6 to n1 between its two series-unit terminals |
| lu_distance_um | Largest distance from N+ Activ outside an n-well to a substrate tie (LU.b) |
| m1e_margin_um to m5f_margin_um, tm2br_margin_um | Smallest space less the required space under M1.e, M1.f, M2.e to M5.f and TM2.bR |
| ports_unlabelled | Ports of the extracted `.subckt` with no text label in the top cell |

A spacing rule with no qualifying pair within 2 um beyond its required space
prints 2 um, a lower bound, and a note line says so. With `--link-limit` the
script prints the resistance in one series link that moves some code's DNL by
0.05 LSB in a nodal model of the ladder with its 10 ohm VREF source
(12.2 ohm, beside the MSB series unit).

Magic's flat extraction keeps each finger of a multi-finger switch as a
transistor of its own (601 against the schematic's 34).
`python3 -m gilrung.merge_fingers FLAT -o MERGED` writes fingers that share
model, gate, bulk, length, finger width and both channel nets as one device
of the kit's model with `ng` fingers, summed width and each net's junction
area and perimeter summed onto that net. Resistors, capacitors and every
other line pass unchanged. Both configurations name the result as the
ladder's `extracted` netlist, which signoff still matches against the
schematic.

### Run time

`.ci/run` from a clean clone of revision bd7beeb with an empty HOME, on this
8-core machine on 2026-12-25, ended with SIGNOFF PASS for both
configurations and all 284 pytest cases passed, in 19.3 minutes of wall
time, with 105.2 single-thread minutes of simulation by `make cost`. CI's
aim is 30 minutes on 8 cores and 120 single-thread minutes, so that 2 cores
also end within CI's 120 minutes. `make sim` from a fresh clone of
revision d8e5752 with an empty HOME took 8.3 minutes at its default of 8
jobs, with three simulations of `make crossings` sharing the machine, and
met its 19 rows; the pad bench's one run set its time. The host of this
machine took a large share of its CPU time during the day's runs (about
half, as steal time in `vmstat`), so the same work may run faster elsewhere.
A second `.ci/run` from a clean clone of revision 36670d1 (a change to
`make cost` and to how `make check` calls it) with an empty HOME on the same
day also ended with SIGNOFF PASS for both configurations and 284 passed
tests, but took 25.1 minutes and 145.2 single-thread minutes for the same
866,842 rows kept and 389 fallbacks (dc 73.3, pad 28.4, model 14.0
minutes; the longest dc run 88 s, the longest pad run 602 s). The single-
thread aim of 120 minutes is therefore met in one run and missed in the
other, and stays listed as ci_time.

The table below is `make cost` as that `.ci/run` printed it, with the short
benches added up. A run's minutes are the time from its command file to the
last write of its log, and every run is one thread. Rows kept are ngspice's
accepted timepoints or sweep points. Every transient's first operating
point, and each cold start of the dc bench, counts as one gmin fallback.

| Configuration | Bench | Runs | Minutes | Longest (s) | Longest run | Rows kept | Gmin fallbacks |
|---|---|---|---|---|---|---|---|
| gilrung | pad | 3 | 20.3 | 418 | ff_hot, 125 C | 184232 | 2 |
| gilrung | dc | 96 | 52.7 | 66 | ss_cold, sample 7 | 297282 | 195 |
| gilrung | model | 3 | 10.1 | 252 | ss_cold | 14880 | 154 |
| gilrung | settle | 3 | 4.0 | 82 | ff_hot | 16760 | 3 |
| gilrung | function | 3 | 3.1 | 63 | ff_hot | 9567 | 3 |
| gilrung | switching | 3 | 2.8 | 62 | ss_cold | 8821 | 3 |
| gilrung | sequencer | 1 | 2.3 | 137 | tt | 107809 | 1 |
| gilrung | supply_order | 3 | 2.0 | 66 | ss_cold | 5105 | 0 |
| gilrung | psrr, current, lshift, startup, loop, flow | 17 | 1.0 | 19 | current, tt | 43931 | 17 |
| gilrung | faults (four planted faults) | 13 | 5.9 | 139 | seq_turn_repeat, sequencer | 166209 | 11 |
| gilrung_ladder | ladder, layout_rules | 7 | 0.8 | 35 | layout_rules | 12246 | 0 |
| gilrung_ladder | faults (one planted fault) | 1 | 0.3 | 16 | link_track_narrow | none | 0 |
| all | | 153 | 105.2 | 418 | pad, ff_hot, 125 C | 866842 | 389 |

Against the clean-clone `.ci/run` of revision 9d28736 (44.1 minutes, 242
single-thread minutes, Gilrung architecture, section 9.8), the dc bench went
from 134 to 52.7 minutes, the pad bench's longest run from 15.7 to 7.0
minutes, and the ss_cold transients to about their tt time (Gilrung design
notes, sections 4.10 to 4.12 and 7). The plan's budget of 40 minutes for
the dc bench and 60 s for each of its runs is not met (52.7 minutes, and
66 s for the longest run); it stays listed as dc_cost in `signoff/pending`.

## 4 Status

Every row of the specification is built and met at every corner, with the
ladder extracted from its drawn layout, and the drawn ladder passes DRC, LVS
and its own rows. The Verilog-A model agrees with the transistors at every
corner, the sequencer passes its self-checking bench and its reset test in
Icarus, and its flow routes with no violation and closes setup and hold at
both corners. Each block's shortest benches were also run outside CI at the
crossings of the specification's ranges on 2026-12-25, on the merged
extracted ladder with the other blocks as schematics (Gilrung crossings,
section 2), and again on the same day with the new dc sweep, solver
settings and pad step, where every row was met at every crossing, the pad at ff, 2.7 V, 1.32 V,
125 C included (0.13952 LSB). Each leg's two switches are driven through
three gate lines so that they never conduct together (the switching bench
reads at most 0.61 uA through both), VREF moves by at most 24.4 mV on a code
step, and VREF may come up before VDD. Three items stand open in
`signoff/pending`: the dc bench's stdcell stand-in for the sequencer
(section 5), the dc bench's run time, which misses the plan's budget, and
CI's single-thread time, met in one clean-clone run and missed in another
(section 3).

The datasheet is `doc/datasheet.rst`. The review findings and their coverage
are in `doc/design_review.rst`, the design failures met so far in
`doc/design_notes.rst`, the model in `doc/model.rst`, the VREF load
transient in `doc/vref_transient.rst`, and the test-mode sequence in
`doc/sequencer.rst`.

## 5 Sequencer in the benches

The top netlist instantiates the code mux and sequencer `gilrung_seq` without
defining it, and each bench includes one of its two forms. `make seq`
synthesises `rtl/gilrung_seq.sv` with Yosys to sg13g2_stdcell and writes the
transistor form, `build/seq/gilrung_seq.spice`, with `synth/seq_spice.py`.
The d_cosim form, `benches/seq_cosim.spice`, runs the RTL in Icarus and drives
each output through an sg13g2_buf_1 on VDD_LV. The table below gives the form
that each bench runs.

| Bench | Form | Test mode |
|---|---|---|
| settle, switching, current, psrr, function, model (its transistor sweep) | transistors (synthesised stdcells) | off: test_en and test_clk low, rst_n high |
| dc | stand-in: one sg13g2_buf_1 per code bit, done held low (`benches/seq_code_path.spice`) | off |
| supply_order | transistors, VDD_LV at 0 V | off |
| pad | d_cosim | from reset, 255 test_clk edges at 10 MHz |
| sequencer | d_cosim around the Verilog-A model, and Icarus alone | full sequence, mode changes and reset |

The loop, startup, lshift and ladder benches do not include the macro.

The dc bench does not run the synthesised netlist. With the merged ladder it
still made each of the bench's 96 operating-point sweeps four to ten times
as long (485 s against 88 s at tt and -40 C), which would take CI past its
120-minute limit, and d_cosim holds its outputs at their initial value
through a DC sweep (Gilrung design notes, section 4.9). The stand-in keeps
the path that test_en low leaves, with stdcell drive into every level
shifter, and the records of both forms agreed within 0.3 uV. This stands
in `signoff/pending` as `dc_logic_form`. A pending key with a colon, such
as `gilrung:spec:dnl`, cannot hold the dc rows open, because signoff fails a
pending row under which nothing fails. The model bench sweeps the macro
with the synthesised netlist over every code at every corner, and the own
rows dnl_logic and inl_logic hold that sweep to the dnl and inl limits.
