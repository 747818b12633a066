# ----------------------------------------------------------------------------
# test_linearity.py    Known answers and bad inputs for the linearity code
# ----------------------------------------------------------------------------

import random
import subprocess
import sys
from pathlib import Path

import pytest

from gilrung import linearity

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

LSB = 1.2 / 256
EXACT = 1e-9


# ----------------------------------------------------------------------------
# Sweep builders
# ----------------------------------------------------------------------------

def sweep_from_steps(step_lsb):
    """Pairs for codes 0..255 from a step size (in LSB) for each code 1..255."""
    voltage = 0.0
    pairs = [(0, 0.0)]
    for code in range(1, 256):
        voltage += step_lsb.get(code, 1.0) * LSB
        pairs.append((code, voltage))
    return pairs


def sweep_from_bumps(bump_lsb):
    """An ideal ramp with single codes moved off it by a number of LSB."""
    return [(code, (code + bump_lsb.get(code, 0.0)) * LSB) for code in range(256)]


def shuffled(pairs, seed=11):
    copy = list(pairs)
    random.Random(seed).shuffle(copy)
    return copy


# ----------------------------------------------------------------------------
# DNL known answers
# ----------------------------------------------------------------------------

def test_doubled_step_gives_dnl_plus_one():
    # The doubled step is paid back by two half steps, so the endpoints keep
    # an exact LSB and the doubled step reads exactly +1.
    result = linearity.measure(sweep_from_steps({100: 2.0, 30: 0.5, 200: 0.5}))
    assert result.dnl.worst_code == 100
    assert result.dnl.worst == pytest.approx(1.0, abs=EXACT)
    assert result.dnl_lsb == pytest.approx(1.0, abs=EXACT)
    assert result.dnl.values[30] == pytest.approx(-0.5, abs=EXACT)
    assert result.dnl.values[101] == pytest.approx(0.0, abs=EXACT)


def test_doubled_step_uses_measured_endpoints():
    # Alone, the doubled step stretches full scale to 256 steps, so the LSB
    # of the measured endpoints is 256/255 of the step.
    result = linearity.measure(sweep_from_steps({100: 2.0}))
    assert result.dnl.worst_code == 100
    assert result.dnl.worst == pytest.approx(2 * 255 / 256 - 1, abs=EXACT)
    assert result.dnl.values[5] == pytest.approx(-1 / 256, abs=EXACT)
    assert result.dnl.lsb == pytest.approx(256 * LSB / 255, abs=EXACT)


def test_negative_worst_is_reported_by_magnitude_with_sign():
    result = linearity.measure(sweep_from_steps({90: 0.2, 30: 1.4, 150: 1.4}))
    assert result.dnl.worst_code == 90
    assert result.dnl.worst == pytest.approx(-0.8, abs=EXACT)
    assert result.dnl_lsb == pytest.approx(0.8, abs=EXACT)
    assert not result.dnl_lsb <= 0.5


# ----------------------------------------------------------------------------
# Worst code picking
# ----------------------------------------------------------------------------

def test_worst_code_found_in_any_order():
    pairs = sweep_from_steps({100: 1.45, 200: 0.7, 40: 0.85})
    expected = linearity.measure(pairs)
    for arrival in (shuffled(pairs), shuffled(pairs, seed=5), pairs[::-1]):
        result = linearity.measure(arrival)
        assert result.dnl.worst_code == expected.dnl.worst_code == 100
        assert result.dnl.worst == pytest.approx(0.45, abs=EXACT)
        assert result.dnl.values == pytest.approx(expected.dnl.values, abs=EXACT)
        assert result.inl.worst_code == expected.inl.worst_code


@pytest.mark.parametrize("at_60, at_180, code, worst", [
    (+0.3, -0.4, 180, -0.4),
    (-0.3, +0.4, 180, +0.4),
    (+0.4, -0.3, 60, +0.4),
    (-0.4, +0.3, 60, -0.4),
])
def test_dnl_worst_by_absolute_value(at_60, at_180, code, worst):
    balance = -(at_60 + at_180)
    steps = {60: 1 + at_60, 180: 1 + at_180, 120: 1 + balance}
    for arrival in (sweep_from_steps(steps), shuffled(sweep_from_steps(steps))):
        result = linearity.measure(arrival)
        assert result.dnl.worst_code == code
        assert result.dnl.worst == pytest.approx(worst, abs=EXACT)
        assert result.dnl_lsb == pytest.approx(abs(worst), abs=EXACT)


@pytest.mark.parametrize("at_70, at_210, code, worst", [
    (+0.3, -0.4, 210, -0.4),
    (-0.3, +0.4, 210, +0.4),
    (+0.4, -0.3, 70, +0.4),
    (-0.4, +0.3, 70, -0.4),
])
def test_inl_worst_by_absolute_value(at_70, at_210, code, worst):
    pairs = sweep_from_bumps({70: at_70, 210: at_210})
    for arrival in (pairs, shuffled(pairs)):
        result = linearity.measure(arrival)
        assert result.inl.worst_code == code
        assert result.inl.worst == pytest.approx(worst, abs=EXACT)
        assert result.inl_lsb == pytest.approx(abs(worst), abs=EXACT)


# ----------------------------------------------------------------------------
# INL known answer
# ----------------------------------------------------------------------------

def bowed(height):
    # Parabola through codes 48 and 255 that would peak at 151.5, so codes
    # 151 and 152 sit a quarter step short of the full height.
    middle, half_width = 151.5, 103.5
    bumps = {code: height * (1 - ((code - middle) / half_width) ** 2)
             for code in range(48, 256)}
    return sweep_from_bumps(bumps)


@pytest.mark.parametrize("height", [+0.5, -0.5])
def test_bowed_transfer_inl(height):
    expected = height * (1 - (0.5 / 103.5) ** 2)
    result = linearity.measure(bowed(height))
    assert result.inl.worst_code == 151
    assert result.inl.worst == pytest.approx(expected, abs=EXACT)
    assert result.inl_lsb == pytest.approx(abs(expected), abs=EXACT)
    assert result.inl.lsb == pytest.approx(LSB, abs=EXACT)
    assert min(result.inl.values) == 48 and max(result.inl.values) == 255
    assert result.inl.values[48] == pytest.approx(0.0, abs=EXACT)
    assert result.inl.values[255] == pytest.approx(0.0, abs=EXACT)


def test_inl_range_is_used():
    # Codes below 48 lie off the line through 48 and 255 but outside the fit.
    pairs = sweep_from_bumps({10: 3.0, 100: 0.25})
    result = linearity.measure(pairs)
    assert result.inl.worst_code == 100
    assert result.inl.worst == pytest.approx(0.25, abs=EXACT)
    wide = linearity.measure(pairs, inl_from=0, inl_to=255)
    assert wide.inl.worst_code == 10
    assert wide.inl.worst == pytest.approx(3.0, abs=EXACT)


# ----------------------------------------------------------------------------
# Bit order
# ----------------------------------------------------------------------------

def weighted(weights):
    return [(code, sum(weights[bit] for bit in range(8) if code >> bit & 1) * LSB)
            for code in range(256)]


def test_binary_weights_pass():
    result = linearity.measure(weighted([1, 2, 4, 8, 16, 32, 64, 128]))
    assert result.bit_weights == pytest.approx([1, 2, 4, 8, 16, 32, 64, 128], abs=1e-6)
    assert result.dnl_lsb == pytest.approx(0.0, abs=EXACT)


def test_reversed_bit_order_is_caught():
    with pytest.raises(linearity.BitOrderError, match="reversed"):
        linearity.measure(weighted([128, 64, 32, 16, 8, 4, 2, 1]))


def test_swapped_top_bits_are_caught():
    with pytest.raises(linearity.BitOrderError, match="not ascending"):
        linearity.measure(weighted([1, 2, 4, 8, 16, 32, 128, 64]))


def test_reversed_bit_order_caught_in_any_order():
    with pytest.raises(linearity.BitOrderError):
        linearity.measure(shuffled(weighted([128, 64, 32, 16, 8, 4, 2, 1])))


# ----------------------------------------------------------------------------
# Bad sweeps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dropped", [[255], [0], [17], list(range(200, 256))])
def test_truncated_sweep_fails(dropped):
    pairs = [pair for pair in sweep_from_steps({}) if pair[0] not in dropped]
    with pytest.raises(linearity.MissingCodeError, match="truncated"):
        linearity.measure(pairs)


def test_duplicated_code_fails():
    pairs = sweep_from_steps({}) + [(128, 128 * LSB)]
    with pytest.raises(linearity.DuplicateCodeError, match="code 128"):
        linearity.measure(pairs)


@pytest.mark.parametrize("code", [256, -1, 1000])
def test_code_out_of_range_fails(code):
    pairs = sweep_from_steps({}) + [(code, 0.5)]
    with pytest.raises(linearity.CodeRangeError):
        linearity.measure(pairs)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "0.5", None, True])
def test_bad_voltage_fails(bad):
    pairs = sweep_from_steps({})
    pairs[40] = (40, bad)
    with pytest.raises(linearity.SweepValueError):
        linearity.measure(pairs)


@pytest.mark.parametrize("bad", [3.5, float("nan"), "7"])
def test_bad_code_fails(bad):
    pairs = sweep_from_steps({})
    pairs[7] = (bad, 7 * LSB)
    with pytest.raises(linearity.SweepValueError):
        linearity.measure(pairs)


def test_empty_sweep_fails():
    with pytest.raises(linearity.EmptySweepError):
        linearity.measure([])


def test_falling_output_fails():
    pairs = [(code, -voltage) for code, voltage in sweep_from_steps({})]
    with pytest.raises(linearity.SpanError):
        linearity.measure(pairs)


@pytest.mark.parametrize("inl_from, inl_to", [(255, 48), (48, 256), (-1, 255), (48, 48)])
def test_bad_inl_range_fails(inl_from, inl_to):
    with pytest.raises(linearity.CodeRangeError):
        linearity.measure(sweep_from_steps({}), inl_from=inl_from, inl_to=inl_to)


def test_errors_are_value_errors():
    with pytest.raises(ValueError):
        linearity.measure([])


# ----------------------------------------------------------------------------
# Sweep file
# ----------------------------------------------------------------------------

def test_ramp_file_reads():
    result = linearity.measure(linearity.read_sweep(CASES / "sweep_ramp.txt"))
    assert result.dnl_lsb == pytest.approx(0.0, abs=1e-6)
    assert result.inl_lsb == pytest.approx(0.0, abs=1e-6)
    assert result.dnl.lsb == pytest.approx(LSB, rel=1e-6)


def test_garbled_file_line_fails():
    with pytest.raises(linearity.SweepFormatError, match=":79:"):
        linearity.read_sweep(CASES / "sweep_garbled.txt")


def test_nan_in_file_fails():
    with pytest.raises(linearity.SweepValueError, match="not finite"):
        linearity.read_sweep(CASES / "sweep_nan.txt")


@pytest.mark.parametrize("line", [
    "12",
    "12 0.05 0.07",
    "12 0.05V",
    "1_2 0.05",
    "twelve 0.05",
    "",
    "Index v(out)",
])
def test_bad_line_fails(line):
    lines = ["0 0.0", line, "13 0.06"]
    with pytest.raises(linearity.SweepFormatError):
        linearity.parse_sweep(lines)


def test_comment_after_data_fails():
    with pytest.raises(linearity.SweepFormatError, match="comment"):
        linearity.parse_sweep(["0 0.0", "# late", "1 0.1"])


def test_header_only_file_fails():
    with pytest.raises(linearity.EmptySweepError):
        linearity.parse_sweep(["# code voltage"])


def test_simulator_codes_accepted():
    pairs = linearity.parse_sweep(["# code v(out)", "1.00000000e+00 4.6875e-03"])
    assert pairs == [(1.0, 4.6875e-03)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "gilrung.linearity", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_prints_figures():
    run = run_cli(CASES / "sweep_ramp.txt", "--inl-from", 48, "--inl-to", 255)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    figures = {name.strip(): value for name, value in figures.items()}
    assert float(figures["dnl_lsb"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["inl_lsb"]) == pytest.approx(0.0, abs=1e-6)
    assert int(figures["inl_worst_code"]) in range(48, 256)
    assert "dnl_worst_code" in figures and "dnl_worst" in figures


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_nan.txt", "no_such_sweep.txt"])
def test_cli_fails_on_bad_file(name):
    run = run_cli(CASES / name)
    assert run.returncode != 0
    assert run.stderr.startswith("error: ")
    assert "dnl_lsb" not in run.stdout


def test_cli_fails_on_bad_range():
    run = run_cli(CASES / "sweep_ramp.txt", "--inl-from", 255, "--inl-to", 48)
    assert run.returncode != 0
    assert "INL range" in run.stderr
