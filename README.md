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
 VDD_LV domain              VDD domain
                 +----------------+  q, qb  +----------------+  vdac  +----------------+  out
 code[7:0] ----->| gilrung_lshift |-------->| gilrung_ladder |------->| gilrung_buffer |---+---> 10 pF
                 |   x 8          |         | R-2R, rppd,    |        | PMOS pair,     |   |
                 +----------------+         | TG switches    |        | Miller, x1     |   |
                 +----------------+         +----------------+        +----------------+   |
 test_en ------->| gilrung_lshift |-----+            ^ VREF 1.2 V, 10 ohm     ^ vbp        |
                 +----------------+     |                          +----------------+     |
                                        |                          |  gilrung_bias  |     |
                                        |                          +----------------+     |
                                        |   +-----------------+                           |
                                        +-->| gilrung_testmux |<--------------------------+
                                            |  TG + rppd      |---> pad (tester 10 Mohm, 20 pF)
                                            +-----------------+
```

Each block is one hand-written SPICE subcircuit in `netlist/`, with the reason
for each size beside its device. `netlist/gilrung.spice` is the top level. The
test-mode sequencer, the Verilog-A model and the ladder layout are not built
yet (section 4).

| Block | File | Function |
|---|---|---|
| gilrung_ladder | `netlist/gilrung_ladder.spice` | 8-bit R-2R of 3 um x 180 um rppd units, each leg switched to VREF or VSS by sg13_hv transmission gates |
| gilrung_lshift | `netlist/gilrung_lshift.spice` | Cross-coupled level shifter from VDD_LV to VDD, break-before-make outputs |
| gilrung_bias | `netlist/gilrung_bias.spice` | Beta-multiplier reference, 5 uA per unit, with a start-up leg |
| gilrung_buffer | `netlist/gilrung_buffer.spice` | Two-stage Miller buffer, PMOS input, unity gain |
| gilrung_testmux | `netlist/gilrung_testmux.spice` | Transmission gate and rppd from out to the pad, 4 to 7 kohm |

## 2 Results

The table below gives the worst figure of each row over the corners tt
(3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, slow passives) and ff_hot (ff,
3.6 V, 125 C, fast passives), at the temperatures, ramps and mismatch samples
that each row names. Every figure is from the transistor schematic with
estimated wire loads, not from an extracted layout. All were made by one
`signoff run signoff/gilrung.toml` (inside `make check`) on 2026-12-24 on the
netlists of this revision. The typical column is from the same run.

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| dnl (ladder output, -40 and 125 C) | at most 0.5 LSB | 0.046 LSB | 0.052 LSB | ff_hot, -40 C | met |
| dnl_mismatch (30 samples per corner) | at most 0.5 LSB | | 0.279 LSB | tt, sample 1 | met |
| dnl_tight (stretch) | at most 0.25 LSB | 0.046 LSB | 0.052 LSB | ff_hot, -40 C | met |
| inl (out, codes 48 to 255) | at most 1 LSB | 0.083 LSB | 0.090 LSB | ff_hot, -40 C | met |
| offset (code 48, 30 samples per corner) | -15 to 15 mV | | 4.60 mV | tt, sample 18 | met |
| settle (48 to 255, 10 pF) | at most 1.5 us | 0.377 us | 0.529 us | ss_cold | met |
| pm (10 pF) | at least 55 deg | 79.4 deg | 77.6 deg | ff_hot | met |
| startup (1 us and 1 ms ramps) | at most 20 us | 2.49 us | 2.49 us | tt, 1 us ramp | met |
| pad (code 255, 125 C) | at most 0.25 LSB | 0.134 LSB | 0.159 LSB | ss_cold, 125 C | met |
| current (code 128) | at most 250 uA | 140.4 uA | | tt only | met |
| psrr (stretch, 100 kHz) | at least 40 dB | 77.1 dB | 76.9 dB | ff_hot | met |
| function_tt | at most 15 mV | 0.71 mV | | tt only | met |
| function | at most 15 mV | 0.71 mV | 1.01 mV | ff_hot | met |
| lshift_toggle (own, 3.6 V, 1.08 V, -40 C) | at most 20 ns | 1.35 ns | 1.67 ns | ss_cold | met |
| pm_test (own, test path and pad) | at least 45 deg | 78.9 deg | 77.5 deg | ff_hot | met |
| model_inl | at most 0.2 LSB | | | | not built |
| seq_bench, seq_reset, seq_setup, seq_hold, seq_route | | | | | not built |

The DNL, INL, pad and function figures are the largest absolute values over
their codes. The dc bench also prints the signed worst and its code, the
latch margin of every level-shifter output, and vds minus vdsat of the
buffer's tail, input, driver and source at codes 48 and 255.

Both planted circuit faults were caught in the same run. With the start-up
leg left open the 1 ms ramp reads 48.2 us at ss_cold, and with the Miller
capacitor at four times its area the settling time reads 2.04 us at ss_cold.

## 3 Use

The project needs these tools on the path: `signoff` (the project's
sign-off), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with NumPy, and pytest. `signoff run` prints SIGNOFF PASS, OPEN, PARTIAL,
FAIL or ERROR as its last line, and only SIGNOFF PASS is signed off. While
rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

| Command | Action |
|---|---|
| `make sim` | Runs every bench at the typical corner and prints its figures |
| `make check` | Continuous integration: `signoff run signoff/gilrung.toml`, the pending list and the pytest cases |

`.ci/run` installs what the check uses and calls `make check`. The
linearity code is `gilrung/linearity.py`, and
`python3 -m gilrung.linearity FILE` prints DNL and INL of a file of
`code voltage` lines.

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

The CPU time of each bench in that run, taken from the start and end of each
run log, is given below. The dc bench dominates, because its warm-started
sweep falls back to gmin stepping at many codes at -40 C.

| Bench | Runs | CPU minutes |
|---|---|---|
| dc | 96 | 69.9 |
| function | 3 | 0.7 |
| settle | 3 | 0.5 |
| lshift | 3 | 0.3 |
| pad | 3 | 0.2 |
| current, loop, psrr, startup | 13 | 0.4 |
| Total | 121 | 72.0 |

The whole `make check` took 9.4 minutes on 8 cores, 72.5 CPU minutes,
against the 60 CPU minutes planned.

## 4 Status

Every transistor row is met on the schematic at every corner. The ladder
layout with its extraction, the Verilog-A model, the test-mode sequencer, its
flow and the datasheet are not built yet, and they stand in
`signoff/pending` with the rows that depend on them. The review findings and
their coverage are in `doc/design_review.rst`, the design failures met so far
in `doc/design_notes.rst`, and the test-mode sequence in
`doc/sequencer.rst`.
