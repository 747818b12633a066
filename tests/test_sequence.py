# ----------------------------------------------------------------------------
# test_sequence.py    Sequence checker and unknown-output count
# ----------------------------------------------------------------------------

import dataclasses
import math

import pytest

from gilrung import sequence
from gilrung.sequence import Sample, SequenceError, Step

VDD_LV = 1.2
LSB = sequence.LSB


# ----------------------------------------------------------------------------
# Traces
# ----------------------------------------------------------------------------

def full_steps():
    steps = [Step("reset", 0x5A)] + [Step("edge", 0x5A)] * 515
    steps += [Step("test_off", 0x5A), Step("edge", 0x5A), Step("test_on", 0x5A)]
    steps += [Step("edge", 0x5A)] * 20
    steps += [Step("reset", 0x5A)] + [Step("edge", 0x5A)] * 3
    return steps


def mode_steps():
    steps = [Step("reset", 0x5A)] + [Step("edge", 0x5A)] * 5
    steps += [Step("sel_high", 0x5A), Step("edge", 0x5A)]
    steps += [Step("pd_on", 0x5A), Step("edge", 0x5A), Step("pd_off", 0x5A), Step("edge", 0x5A)]
    steps += [Step("test_off", 0x5A), Step("sel_low", 0x5A), Step("pd_on", 0x5A)]
    steps += [Step("edge", 0x5A), Step("pd_off", 0x5A), Step("test_on", 0x5A)]
    steps += [Step("edge", 0x5A)] * 2
    return steps


def trace(rows, offset_lsb=None, levels=None):
    """Samples of an ideal DAC, with some outputs moved or logic levels replaced."""
    offset_lsb = offset_lsb or {}
    levels = levels or {}
    samples = []
    for index, row in enumerate(rows):
        volts = {name: getattr(row, name) * VDD_LV for name in sequence.LOGIC_OUTPUTS}
        volts.update(levels.get(index, {}))
        samples.append(Sample((row.code + offset_lsb.get(index, 0.0)) * LSB,
                              *(volts[name] for name in sequence.LOGIC_OUTPUTS)))
    return samples


def turn_repeated(edges):
    """A sequencer that reads 255 on two edges before it turns."""
    if edges <= 255:
        return sequence.Row(edges, 0, 1, 0, 1)
    code = max(511 - edges, 0)
    return sequence.Row(code, int(edges >= 511), 1, 0, 1)


def codes(rows):
    return [(row.code, row.done) for row in rows]


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edges, row", [
    (0, (0, 0)), (1, (1, 0)), (255, (255, 0)), (256, (254, 0)),
    (257, (253, 0)), (509, (1, 0)), (510, (0, 1)), (600, (0, 1)),
])
def test_table_rows(edges, row):
    assert sequence.table_row(edges) == row


def test_mode_changes_restart_the_sequence():
    rows = codes(sequence.expected(full_steps()))
    assert rows[516] == (0x5A, 0)
    assert rows[517] == (0x5A, 0)
    assert rows[518] == (0, 0)
    assert rows[519] == (1, 0)
    assert rows[-4:] == [(0, 0), (1, 0), (2, 0), (3, 0)]


def test_enables_follow_test_sel_and_pd():
    Row = sequence.Row
    rows = sequence.expected(mode_steps())
    assert rows[5:18] == [
        Row(5, 0, 1, 0, 1),
        Row(5, 0, 0, 1, 1),
        Row(6, 0, 0, 1, 1),
        Row(0, 0, 0, 0, 0),
        Row(0, 0, 0, 0, 0),
        Row(0, 0, 0, 1, 1),
        Row(1, 0, 0, 1, 1),
        Row(0x5A, 0, 0, 0, 1),
        Row(0x5A, 0, 0, 0, 1),
        Row(0, 0, 0, 0, 0),
        Row(0, 0, 0, 0, 0),
        Row(0x5A, 0, 0, 0, 1),
        Row(0, 0, 1, 0, 1),
    ]
    assert rows[-1] == Row(2, 0, 1, 0, 1)


def test_power_down_clears_done():
    steps = [Step("reset")] + [Step("edge")] * 512 + [Step("pd_on"), Step("pd_off"), Step("edge")]
    rows = sequence.expected(steps)
    assert (rows[512].code, rows[512].done) == (0, 1)
    assert rows[513] == sequence.Row(0, 0, 0, 0, 0)
    assert rows[514] == sequence.Row(0, 0, 1, 0, 1)
    assert rows[515] == sequence.Row(1, 0, 1, 0, 1)


# ----------------------------------------------------------------------------
# Trace check
# ----------------------------------------------------------------------------

def test_trace_that_follows_the_table_passes():
    for steps in (full_steps(), mode_steps()):
        result = sequence.check(steps, trace(sequence.expected(steps)), VDD_LV)
        assert result.failures == []
        assert result.worst_error_lsb == pytest.approx(0.0, abs=1e-9)


def test_turn_repeating_255_fails():
    steps = [Step("reset")] + [Step("edge")] * 515
    rows = [turn_repeated(edges) for edges in range(516)]
    result = sequence.check(steps, trace(rows), VDD_LV)
    # 255 extra at edge 256, then every falling code one edge late
    assert len(result.failures) >= 255
    assert "step 256" in result.failures[0]


def test_done_one_edge_late_fails():
    steps = [Step("reset")] + [Step("edge")] * 515
    rows = sequence.expected(steps)
    rows[510] = sequence.Row(0, 0, 1, 0, 1)
    result = sequence.check(steps, trace(rows), VDD_LV)
    assert len(result.failures) == 1
    assert "step 510" in result.failures[0] and "done 0" in result.failures[0]


def test_code_held_in_power_down_fails():
    steps = mode_steps()
    rows = sequence.expected(steps)
    rows[8] = sequence.Row(6, 0, 0, 0, 0)
    result = sequence.check(steps, trace(rows), VDD_LV)
    assert len(result.failures) == 1
    assert "step 8 (pd_on)" in result.failures[0] and "expected code 0" in result.failures[0]


@pytest.mark.parametrize("index, name, volts, wanted", [
    (6, "out_en", 1.2, 0),
    (6, "tap_en", 0.0, 1),
    (12, "tap_en", 1.2, 0),
    (14, "awake", 1.2, 0),
    (16, "awake", 0.0, 1),
    (8, "done", 1.2, 0),
])
def test_one_wrong_logic_output_fails(index, name, volts, wanted):
    steps = mode_steps()
    result = sequence.check(steps, trace(sequence.expected(steps), levels={index: {name: volts}}),
                            VDD_LV)
    assert result.failures == [f"step {index} ({steps[index].kind}): {name} {1 - wanted}, "
                               f"expected {wanted}"]


# tap_en is low at step 5 and high at step 7, and the bands end at 0.24 and 0.96 V
@pytest.mark.parametrize("index, volts, failures", [
    (5, 0.23, 0), (5, 0.25, 1), (5, 0.6, 1), (7, 0.6, 1), (7, 0.95, 1), (7, 0.97, 0),
])
def test_logic_output_between_levels_fails(index, volts, failures):
    steps = mode_steps()
    rows = sequence.expected(steps)
    result = sequence.check(steps, trace(rows, levels={index: {"tap_en": volts}}), VDD_LV)
    assert len(result.failures) == failures
    if failures:
        assert "tap_en" in result.failures[0] and "between levels" in result.failures[0]


def test_output_just_outside_half_lsb_fails():
    steps = [Step("reset")] + [Step("edge")] * 10
    rows = sequence.expected(steps)
    assert sequence.check(steps, trace(rows, {4: 0.49}), VDD_LV).failures == []
    assert len(sequence.check(steps, trace(rows, {4: 0.51}), VDD_LV).failures) == 1
    assert len(sequence.check(steps, trace(rows, {4: -0.51}), VDD_LV).failures) == 1


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_error_either_order(first, second):
    steps = [Step("reset")] + [Step("edge")] * 10
    rows = sequence.expected(steps)
    result = sequence.check(steps, trace(rows, {3: first, 7: -second}), VDD_LV)
    assert result.worst_error_lsb == pytest.approx(max(first, second))
    assert result.worst_step == (3 if first > second else 7)


def test_sample_count_must_match():
    steps = [Step("reset")] + [Step("edge")] * 10
    rows = sequence.expected(steps)
    with pytest.raises(SequenceError):
        sequence.check(steps, trace(rows)[:-1], VDD_LV)


@pytest.mark.parametrize("field", ["output_v", "done_v", "out_en_v", "tap_en_v", "awake_v"])
def test_sample_not_a_number_raises(field):
    steps = [Step("reset")] + [Step("edge")] * 3
    samples = trace(sequence.expected(steps))
    samples[2] = dataclasses.replace(samples[2], **{field: math.nan})
    with pytest.raises(SequenceError):
        sequence.check(steps, samples, VDD_LV)


@pytest.mark.parametrize("steps", [
    [Step("edge")],
    [Step("pd_on")],
    [Step("reset"), Step("clock")],
    [Step("reset"), Step("pd")],
    [Step("reset"), Step("test_off", 256)],
    [Step("reset"), Step("pd_on", -1)],
    [],
])
def test_bad_steps_raise(steps):
    with pytest.raises(SequenceError):
        sequence.expected(steps)


# ----------------------------------------------------------------------------
# Unknown outputs
# ----------------------------------------------------------------------------

def log(lines, unknown):
    text = list(lines)
    text.append(f"samples = {len(lines)}")
    text.append(f"unknown_bits = {unknown}")
    text.append("benches/seq_reset_tb.sv:125: $finish called at 550000 (1ps)")
    return text


def line(label="reset", test_en=1, test_sel=0, pd=0, q="00000000", done="0", out_en="1",
         tap_en="0", awake="1"):
    return (f"sample {label} test_en={test_en} test_sel={test_sel} pd={pd} q={q} done={done} "
            f"out_en={out_en} tap_en={tap_en} awake={awake}")


CLEAN = [
    line(),
    line(test_sel=1, out_en="0", tap_en="1"),
    line(test_sel=1, pd=1, out_en="0", awake="0"),
    line(test_en=0, pd=1, out_en="0", awake="0"),
    line(test_en=0, q="10100101", out_en="0"),
]


def test_clean_log_counts_zero():
    assert sequence.count_unknown(log(CLEAN, 0)) == 0


def test_one_x_bit_counts_one():
    lines = CLEAN + [line(test_en=0, q="1010x101", out_en="0")]
    assert sequence.count_unknown(log(lines, 1)) == 1


@pytest.mark.parametrize("output", ["done", "out_en", "tap_en", "awake"])
def test_floating_logic_output_counts_one(output):
    lines = CLEAN + [line("edge", **{output: "z"})]
    assert sequence.count_unknown(log(lines, 1)) == 1


def test_all_unknown_counts_every_bit():
    lines = CLEAN + [line(q="xxxxxxxx", done="x", out_en="x", tap_en="x", awake="x"),
                     line("edge", q="zzzzzzzz", done="z", out_en="z", tap_en="z", awake="z")]
    assert sequence.count_unknown(log(lines, 24)) == 24


def test_testbench_count_must_agree():
    lines = CLEAN + [line(test_en=0, q="1010x101", out_en="0")]
    with pytest.raises(SequenceError):
        sequence.count_unknown(log(lines, 0))


@pytest.mark.parametrize("name", ["test_en", "test_sel", "pd"])
def test_reset_in_one_state_only_raises(name):
    # every reset line with this input high is sampled after release instead
    lines = [raw.replace("sample reset", "sample released") if f"{name}=1" in raw else raw
             for raw in CLEAN]
    with pytest.raises(SequenceError, match=name):
        sequence.count_unknown(log(lines, 0))


@pytest.mark.parametrize("lines", [
    [],
    CLEAN,
    log(CLEAN, 0)[:-2],
    log(CLEAN + [line(q="0000000")], 0),
    log(CLEAN + [line().replace(" awake=1", "")], 0),
    log(CLEAN + [line().replace("test_sel=0 pd=0", "pd=0 test_sel=0")], 0),
    log(CLEAN + ["sample reset test_en=1 q=00000000 done=0"], 0),
    log(CLEAN + ["ERROR: something went wrong"], 0),
])
def test_missing_or_garbled_log_raises(lines):
    with pytest.raises(SequenceError):
        sequence.count_unknown(lines)
