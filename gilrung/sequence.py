# ----------------------------------------------------------------------------
# sequence.py    Test-mode sequence checker and unknown-output count
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

LAST_CODE = 255
FULL_SEQUENCE = 2 * LAST_CODE
LSB = 1.2 / 256

# Tolerance on the settled output before the next step
TOLERANCE_LSB = 0.5

KINDS = ("reset", "edge", "test_off", "test_on", "sel_low", "sel_high", "pd_on", "pd_off")


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

class SequenceError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Table of the test-mode sequence
# ----------------------------------------------------------------------------

def table_row(edges):
    """Code and done after a number of counted edges since the sequence start."""
    if edges < 0:
        raise SequenceError(f"negative edge count {edges}")
    if edges <= LAST_CODE:
        code = edges
    elif edges <= FULL_SEQUENCE:
        code = FULL_SEQUENCE - edges
    else:
        code = 0
    return code, int(edges >= FULL_SEQUENCE)


@dataclass(frozen=True)
class Step:
    kind: str
    code_in: int = 0


@dataclass(frozen=True)
class Row:
    code: int
    done: int
    out_en: int
    tap_en: int
    awake: int


def expected(steps):
    """Code, done and the three enables after every step.

    The sequence starts unknown, so the first step must be a reset, taken
    with test_en high and test_sel and pd low. rst_n, a change of test_en and
    a change of pd return the sequence to its start, and edges count only in
    test mode out of power-down. In power-down the code is 0 and done,
    out_en, tap_en and awake are low, in either mode.
    """
    if not steps or steps[0].kind != "reset":
        raise SequenceError("the steps must start with a reset")
    rows = []
    edges = 0
    test_mode = True
    select = False
    power_down = False
    for step in steps:
        if step.kind not in KINDS:
            raise SequenceError(f"unknown step {step.kind!r}")
        if not 0 <= step.code_in <= LAST_CODE:
            raise SequenceError(f"input code {step.code_in} out of range")
        if step.kind == "reset":
            edges = 0
        elif step.kind in ("test_off", "test_on"):
            test_mode = step.kind == "test_on"
            edges = 0
        elif step.kind in ("pd_on", "pd_off"):
            power_down = step.kind == "pd_on"
            edges = 0
        elif step.kind in ("sel_low", "sel_high"):
            select = step.kind == "sel_high"
        elif test_mode and not power_down:
            edges += 1

        if power_down:
            rows.append(Row(0, 0, 0, 0, 0))
        elif test_mode:
            code, done = table_row(edges)
            rows.append(Row(code, done, int(not select), int(select), 1))
        else:
            rows.append(Row(step.code_in, 0, 0, 0, 1))
    return rows


# ----------------------------------------------------------------------------
# Trace check
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    output_v: float
    done_v: float
    out_en_v: float
    tap_en_v: float
    awake_v: float


@dataclass
class CheckResult:
    failures: list
    worst_error_lsb: float
    worst_step: int


LOGIC_OUTPUTS = ("done", "out_en", "tap_en", "awake")

# A logic output between these fractions of VDD_LV is at neither level
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8


def check(steps, samples, vdd_lv, lsb=LSB):
    """Compare the sampled output and logic outputs with the table, step by step."""
    rows = expected(steps)
    if len(samples) != len(rows):
        raise SequenceError(f"{len(samples)} samples for {len(rows)} steps")
    if not vdd_lv > 0:
        raise SequenceError(f"logic supply {vdd_lv} V")

    failures = []
    worst_error = -1.0
    worst_step = -1
    for index, (row, sample) in enumerate(zip(rows, samples)):
        label = f"step {index} ({steps[index].kind})"
        values = [sample.output_v] + [getattr(sample, f"{name}_v") for name in LOGIC_OUTPUTS]
        if not all(math.isfinite(value) for value in values):
            raise SequenceError(f"step {index}: sample is not a number")

        error = abs(sample.output_v / lsb - row.code)
        if error > worst_error:
            worst_error = error
            worst_step = index
        if error > TOLERANCE_LSB:
            failures.append(f"{label}: output {sample.output_v:.5f} V, expected code "
                            f"{row.code} ({error:.2f} LSB off)")

        for name in LOGIC_OUTPUTS:
            value = getattr(sample, f"{name}_v")
            wanted = getattr(row, name)
            if LOW_LEVEL * vdd_lv < value < HIGH_LEVEL * vdd_lv:
                failures.append(f"{label}: {name} at {value:.3f} V, between levels, "
                                f"expected {wanted}")
            elif int(value >= HIGH_LEVEL * vdd_lv) != wanted:
                failures.append(f"{label}: {name} {1 - wanted}, expected {wanted}")
    return CheckResult(failures, worst_error, worst_step)


# ----------------------------------------------------------------------------
# Unknown outputs in an Icarus log
# ----------------------------------------------------------------------------

INPUTS = ("test_en", "test_sel", "pd")
SAMPLE_LINE = re.compile(
    r"^sample (\w+) test_en=([01xz]) test_sel=([01xz]) pd=([01xz]) q=([01xzXZ]{8}) "
    r"done=([01xzXZ]) out_en=([01xzXZ]) tap_en=([01xzXZ]) awake=([01xzXZ])$")
TOTAL_LINE = re.compile(r"^(samples|unknown_bits) = (\d+)$")
ALLOWED_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$|^VCD info:")


def count_unknown(lines):
    """Unknown or floating bits of q, done and the enables over every sample of the log.

    The testbench's own count, made with ===, must agree with the bits read
    here, and reset must have been sampled with test_en, test_sel and pd
    each in both states.
    """
    unknown = 0
    samples = 0
    totals = {}
    reset_states = {name: set() for name in INPUTS}
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line:
            continue
        match = SAMPLE_LINE.match(line)
        if match:
            if match.group(1) == "reset":
                for name, state in zip(INPUTS, match.group(2, 3, 4)):
                    reset_states[name].add(state)
            outputs = "".join(match.group(5, 6, 7, 8, 9))
            unknown += sum(character in "xzXZ" for character in outputs)
            samples += 1
            continue
        match = TOTAL_LINE.match(line)
        if match:
            if match.group(1) in totals:
                raise SequenceError(f"line {number}: {match.group(1)} given twice")
            totals[match.group(1)] = int(match.group(2))
            continue
        if ALLOWED_LINE.match(line):
            continue
        raise SequenceError(f"line {number}: not understood: {line!r}")

    if set(totals) != {"samples", "unknown_bits"}:
        raise SequenceError("the log has no closing totals, so the testbench did not finish")
    if totals["samples"] != samples or samples == 0:
        raise SequenceError(f"{samples} samples read, testbench reports {totals['samples']}")
    if totals["unknown_bits"] != unknown:
        raise SequenceError(f"{unknown} unknown bits read, testbench counted "
                            f"{totals['unknown_bits']}")
    for name, states in reset_states.items():
        if not {"0", "1"} <= states:
            raise SequenceError(f"reset must be sampled with {name} in both states")
    return unknown
