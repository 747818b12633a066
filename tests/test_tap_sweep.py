# ----------------------------------------------------------------------------
# test_tap_sweep.py    Tap DNL against the ladder's DNL
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sweeps"))

import tap_sweep  # noqa: E402
from printed import figures  # noqa: E402

LSB = 1.2 / 256


def ladder(bumps=None):
    # An ideal ramp with the given extra LSB on single codes
    bumps = bumps or {}
    return [(code, (code + bumps.get(code, 0.0)) * LSB) for code in range(256)]


def scaled(pairs, gain, bumps=None):
    bumps = bumps or {}
    return [(code, gain * (voltage + bumps.get(code, 0.0) * LSB)) for code, voltage in pairs]


def write_run(folder, ladder_pairs, pad_pairs, name="tt"):
    run = folder / "spec" / tap_sweep.BENCH / name
    run.mkdir(parents=True)
    for record, pairs in ((tap_sweep.LADDER_RECORD, ladder_pairs),
                          (tap_sweep.PAD_RECORD, pad_pairs)):
        (run / record).write_text("".join(f"{code} {voltage:.12e}\n" for code, voltage in pairs))
    return run


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_scaled_copy_has_no_difference():
    base = ladder({100: 0.1, 101: 0.04})
    result = tap_sweep.compare(base, scaled(base, 0.998))
    assert result.gain == pytest.approx(0.998, abs=1e-9)
    assert abs(result.difference) < 1e-9
    assert result.ladder.worst_code == 100
    assert result.pad.worst == pytest.approx(result.ladder.worst, abs=1e-9)


def test_bump_on_the_pad_is_found():
    # Code 200 raised by 0.03 LSB and code 201 by 0.01 LSB on the pad only:
    # DNL differs by +0.03 at 200, -0.02 at 201 and -0.01 at 202, and the
    # span and so the gain are unchanged.
    base = ladder({100: 0.1, 101: 0.04})
    result = tap_sweep.compare(base, scaled(base, 0.998, {200: 0.03, 201: 0.01}))
    assert result.difference_code == 200
    assert result.difference == pytest.approx(0.03, abs=1e-6)
    assert result.gain == pytest.approx(0.998, abs=1e-9)


def test_half_gain_is_read_as_half():
    base = ladder()
    assert tap_sweep.compare(base, scaled(base, 0.5)).gain == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("bumps, code, value", [
    ({50: 0.02, 180: -0.03}, 180, -0.03),
    ({50: -0.03, 180: 0.02}, 50, -0.03),
])
def test_largest_difference_in_either_order(bumps, code, value):
    # Each bump is a step held from its code up, which moves the span, so the
    # expected figures are less exact than a single-code bump.
    base = ladder()
    steps = {step: sum(size for start, size in bumps.items() if step >= start)
             for step in range(256)}
    pad = scaled(base, 1.0, steps)
    for pairs in (pad, list(reversed(pad))):
        result = tap_sweep.compare(base, pairs)
        assert result.difference_code == code
        assert result.difference == pytest.approx(value, abs=2e-4)


def test_summary_prints_the_figures(tmp_path, capsys):
    base = ladder({128: 0.2, 129: 0.05})
    write_run(tmp_path, base, scaled(base, 0.99, {64: 0.05, 65: 0.02}))
    assert tap_sweep.summarise(tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["run"] == "tt"
    assert float(values["dnl_vdac_off_lsb"]) == pytest.approx(0.2, abs=1e-3)
    assert values["dnl_vdac_off_code"] == "128"
    assert float(values["dnl_difference_lsb"]) == pytest.approx(0.05, abs=1e-4)
    assert values["dnl_difference_code"] == "64"
    assert float(values["gain"]) == pytest.approx(0.99, abs=1e-6)
    assert float(values["gain_error_pct"]) == pytest.approx(-1.0, abs=1e-4)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_no_run_fails(tmp_path, capsys):
    assert tap_sweep.summarise(tmp_path) != 0
    assert "no runs" in capsys.readouterr().err


@pytest.mark.parametrize("record", [tap_sweep.LADDER_RECORD, tap_sweep.PAD_RECORD])
def test_missing_record_fails(tmp_path, capsys, record):
    run = write_run(tmp_path, ladder(), ladder())
    (run / record).unlink()
    assert tap_sweep.summarise(tmp_path) != 0
    assert record in capsys.readouterr().err


@pytest.mark.parametrize("record", [tap_sweep.LADDER_RECORD, tap_sweep.PAD_RECORD])
def test_garbled_record_fails(tmp_path, capsys, record):
    run = write_run(tmp_path, ladder(), ladder())
    shutil.copy(CASES / "sweep_garbled.txt", run / record)
    assert tap_sweep.summarise(tmp_path) != 0
    assert capsys.readouterr().out == ""


def test_truncated_record_fails(tmp_path, capsys):
    write_run(tmp_path, ladder(), ladder()[:-1])
    assert tap_sweep.summarise(tmp_path) != 0
    assert "truncated" in capsys.readouterr().err


def test_second_run_without_record_fails(tmp_path):
    write_run(tmp_path, ladder(), ladder())
    (tmp_path / "spec" / tap_sweep.BENCH / "tt_temp_125").mkdir()
    assert tap_sweep.summarise(tmp_path) != 0
