# Gilrung

Gilrung is an 8-bit R-2R voltage DAC hard macro for IHP SG13G2. It sets the
setpoint of a buck regulator in a power-management chip, driving a buffered DC
level from 225 mV (code 48) to 1.195 V (code 255) into the regulator's 10 pF
reference pin. The analog blocks run on sg13_hv devices from VDD (2.7 to
3.6 V). The code arrives from sg13g2_stdcell logic on VDD_LV (1.08 to 1.32 V),
and VREF is 1.2 V from the board through 10 ohm, so one LSB is 4.69 mV. A test
mode puts either the output or the ladder output on an analog pad. In
power-down, and whenever VDD_LV is absent, the output is held at ground and
the macro draws leakage only.

## 1 Block diagram

```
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
```

Each block is one hand-written SPICE subcircuit in `netlist/`, with the reason
for each size beside its device. `netlist/gilrung.spice` is the top level. Every
analog block is drawn by a short KLayout script in `layout/` that places the
kit's own PCells (rppd, cap_cmim, nmosHV, pmosHV, nmos, pmos, ntap1 and
ptap1) and joins them with explicit metal. The
Verilog-A model of the whole DAC is `model/gilrung.va`, described in
`doc/model.rst`. The code mux, test-mode sequencer and mode enables, `gilrung_seq`, are
synthesisable SystemVerilog in `rtl/gilrung_seq.sv` (`doc/sequencer.rst`).
The datasheet is `doc/datasheet.rst`.

| Block | File | Function |
|---|---|---|
| gilrung_ladder | `netlist/gilrung_ladder.spice`, `layout/ladder.py` | 8-bit R-2R of 3 um x 180 um rppd units, each leg switched to VREF by an sg13_hv transmission gate and to VSS by an sg13_hv NMOS; drawn, 174 um x 329 um |
| gilrung_lshift | `netlist/gilrung_lshift.spice`, `layout/lshift.py` | Cross-coupled level shifter from VDD_LV to VDD with three gate lines per leg, each gated by a sense of the other, so the two switches of a leg never conduct together; a reset NMOS puts its latch on the off side while VDD_LV is absent, and an enable holds the down line low; eleven are placed (eight code bits, two test channels, power-down); drawn, 35.0 um x 16.0 um |
| gilrung_bias | `netlist/gilrung_bias.spice`, `layout/bias.py` | Beta-multiplier reference, 5 uA per unit, with a start-up leg; in sleep vbp is clamped to VDD, gate and the start-up sense node to VSS, and a series PMOS cuts the trickle; drawn, 262.4 um x 26.4 um |
| gilrung_buffer | `netlist/gilrung_buffer.spice`, `layout/buffer.py` | Two-stage Miller buffer, PMOS input, unity gain; two NMOS clamps hold its first stage and out at VSS in sleep; drawn, 87.4 um x 63.8 um |
| gilrung_power | `netlist/gilrung_power.spice`, `layout/power.py` | Logic-supply detector (hv NMOS on VDD_LV against a long PMOS load, lifted by 1 pF of cap_cmim on a fast VDD ramp) giving lv_low, and sleep, which is the power-down shifter's output or lv_low; drawn, 434.1 um x 30.7 um |
| gilrung_testmux | `netlist/gilrung_testmux.spice`, `layout/testmux.py` | Output channel (transmission gate from out) and ladder tap channel (hv NMOS from vdac) joined ahead of one rppd to the pad, 4 to 7 kohm; drawn, 40.9 um x 11.6 um |
| gilrung_seq | `rtl/gilrung_seq.sv`, `flow/` | Code mux, test-mode sequencer and mode enables on sg13g2_stdcell, through the kit's OpenROAD flow |

The ladder's units form one row with two dummies at each end. The two units of
every leg sit mirror-symmetric about the centre, with bits 7 and 6 nearest it,
so a linear gradient cancels in every leg. Leg links run from Metal2 to Metal5
spurs onto 6 um TopMetal1 tracks over the unit bodies. The other blocks are
drawn with the matching that each needs:

- gilrung_buffer: the input pair as single 10 um fingers in the order
  D A B B A A B B A D in one n-well tied to tail, with shorted dummies at both
  ends, and the mirror in the same pattern with its dummies on VSS; the
  driver and source as multi-finger rows beside the 41 um x 41 um cap_cmim
  and its rppd.
- gilrung_bias: the unit NMOS in the middle of its four copies (B B A B B)
  with a dummy at each end, the PMOS mirror as A B B A with a dummy at each
  end, the 260 um rppd straight, so that its PCell's length is the
  schematic's.
- gilrung_lshift: the latch pull-downs side by side in one orientation, and
  the loads likewise, between straight vss, vdd and vdd_lv rails; the thin
  input inverter sits in its own n-well on vdd_lv.
- gilrung_power: the 1 pF cap_cmim with its bottom plate on vdd and the
  400 um detector load straight along the cell.
- gilrung_testmux: both channels in one row with their shared middle
  diffusion on mid, and the shared rppd beside them.

The blocks are not yet assembled into one macro. The nets that run between
them (vbp, lv_low, sleep and sleep_b) keep estimated wire loads in
`netlist/gilrung.spice`. The pictures below were drawn by `make layout-png`.

![Drawn ladder](doc/ladder_layout.png)

![Drawn buffer](doc/buffer_layout.png)

![Drawn reference](doc/bias_layout.png)

![Drawn level shifter](doc/lshift_layout.png)

![Drawn supply detector](doc/power_layout.png)

![Drawn test mux](doc/testmux_layout.png)

## 2 Pins

The macro has the pins below. Every analog pin is referred to VSS, and every
logic input must be driven from VDD_LV.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | 2.7 to 3.6 V | Analog supply |
| vdd_lv | supply | 1.08 to 1.32 V | Logic supply, sequencer and level-shifter inputs |
| vss | ground | | Ground and substrate |
| vref | input | 1.2 V | Ladder reference, through 10 ohm from the board |
| code[7:0] | input | VDD_LV | DAC code, code[7] is the MSB |
| test_en | input | VDD_LV | Test mode, code from the sequencer and a channel to the pad |
| test_sel | input | VDD_LV | Test channel, low for out and high for vdac on the pad |
| pd | input | VDD_LV | Power-down, active high |
| test_clk | input | VDD_LV | Tester clock, one code step per rising edge |
| rst_n | input | VDD_LV | Asynchronous reset of the sequencer, active low |
| done | output | VDD_LV | Test sequence finished |
| out | output | analog | Buffered output into 10 pF |
| pad | inout | analog | Test pad, read into 10 Mohm and 20 pF |

## 3 Modes

The mode follows from test_en, test_sel and pd as the table below gives.
The code of the test modes steps once on every rising edge of test_clk
(Gilrung test-mode sequence, section 2).

| test_en | test_sel | pd | Code to the ladder | out | pad |
|---|---|---|---|---|---|
| low | any | low | code[7:0] | code times VREF/256 | both channels off |
| high | low | low | sequencer | code times VREF/256 | out through the output channel |
| high | high | low | sequencer | code times VREF/256 | vdac through the tap channel |
| any | any | high | 0, sequence cleared | held at VSS | both channels off |

In test mode with test_sel high the tester's 10 Mohm loads the ladder's
Thevenin resistance, which is one unit R at every code. Every code is then
scaled by the same factor (0.40 LSB low at code 255 at tt in the `.ci/run` of
section 5), so the DNL read on
the pad is the ladder's own at every code, the codes below 48 included
(Gilrung design notes, section 3.2). The tap channel is one hv NMOS with its
gate at VDD, which passes the whole ladder range, since a PMOS there would
carry VREF into an unpowered VDD (Gilrung design notes, section 8.2).

pd reaches the VDD domain through its own level shifter, as asleep.
gilrung_power turns asleep or lv_low into sleep and its complement sleep_b.
The state of each block in power-down is given below.

| Block | State in power-down | How |
|---|---|---|
| gilrung_seq | q at 0, sequence and done cleared, both channel enables low, awake low | pd gates the RTL |
| gilrung_lshift, code bits | up switches off and down lines held low, so both switches of every leg are off | q at 0, enable on sleep_b |
| gilrung_lshift, test channels | both channels off | out_en and tap_en low |
| gilrung_lshift, power-down | asleep high | awake low |
| gilrung_power | sleep high, sleep_b low, detector load on | asleep high |
| gilrung_ladder | every switch and the termination switch off, so VREF carries leakage only | gate lines from the shifters, termination gate on sleep_b |
| gilrung_bias | vbp at VDD, gate at VSS, the start-up kick held off, the trickle cut | three sleep clamps and a series PMOS |
| gilrung_buffer | tail and source off through vbp, first stage and out at VSS | two hv NMOS clamps |
| gilrung_testmux | both channels off | the channel shifters |

The supplies may come up in any order. While VDD_LV is below the detector's
threshold (0.5 to 0.9 V at every corner) lv_low is high. It resets every code
latch and both channel latches to their off side, presets the power-down
latch to asleep, and so puts the macro into the power-down state above,
whatever code the logic would give. Once VDD_LV is up, the reset is off and
the latches follow their inputs. VREF may come up first and then draws
leakage only. The rows supply_order_vref, supply_order_out and
supply_order_current hold these cases (section 4).

On pd falling the reference restarts through its start-up leg and the buffer
slews to the code. The wake row reads the time from pd at the pin to out
within 0.5 LSB of code 255.

## 4 Results

The table below gives the worst figure of each row over the corners tt
(3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, slow passives) and ff_hot (ff,
3.6 V, 125 C, fast passives), at the temperatures, ramps and mismatch samples
that each row names. Every figure simulates the merged extraction of every
analog block (capacitance only, parallel fingers merged), with estimated
wire loads on the nets between blocks, and the logic in the form that
section 7 gives for its bench. signoff prints the rows whose benches hold
stdcells from their SPICE netlists as "met on the schematic". The loop and
startup rows simulate the reference and buffer, and the power rows the
detector alone. All figures, the typical column included, were made by one
`.ci/run` from a clean clone with an empty HOME on 2026-12-26 at revision
31ffc29 (section 5). Every row met its limit there except
supply_order_current, which is listed, so its spec check ended OPEN. Its
faults check failed, because three planted faults could not be built
(section 6).

| Row | Limit | Typical | Worst | Where | Circuit | Status |
|---|---|---|---|---|---|---|
| dnl (ladder output, -40 and 125 C) | at most 0.5 LSB | 0.046 LSB | 0.051 LSB | ff_hot, -40 C | extracted blocks, logic stand-in | met |
| dnl_mismatch (30 samples per corner) | at most 0.5 LSB | 0.202 LSB | 0.207 LSB | ss_cold, sample 28 | extracted blocks, logic stand-in | met |
| dnl_tight (stretch) | at most 0.25 LSB | 0.046 LSB | 0.051 LSB | ff_hot, -40 C | extracted blocks, logic stand-in | met |
| dnl_tight_mismatch (stretch) | at most 0.25 LSB | 0.202 LSB | 0.207 LSB | ss_cold, sample 28 | extracted blocks, logic stand-in | met |
| inl (out, codes 48 to 255) | at most 1 LSB | 0.083 LSB | 0.090 LSB | ff_hot, -40 C | extracted blocks, logic stand-in | met |
| offset (code 48, 30 samples per corner) | -15 to 15 mV | 3.86 mV | -4.25 mV | ff_hot, sample 9 | extracted blocks, logic stand-in | met |
| settle (48 to 255, 10 pF) | at most 1.5 us | 0.376 us | 0.527 us | ss_cold | extracted blocks, logic in transistors | met |
| pm (10 pF) | at least 55 deg | 78.9 deg | 77.1 deg | ff_hot | extracted bias and buffer | met |
| startup (1 us and 1 ms ramps) | at most 20 us | 2.76 us | 2.76 us | tt, 1 us ramp | extracted bias and buffer | met |
| pad (code 255 from the sequencer, 125 C) | at most 0.25 LSB | 0.134 LSB | 0.159 LSB | ss_cold, 125 C | extracted blocks, logic in d_cosim | met |
| current (code 128) | at most 250 uA | 140.4 uA | | tt only | extracted blocks, logic in transistors | met |
| psrr (stretch, 100 kHz) | at least 40 dB | 77.2 dB | 77.1 dB | ff_hot | extracted blocks, logic in transistors | met |
| function_tt | at most 15 mV | 0.71 mV | | tt only | extracted blocks, logic in transistors | met |
| function | at most 15 mV | 0.71 mV | 1.01 mV | ff_hot | extracted blocks, logic in transistors | met |
| model_inl (largest per-code INL difference, codes 48 to 255) | at most 0.2 LSB | 0.0062 LSB | 0.0433 LSB | ff_hot | model against extracted blocks, logic in transistors | met |
| seq_bench (failures) | 0 | 0 | 0 |  | model, RTL in d_cosim | met |
| seq_reset (unknown output bits) | 0 | 0 | 0 |  | Icarus | met |
| seq_setup (slow and fast, 5 % derate) | at least 0 ns |  | 19.19 ns | slow | routed sequencer | met |
| seq_hold (slow and fast, 5 % derate) | at least 0 ns |  | 0.128 ns | fast | routed sequencer | met |
| seq_route (routing, antenna and kit DRC) | 0 |  | 0 |  | routed sequencer | met |
| lshift_toggle (own, 3.6 V, 1.08 V, -40 C) | at most 20 ns | 6.06 ns | 6.96 ns | ss_cold | extracted shifter, extracted ladder as load | met |
| pm_test (own, test path and pad) | at least 45 deg | 78.4 deg | 77.0 deg | ff_hot | extracted bias, buffer and test mux | met |
| dnl_logic (own, ladder output) | at most 0.5 LSB | 0.045 LSB | 0.048 LSB | ff_hot | extracted blocks, logic in transistors | met |
| inl_logic (own, out) | at most 1 LSB | 0.082 LSB | 0.082 LSB | tt | extracted blocks, logic in transistors | met |
| vref_dip (own, VREF pin either way, 48 to 255 and 127 to 128) | at most 60 mV | 24.1 mV | 24.1 mV | tt | extracted blocks, logic in transistors | met |
| switch_overlap (own, current through both switches of a leg) | at most 10 uA | 0.0015 uA | 0.60 uA | ff_hot | extracted blocks, logic in transistors | met |
| supply_order_vref (own, VREF current with VDD and VDD_LV at 0 V) | at most 1 uA | 47 pA | 75 nA | ff_hot | extracted blocks, logic in transistors | met |
| supply_order_out (own, largest out over each of three supply sequences) | at most 10 mV | 6.50 mV | 8.93 mV | ff_hot, 1 ms VDD ramp | extracted blocks, logic in transistors | met |
| supply_order_current (own, largest VREF current drawn over each sequence) | at most 1 uA | 0.872 uA | 1.833 uA | ss_cold, 1 us VDD ramp | extracted blocks, logic in transistors | missed, listed |
| pd_current (own, VDD plus VREF current in power-down) | at most 1 uA | 0.078 uA | 0.154 uA | ff_hot | extracted blocks, logic in transistors | met |
| pd_current_hot (own, the same at 125 C) | at most 1 uA | 0.085 uA | 0.154 uA | ff_hot | extracted blocks, logic in transistors | met |
| pd_out (own, out in power-down, 10 pF) | at most 10 mV | 0.00002 mV | 0.00034 mV | ff_hot | extracted blocks, logic in transistors | met |
| wake (own, pd falling to out within 0.5 LSB, code 255) | at most 5 us | 0.225 us | 0.241 us | ss_cold | extracted blocks, logic in transistors | met |
| tap (own, pad against vdac through the tap, code 255, 125 C) | at most 0.25 LSB | 0.134 LSB | 0.159 LSB | ss_cold | extracted blocks, logic stand-in | met |
| power_detect (own, lv_low from VDD = 1 V, 1 us and 1 ms ramps) | at least 90 % | 99.91 % | 99.91 % | ss_cold, 1 us ramp | extracted detector | met |
| power_threshold (own, VDD_LV that releases lv_low) | 0.5 to 0.9 V | 0.742 V | 0.606 and 0.809 V | ff_hot and ss_cold | extracted detector | met |
| power_release (own, lv_low with VDD_LV up, 3.6 V, 1.08 V, -40 C) | at most 10 mV | 0.0000001 mV | 0.0000023 mV | ff_hot | extracted detector | met |

The DNL, INL, pad and function figures are the largest absolute values over
their codes. The dc bench also prints the signed worst and its code, the
largest distance of any gate line (u, ub, d) from its rail (6.1 uV, ff_hot
sample 17), and vds minus vdsat of the buffer's tail, input, driver and
source at codes 48 and 255 (least 0.579 V, 0.110 V, 0.074 V and 1.31 V).
The settle bench prints the charge that VREF delivers on each step beyond
the ladder's new static current (0.27 to 2.62 pC on 48 to 255, 0.98 to
3.27 pC on 127 to 128) and the glitch impulse at out on the 127 to 128 step,
the area outside the band between the two code levels (0.87 nV s at tt,
1.26 nV s at ff_hot, with a peak of 29 mV). The switching bench prints the
charge through both switches of a leg in the 50 ns after a code edge
(0.83 fC at ff_hot). The supply_order bench prints the current returned
into VREF, which rises to 48.4 uA at tt on the 1 us VDD ramp as the up
switches turn off and give back their channel charge, and which no row
holds. The powerdown bench prints the VDD_LV current in power-down beside
pd_current (0.012 uA at tt, 2.10 uA at ff_hot), and the tap bench the gain
of the tester load at code 255 (-0.36 to -0.44 LSB).

The fixed seeds of the mismatch rows draw one value for every device in the
netlist, so the set of samples changes whenever devices are added or taken
out. The schematic ladder's set had its worst DNL at 0.279 LSB (tt, sample
1), the flat extraction's 0.183 and 0.199 LSB, the merged extraction with
the level shifter of three gate lines 0.217 LSB (ss_cold, sample 15), and
the macro with power-down and the tap reads 0.207 LSB (ss_cold, sample 28). The ladder's
resistors did not change between them. The ladder bench's 300 samples at tt
give a standard deviation of 0.073 LSB at code 128 (Gilrung design notes,
section 1.6).

Every drawn block has its own configuration of kind analog,
`signoff/gilrung_BLOCK.toml`, which checks its DRC in the kit's deck, its
LVS and its extraction and holds it to one row on the block alone. The
locked ladder configuration is the ladder's. The others include the
project's corner file `signoff/gilrung_blocks.limits.toml`, which repeats the
three locked corners. Every configuration also includes
`signoff/gilrung_rules.toml`, whose rows hold the drawn shapes, measured
once, to the tie distance of LU.b (at most 20 um), the wide-metal spacing
rules (margin at least 0 um) and a label on every port. Each of the six
ended with SIGNOFF PASS in the `.ci/run` of revision 31ffc29 (section 5),
which gave the figures below.

| Block | DRC, LVS, extraction | Own row | Limit | Typical | Worst | Where | LU.b | Smallest spacing margin |
|---|---|---|---|---|---|---|---|---|
| gilrung_ladder | clean, 54 devices and 28 ports match, 4543 fF | ladder_dnl (-40 and 125 C) | at most 0.5 LSB | 0.046 LSB | 0.051 LSB | ff_hot, -40 C | 11.2 um | 0.30 um (M4.f, M5.f) |
| gilrung_buffer | clean, 11 devices and 7 ports match, 379 fF | pm (buffer alone, bench reference, 10 pF) | at least 55 deg | 78.8 deg | 75.9 deg | ff_hot | 18.75 um | 0.26 um (M2.e) |
| gilrung_bias | clean, 18 devices and 5 ports match, 235 fF | startup (bias alone, 1 us and 1 ms ramps) | at most 20 us | 2.75 us | 2.75 us | tt, 1 us ramp | 11.8 um | 0.36 um (M2.e, M3.e) |
| gilrung_lshift | clean, 29 devices and 9 ports match, 54 fF | lshift_toggle (with one drawn ladder leg, 3.6 V, 1.08 V, -40 C) | at most 20 ns | 6.06 ns | 6.96 ns | ss_cold | 5.9 um | 0.45 um (M1.e) |
| gilrung_power | clean, 14 devices and 7 ports match, 157 fF | power_detect (detector alone) | at least 90 % | 99.91 % | 99.91 % | ss_cold, 1 us ramp | 11.8 um | 0.36 um (M2.e, M3.e) |
| gilrung_testmux | clean, 4 devices and 8 ports match, 19 fF | path_resistance_min and _max (both channels, codes 48 and 255) | 4 to 7 kohm | 4.89 to 5.01 kohm | 4.55 and 5.69 kohm | ff_hot and ss_cold | 7.32 um | 1.33 um (M1.e) |

Every port of every block carries a label (ports_labelled 0). The matched
groups of the buffer and the reference are measured from the drawn shapes
by `gilrung/matching.py`. The two devices of the buffer's input pair, of its
mirror, of the reference's NMOS array and of its PMOS mirror have their
centroids 0 um apart (rows pair_centroid, mirror_centroid and
array_centroid, at most 0.1 um each), and every row end of those groups has
a dummy. The ladder's own wiring rows, from `gilrung/ladder_wiring.py`, read
a leg spread of 0.93 ohm (at most 2 ohm, legs 4.30 to 5.22 ohm) and a
largest link of 0.17 ohm (at most 12 ohm).

Eight planted faults were run in the same `.ci/run`, each a patch applied
to a copy. A fault on a drawn block patches its layout script with its
schematic and rebuilds the extraction. Four were caught. With the latch
pull-downs sized at typical supplies lshift_toggle read 31.8 ns at ss_cold
against 20 ns, with the turn of the sequencer holding 255 for a second edge
seq_bench counted 261 failures, with the TopMetal1 link tracks at their
minimum width leg_spread read 2.26 ohm against 2 ohm in the ladder's
configuration, and with the buffer's input pair drawn side by side
pair_centroid read 8.72 um against 0.1 um in the buffer's. pd_kick_unclamped
was not caught and is listed. The builds of startup_leg_open,
trickle_cut_inverted and miller_cap_slip failed, because the KLayout runs
of the patched copies, which signoff built at the same time, removed each
other's temporary files of the kit's PCell library. Each KLayout run now has
a temporary folder of its own. Three copies with these patches then built
at the same time without error, and on them startup read 25.8 us
(start-up leg open) and 23.6 us (trickle cut on sleep_b) on the 1 ms ramp at
tt against 20 us, and settle read 2.04 us at ss_cold against 1.5 us
(Miller capacitor at four times its area), from `signoff sim` of one bench
at one corner on each patched copy, 2026-12-26. No full `.ci/run` was made after that change (section 6). The Miller fault also moves
the model's fitted slew rate from 3.23 to 0.92 V/us at tt (Gilrung
behavioural model, section 6).

## 5 Use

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
| `make layout` | Draws `build/gds/gilrung_BLOCK.gds` from `layout/BLOCK.py` for every block in `DRAWN` |
| `make layout-png` | Draws the layouts and `doc/BLOCK_layout.png` from each |
| `make extract` | Draws the layouts, extracts each flat with `signoff extract` (which runs LVS) into `build/flat` and merges its parallel MOS fingers into `build/merged/gilrung_BLOCK.spice`, the netlist that every bench simulates |
| `make model` | Compiles `model/gilrung.va` with OpenVAF into `build/model/gilrung.osdi` |
| `make seq` | Synthesises `rtl/gilrung_seq.sv` with Yosys and types out its transistor form, `build/seq/gilrung_seq.spice` |
| `make flow` | Runs the kit's stock OpenROAD flow and the kit's DRC on the sequencer into `build/flow` (`flow/run.sh`) |
| `make curves` | Simulates the typical curves of the datasheet afresh and draws `doc/linearity.png`, `doc/step.png`, `doc/loop.png` and `doc/startup.png` (`doc/plot_curves.py`), outside CI |
| `make sim` | Builds what the benches need and runs every whole-DAC bench at the typical corner without mismatch samples, `JOBS` at a time (default: the core count) |
| `make check` | Continuous integration: the layouts and their merged extractions, model, synthesis and flow, `signoff run` of every drawn block's configuration `signoff/gilrung_BLOCK.toml` and of `signoff/gilrung.toml`, the pending list, the cost table and the pytest cases |
| `make cost` | Prints, for each bench and for the planted faults, the runs, single-thread minutes, longest run, rows kept (accepted timepoints or sweep points) and fallbacks to gmin stepping, read from the run folders under `build/signoff` that the last sign-off run left (`gilrung/cost.py`); fails on a missing or unreadable log |
| `make crossings` | Runs each block's benches at the crossings of the specification's ranges, and the power-down bench at ss_cold and ff_hot, outside CI, into `doc/crossings.rst` |
| `make tap-sweep` | Runs every code at tt with the tap channel off and on and compares the DNL read on the pad with the ladder's (`sweeps/tap_sweep.py`), outside CI |
| `make termination` | Sweeps the termination-leg correction on the ladder schematic, outside CI |
| `make mismatch` | Runs 300 fixed-seed mismatch samples of the ladder bench at tt and summarises their DNL (`sweeps/mismatch.py`), outside CI |

`.ci/run` installs what the check uses and calls `make check`. The sweeps
read `sweeps/gilrung_sweeps.toml`, which CI never runs. The linearity code is
`gilrung/linearity.py`, and `python3 -m gilrung.linearity FILE` prints DNL and
INL of a file of `code voltage` lines.

The layout rule code is in three modules. `gilrung/kit_rules.py` reads any
drawn cell and its extracted netlist and prints the tie distance (LU.b), the
wide-metal spacing margins and the ports without a label;
`python3 -m gilrung.kit_rules GDS --cell CELL --netlist NETLIST` is run on
every drawn block through `signoff/gilrung_rules.toml`, which each block's
configuration includes. `gilrung/ladder_wiring.py` reads the drawn ladder,
traces each labelled net through the metal stack to the rppd and switch
contacts, and solves the wiring resistance of every leg and link from the
drawn shapes. Sheet and via resistances are the tech LEF's, which equal the
kit's high-resistance corner. `gilrung/matching.py` extracts every MOS gate
finger of the buffer or the reference with its nets and prints, for each
matched group, the distance between its two devices' centroids and the row
ends with no dummy. Each module fails with a message when an input, the
cell, a label or a device it needs is missing.

| Figure | Meaning |
|---|---|
| leg_ohm_7 to leg_ohm_0, leg_ohm_term | Metal and via resistance along the leg, from its unit's terminal on the ladder node to the switch contacts |
| leg_spread_ohm | Largest leg less smallest leg |
| link_max_ohm | Largest resistance of n6 to n1 between its two series-unit terminals |
| lu_distance_um | Largest distance from N+ Activ outside an n-well to a substrate tie (LU.b) |
| m1e_margin_um to m5f_margin_um, tm2br_margin_um | Smallest space less the required space under M1.e, M1.f, M2.e to M5.f and TM2.bR |
| ports_unlabelled | Ports of the extracted `.subckt` with no text label in the top cell |
| pair_centroid_um, mirror_centroid_um, array_centroid_um | Distance between the centroids of the two devices of a matched group (buffer pair and mirror, reference array and mirror) |
| *_ends_without_dummy | Row ends of a matched group whose next finger outward is not a dummy, printed and held to no limit |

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

`.ci/run` from a clean clone of revision 31ffc29 with an empty HOME, on this
8-core machine on 2026-12-26 with nothing else running, took 71.9 minutes of
wall time and 421.5 single-thread minutes of simulation by `make cost`. It
ended with SIGNOFF PASS for each of the six drawn blocks' configurations,
SIGNOFF FAIL for the whole DAC's in its faults check alone (section 4), and
exit status 2. All 445 pytest cases passed. The `.ci/run` of revision
04d630c, before the blocks other than the ladder were drawn, took 82.4
minutes and 496.4 single-thread minutes on a machine shared with other work,
and that of revision f39be92, alone on it, 77.4 and 453.3. CI's aim of 30
minutes on 8 cores and 120 single-thread minutes is missed by far, and stays
listed as ci_time. The dc bench alone took 245.4 single-thread minutes with
453 gmin fallbacks, against 52.7 minutes and 195 fallbacks before the
power-down work. A dc run at tt points to the ladder's nodes having no DC
path in sleep (Gilrung design notes, section 8.8), which was not mended.

The table below is `make cost` as the `.ci/run` of revision 31ffc29 printed
it, with the time of each bench and each configuration. A run's minutes are
the time from its command file to the last write of its log, and every run
is one thread. Rows kept are ngspice's accepted timepoints or sweep points.
Every transient's first operating point, and each cold start of the dc
bench, counts as one gmin fallback.

| Configuration | Bench | Runs | Minutes | Longest (s) | Longest run | Rows kept | Gmin fallbacks |
|---|---|---|---|---|---|---|---|
| gilrung | current | 1 | 0.6 | 34 | current/tt | 1010 | 1 |
| gilrung | dc | 96 | 245.4 | 289 | dc/ss_cold_temp_-40 | 297282 | 453 |
| gilrung | flow | 1 | 0.0 | 0 | flow/tt | none | 0 |
| gilrung | function | 3 | 6.1 | 124 | function/tt | 9112 | 3 |
| gilrung | loop | 3 | 0.1 | 2 | loop/ss_cold | 966 | 6 |
| gilrung | lshift | 3 | 0.3 | 7 | lshift/tt_temp_-40_vdd_3.6_vdd_lv_1.08 | 19653 | 1 |
| gilrung | model | 3 | 35.6 | 1079 | model/ss_cold | 14880 | 242 |
| gilrung | pad | 3 | 69.5 | 1441 | pad/tt_temp_125 | 181641 | 3 |
| gilrung | power | 12 | 0.6 | 3 | power/tt_temp_-40_vdd_3.6_vdd_lv_1.08 | 62392 | 1 |
| gilrung | powerdown | 6 | 7.5 | 81 | powerdown/ss_cold | 14231 | 6 |
| gilrung | psrr | 3 | 0.8 | 23 | psrr/tt | 246 | 6 |
| gilrung | sequencer | 1 | 4.9 | 296 | sequencer/tt | 110943 | 1 |
| gilrung | settle | 3 | 7.5 | 153 | settle/ss_cold | 16642 | 3 |
| gilrung | startup | 6 | 0.2 | 3 | startup/ss_cold_tramp_1u | 22038 | 6 |
| gilrung | supply_order | 12 | 20.9 | 282 | supply_order/ss_cold_sequence_3 | 19189 | 0 |
| gilrung | switching | 3 | 5.9 | 121 | switching/tt | 8375 | 3 |
| gilrung | tap | 3 | 0.7 | 14 | tap/tt_temp_125 | 2344 | 3 |
| gilrung | faults | 7 | 11.3 | 293 | seq_turn_repeat/run/sequencer/tt | 137708 | 6 |
| gilrung_bias | bias_startup, layout_rules, matching | 8 | 0.2 | 3 | bias_startup/ss_cold_tramp_1u | 21892 | 6 |
| gilrung_buffer | buffer_loop, layout_rules, matching, faults | 6 | 0.0 | 1 | buffer_loop/tt | 966 | 6 |
| gilrung_ladder | ladder, ladder_wiring, layout_rules, faults | 9 | 2.5 | 90 | ladder_wiring/tt | 12246 | 0 |
| gilrung_lshift | lshift, layout_rules | 4 | 0.4 | 8 | lshift/tt_temp_-40_vdd_3.6_vdd_lv_1.08 | 19652 | 1 |
| gilrung_power | power, layout_rules | 7 | 0.5 | 5 | power/ss_cold_tramp_1m | 31187 | 0 |
| gilrung_testmux | testmux_path, layout_rules | 4 | 0.0 | 0 | testmux_path/tt | 6 | 0 |
| all | all | 207 | 421.5 | 1441 | pad/tt_temp_125 | 1004601 | 757 |

The plan's budget of 40 minutes for the dc bench and 60 s for each of its
runs is not met (245.4 minutes, and 289 s for the longest run); it stays
listed as dc_cost in `signoff/pending`.

## 6 Status

Every analog block is drawn by its script, passes DRC, LVS and its own rows
in its own configuration, and is simulated from its merged extraction in
every bench. Every row of the specification is met at every corner on the
extracted blocks. The Verilog-A model agrees with the transistors at every
corner, the sequencer passes its self-checking bench and its reset test in
Icarus, and its flow routes with no violation and closes setup and hold at
both corners. Power-down, the logic-supply detector and the ladder tap meet
their own rows at every corner, except supply_order_current, whose VREF
current on the 1 us VDD ramp at ss_cold peaks at 1.833 uA against 1 uA for a
few ns with every block extracted (1.0037 uA with schematic blocks). That
row is listed as missed, after four sizes of the pull-down that was tried
against it (Gilrung design notes, sections 8.5 and 9.6).

The last full `.ci/run`, of revision 31ffc29, ended with SIGNOFF FAIL for the
whole DAC in its faults check alone, because the builds of three planted
faults on drawn blocks collided in the kit's temporary files (section 4).
The layout build that removes the collision came after it, and only its
smallest check was run: three patched copies built at the same time without
error, and on them the three faults failed their rows (section 4). The `.ci/run` of revision 04d630c, before the other
blocks were drawn, ended with exit status 0, SIGNOFF PASS for the ladder and
SIGNOFF OPEN for the whole DAC.

Each block's shortest benches were run again outside CI at the crossings of
the specification's ranges, with every block extracted and the power-down
bench also at ss_cold and ff_hot (``make crossings`` of revision 4ba2111, 105
runs in 53.0 minutes, Gilrung crossings, section 2). Every row was met at
every crossing except two rows of the supply order and one start-up run. On
the 1 us VDD ramp at -40 C the VREF current reads 1.7 to 2.4 uA, the same
pulse as at ss_cold. On the 1 ms ramp at ss, 2.7 V and 125 C with fast
passives out is lifted to 12.16 mV by leakage near VDD = 0.2 V. At sf,
3.6 V and -40 C the startup bench stopped on the 1 us ramp with a timestep
too small. All three are listed.

`signoff/pending` also lists the dc bench's stdcell stand-in for the
sequencer (section 7), the dc bench's run time against the plan's budget,
CI's time (section 5), the planted fault pd_kick_unclamped, which the moved
trickle cut no longer lets pd_current catch, the tap channel built as one
NMOS (section 3), and the current returned into VREF on a VDD ramp, which
the supply_order bench prints and no row holds.

The datasheet is `doc/datasheet.rst`. The review findings and their coverage
are in `doc/design_review.rst`, the design failures met so far in
`doc/design_notes.rst`, the model in `doc/model.rst`, the VREF load
transient in `doc/vref_transient.rst`, and the test-mode sequence in
`doc/sequencer.rst`.

## 7 Sequencer in the benches

The top netlist instantiates the code mux and sequencer `gilrung_seq` without
defining it, and each bench includes one of its two forms. `make seq`
synthesises `rtl/gilrung_seq.sv` with Yosys to sg13g2_stdcell and writes the
transistor form, `build/seq/gilrung_seq.spice`, with `synth/seq_spice.py`.
The d_cosim form, `benches/seq_cosim.spice`, runs the RTL in Icarus and drives
each output through an sg13g2_buf_1 on VDD_LV. The table below gives the form
that each bench runs.

| Bench | Form | Mode |
|---|---|---|
| settle, switching, current, psrr, function, model (its transistor sweep) | transistors (synthesised stdcells) | normal: test_en, test_sel, pd and test_clk low, rst_n high |
| dc | stand-in: one sg13g2_nor2b_1 per code bit (code gated by pd), the channel enables and awake in stdcells, done held low (`benches/seq_code_path.spice`) | normal |
| tap | the same stand-in, holding code 255 | test mode with test_sel high |
| powerdown | transistors | normal at code 255, pd high from 2 to 22 us |
| supply_order | transistors, every input tied to VDD_LV | VDD_LV at 0 V, or ramped last with pd high |
| pad | d_cosim | from reset, 255 test_clk edges at 10 MHz |
| sequencer | d_cosim around the Verilog-A model, and Icarus alone | full sequence, mode changes, power-down and reset |

The loop, startup, lshift, power and ladder benches do not include the macro.

The dc bench does not run the synthesised netlist. With the merged ladder it
still made each of the bench's 96 operating-point sweeps four to ten times
as long (485 s against 88 s at tt and -40 C), which would take CI past its
120-minute limit, and d_cosim holds its outputs at their initial value
through a DC sweep (Gilrung design notes, section 4.9). The stand-in keeps
the path that test_en low leaves, with stdcell drive into every level
shifter. The records of both forms agreed within 0.3 uV with the earlier
stand-in of one sg13g2_buf_1 per bit, which the present one replaced when
pd was added; the two were not compared again. This stands
in `signoff/pending` as `dc_logic_form`. A pending key with a colon, such
as `gilrung:spec:dnl`, cannot hold the dc rows open, because signoff fails a
pending row under which nothing fails. The model bench sweeps the macro
with the synthesised netlist over every code at every corner, and the own
rows dnl_logic and inl_logic hold that sweep to the dnl and inl limits.
