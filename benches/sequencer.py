#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sequencer.py    Sequencer bench around the model, and reset test
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gilrung.sequence import (Sample, SequenceError, Step, check, count_unknown,  # noqa: E402
                             expected)

RTL = ROOT / "rtl" / "gilrung_seq.sv"
GATES = ROOT / "build" / "seq" / "gilrung_seq_gates.v"
RESET_TB = ROOT / "benches" / "seq_reset_tb.sv"
COSIM = ROOT / "benches" / "seq_cosim.spice"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
# Edges come at the tester's 10 MHz. A reset, and any other step that moves
# the code by more than one (a mode change or pd), gets 2 us, enough for the
# model's 2 V/us slew and its pole.
PERIOD = 100e-9
LONG_STEP = 2e-6
START = 1e-6
SAMPLE_BEFORE = 5e-9
EDGE_TIME = 200e-12
INPUT_CODE = 0x5A

# Saved in the field order of Sample
TRACE_NODES = ("out", "done", "out_en", "tap_en", "awake")


class BenchError(Exception):
    pass


def run(command, log, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed ({result.returncode}), see {log}")


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def schedule():
    def steps(kind, count=1):
        return [Step(kind, INPUT_CODE)] * count

    # whole sequence, test_sel raised on the way up
    sequence = steps("reset") + steps("edge", 100) + steps("sel_high") + steps("edge", 415)

    # pd after done, then a fresh start
    sequence += steps("pd_on") + steps("edge") + steps("pd_off") + steps("edge", 3)

    # normal mode, both test_sel states and pd
    sequence += steps("sel_low") + steps("test_off") + steps("edge") + steps("sel_high")
    sequence += steps("pd_on") + steps("pd_off")

    # reset on the way down, then pd on the way up
    sequence += steps("test_on") + steps("edge", 260) + steps("reset") + steps("edge", 3)
    sequence += steps("pd_on") + steps("edge") + steps("pd_off") + steps("sel_low")
    sequence += steps("edge", 3)
    return sequence


def timing(steps):
    """Start time and sample time of every step."""
    starts = []
    time = START
    previous = None
    for step, row in zip(steps, expected(steps)):
        starts.append(time)
        moves = step.kind == "reset" or abs(row.code - previous) > 1
        time += LONG_STEP if moves else PERIOD
        previous = row.code
    ends = starts[1:] + [time]
    return starts, [end - SAMPLE_BEFORE for end in ends], time


def waveforms(steps, starts, vdd_lv):
    """PWL points of the tester's inputs at the drivers' inputs."""
    level = vdd_lv
    points = {
        "clk": [(0.0, 0.0)],
        "rst": [(0.0, level)],
        "en":  [(0.0, level)],
        "sel": [(0.0, 0.0)],
        "pd":  [(0.0, 0.0)],
    }
    levels = {
        "test_off": ("en", 0.0), "test_on": ("en", level),
        "sel_low": ("sel", 0.0), "sel_high": ("sel", level),
        "pd_on": ("pd", level), "pd_off": ("pd", 0.0),
    }

    def move(name, time, value):
        points[name].append((time, points[name][-1][1]))
        points[name].append((time + EDGE_TIME, value))

    for step, start in zip(steps, starts):
        if step.kind == "edge":
            move("clk", start, level)
            move("clk", start + PERIOD / 2, 0.0)
        elif step.kind == "reset":
            move("rst", start, 0.0)
            move("rst", start + 200e-9, level)
        else:
            name, value = levels[step.kind]
            move(name, start, value)
    return points


def pwl(name, node, points):
    values = [f"{time:.6e} {value:.4f}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(values), 6):
        lines.append("+ " + " ".join(values[index:index + 6]))
    lines.append("+ )")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Mixed bench around the model
# ----------------------------------------------------------------------------

def write_deck(path, steps, vdd_lv, header, kit_spice, stop):
    starts, _, _ = timing(steps)
    points = waveforms(steps, starts, vdd_lv)
    bits = [(INPUT_CODE >> bit) & 1 for bit in range(7, -1, -1)]
    code_sources = "\n".join(
        f"vcode{7 - index} s{7 - index} 0 {vdd_lv * bit:.4f}" for index, bit in enumerate(bits))
    tester_sources = "\n".join(pwl(f"v{name}", f"s{name}", values) for name, values in points.items())
    drivers = "\n".join(
        f"xdrive{name} c{name} s{name} vdd_lv 0 sg13g2_buf_1"
        for name in ["7", "6", "5", "4", "3", "2", "1", "0", "en", "sel", "pd", "clk", "rst"])
    deck = f"""Gilrung sequencer bench: RTL in d_cosim driving the Verilog-A model
.include {header}
.include {kit_spice}
.include {COSIM}

vlv vdd_lv 0 {vdd_lv}

* tester through stdcell drivers
{code_sources}
{tester_sources}
{drivers}

xseq c7 c6 c5 c4 c3 c2 c1 c0 cen csel cpd cclk crst
+ q7 q6 q5 q4 q3 q2 q1 q0 done out_en tap_en awake vdd_lv 0 gilrung_seq

.model dac gilrung_model
ndac q7 q6 q5 q4 q3 q2 q1 q0 vdd_lv 0 out dac
cload out 0 10p

.control
save {" ".join(f"v({node})" for node in TRACE_NODES)}
tran 1n {stop:.6e} 0 5n
wrdata trace.txt {" ".join(f"v({node})" for node in TRACE_NODES)}
.endc
.end
"""
    path.write_text(deck)


def read_trace(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}")
    columns = 2 * len(TRACE_NODES)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 2:
        raise BenchError(f"{path}: expected {columns} columns of time and value")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(len(TRACE_NODES))]


def mixed_bench(work, vdd_lv, header, kit_spice):
    steps = schedule()
    _, sample_times, stop = timing(steps)
    deck = work / "sequencer.sp"
    write_deck(deck, steps, vdd_lv, header, kit_spice, stop + 100e-9)

    for stale in ("gilrung_seq.vvp", "trace.txt"):
        (work / stale).unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", "gilrung_seq.vvp", str(RTL)], work / "iverilog.log", work)
    run(["ngspice", "-b", str(deck)], work / "ngspice.log", work)

    # ngspice in batch mode can report an error and still exit with 0
    errors = [line for line in (work / "ngspice.log").read_text().splitlines()
              if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice: {errors[0]}")

    time, traces = read_trace(work / "trace.txt")
    if time[-1] < sample_times[-1]:
        raise BenchError(f"the transient stopped at {time[-1]:.3e} s")
    samples = [Sample(*(float(np.interp(when, time, trace)) for trace in traces))
               for when in sample_times]
    return check(steps, samples, vdd_lv)


# ----------------------------------------------------------------------------
# Reset test in Icarus
# ----------------------------------------------------------------------------

def reset_test(work, label, sources, options=()):
    image = work / f"reset_{label}.vvp"
    run(["iverilog", "-g2012", *options, "-o", str(image), str(RESET_TB), *map(str, sources)],
        work / f"reset_{label}_build.log", work)
    log = work / f"reset_{label}.log"
    run(["vvp", "-n", str(image)], log, work)
    return count_unknown(log.read_text().splitlines())


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/sequencer")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for name in ("SIGNOFF_HEADER", "PDK_ROOT", "SIGNOFF_VDD_LV"):
        if name not in os.environ:
            sys.exit(f"sequencer: {name} is not set")
    pdk = Path(os.environ["PDK_ROOT"])
    vdd_lv = float(os.environ["SIGNOFF_VDD_LV"])

    try:
        for path in (RTL, GATES, RESET_TB, COSIM):
            if not path.is_file():
                raise BenchError(f"{path} is missing (run make seq)")

        # reset test, RTL and gates
        unknown_rtl = reset_test(work, "rtl", [RTL])
        # The kit's cell models carry specify paths that Icarus refuses, so
        # they are compiled with specify blocks ignored.
        models = pdk / CELL_MODELS
        unknown_gates = reset_test(work, "gates",
                                   [GATES, models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"],
                                   ["-gno-specify"])

        # sequence against the table
        result = mixed_bench(work, vdd_lv, os.environ["SIGNOFF_HEADER"], pdk / CELL_SPICE)
    except (BenchError, SequenceError) as error:
        sys.exit(f"sequencer: {error}")

    for failure in result.failures[:20]:
        print(f"failure: {failure}")
    print(f"unknown_outputs_rtl = {unknown_rtl}")
    print(f"unknown_outputs_gates = {unknown_gates}")
    print(f"unknown_outputs = {unknown_rtl + unknown_gates}")
    print(f"worst_error_lsb = {result.worst_error_lsb:.4f}")
    print(f"worst_step = {result.worst_step}")
    print(f"failures = {len(result.failures)}")


if __name__ == "__main__":
    main()
