# ----------------------------------------------------------------------------
# test_mismatch.py    Ladder mismatch summary
# ----------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "sweeps"))

import mismatch  # noqa: E402
from printed import figures  # noqa: E402

LSB = 1.2 / 256
CLOSE = 1e-9


def write_sample(folder, number, msb, other=0.0, corner="tt"):
    """A sample whose DNL is msb at code 128, other at code 100 and
    -(msb + other) at code 200, so that the span stays 255 LSB."""
    steps = {mismatch.MSB_CODE: 1.0 + msb, 100: 1.0 + other, 200: 1.0 - msb - other}
    run = folder / "spec" / "ladder" / f"{corner}_sample_{number}"
    run.mkdir(parents=True)
    voltage = 0.0
    lines = [f"{0:.10e} {voltage:.12e}"]
    for code in range(1, 256):
        voltage += steps.get(code, 1.0) * LSB
        lines.append(f"{code:.10e} {voltage:.12e}")
    (run / mismatch.RECORD).write_text("\n".join(lines) + "\n")
    return run


def write_set(folder, values):
    for number, value in enumerate(values, start=1):
        if isinstance(value, tuple):
            write_sample(folder, number, *value)
        else:
            write_sample(folder, number, value)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_set_gives_exact_mean_and_sigma(tmp_path, capsys):
    write_set(tmp_path, [-0.05, 0.05, 0.15])
    assert mismatch.summarise(tmp_path, 3, "test") == 0
    values = figures(capsys.readouterr().out)
    assert int(values["samples"]) == 3
    assert float(values["dnl128_mean_lsb"]) == pytest.approx(0.05, abs=1e-6)
    assert float(values["dnl128_sigma_lsb"]) == pytest.approx(0.1, abs=1e-6)
    assert float(values["dnl128_worst_lsb"]) == pytest.approx(0.15, abs=1e-6)
    assert int(values["dnl128_worst_sample"]) == 3
    assert float(values["dnl_mean_lsb"]) == pytest.approx(0.25 / 3, abs=1e-6)
    assert float(values["dnl_sigma_lsb"]) == pytest.approx(0.1 / math.sqrt(3), abs=1e-6)
    assert float(values["dnl_worst_lsb"]) == pytest.approx(0.15, abs=1e-6)


def test_sample_reads_signed_msb_step(tmp_path):
    run = write_sample(tmp_path, 1, -0.12, other=0.02)
    sample = mismatch.read_sample(1, run)
    assert sample.msb == pytest.approx(-0.12, abs=CLOSE)
    assert sample.worst == pytest.approx(0.12, abs=CLOSE)
    assert sample.worst_code == mismatch.MSB_CODE


def test_worst_dnl_away_from_msb(tmp_path):
    # Code 200 carries -(0.05 + 0.2), more than code 128 or code 100.
    run = write_sample(tmp_path, 1, 0.05, other=0.2)
    sample = mismatch.read_sample(1, run)
    assert sample.msb == pytest.approx(0.05, abs=CLOSE)
    assert sample.worst == pytest.approx(0.25, abs=CLOSE)
    assert sample.worst_code == 200


def test_normal_yield_known_values():
    assert mismatch.normal_yield(0.0, 0.25, 0.5) == pytest.approx(0.954499736, abs=1e-9)
    assert mismatch.normal_yield(0.0, 0.25, 0.25) == pytest.approx(0.682689492, abs=1e-9)
    # An offset mean loses more on its own side.
    expected = 1.0 - 0.5 * math.erfc(1.0 / math.sqrt(2)) - 0.5 * math.erfc(3.0 / math.sqrt(2))
    assert mismatch.normal_yield(0.1, 0.1, 0.2) == pytest.approx(expected, abs=1e-12)
    assert mismatch.normal_yield(-0.1, 0.1, 0.2) == pytest.approx(expected, abs=1e-12)


def test_yields_printed_from_the_msb_spread(tmp_path, capsys):
    write_set(tmp_path, [-0.05, 0.05, 0.15])
    assert mismatch.summarise(tmp_path, 3, "test") == 0
    output = capsys.readouterr().out
    values = figures(output)
    for limit in mismatch.LIMITS:
        name = mismatch.limit_label(limit)
        expected = mismatch.normal_yield(float(values["dnl128_mean_lsb"]),
                                         float(values["dnl128_sigma_lsb"]), limit)
        assert float(values[f"yield_{name}_lsb"]) == pytest.approx(expected, abs=1e-6)
    assert int(values["within_0p50_lsb_samples"]) == 3
    assert "normal" in output


@pytest.mark.parametrize("position", ["first", "middle", "last"])
def test_worst_found_in_any_order(tmp_path, capsys, position):
    # Twelve samples, so that sample_10 sorts ahead of sample_2 by name
    values = [0.01 * number for number in range(11)]
    index = {"first": 0, "middle": 5, "last": 11}[position]
    values.insert(index, (-0.3, 0.0))
    values[(index + 3) % 12] = (0.02, 0.4)
    write_set(tmp_path, values)
    assert mismatch.summarise(tmp_path, 12, "test") == 0
    result = figures(capsys.readouterr().out)
    assert float(result["dnl128_worst_lsb"]) == pytest.approx(-0.3, abs=1e-6)
    assert int(result["dnl128_worst_sample"]) == index + 1
    assert float(result["dnl_worst_lsb"]) == pytest.approx(0.42, abs=1e-6)
    assert int(result["dnl_worst_sample"]) == (index + 3) % 12 + 1


def test_other_runs_are_named_and_left_out(tmp_path, capsys):
    write_set(tmp_path, [0.1, 0.2])
    write_sample(tmp_path, "x", 0.45, corner="temp_125").rename(
        tmp_path / "spec" / "ladder" / "tt_temp_125")
    assert mismatch.summarise(tmp_path, 2, "test") == 0
    output = capsys.readouterr().out
    assert float(figures(output)["dnl128_worst_lsb"]) == pytest.approx(0.2, abs=1e-6)
    assert "not read: tt_temp_125" in output


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_garbled_record_fails(tmp_path, capsys):
    write_set(tmp_path, [0.1, 0.2, 0.3])
    shutil.copy(CASES / "sweep_garbled.txt",
                tmp_path / "spec" / "ladder" / "tt_sample_2" / mismatch.RECORD)
    assert mismatch.summarise(tmp_path, 3, "test") != 0
    assert "sample 2" in capsys.readouterr().err


def test_short_sweep_fails(tmp_path, capsys):
    write_set(tmp_path, [0.1, 0.2, 0.3])
    record = tmp_path / "spec" / "ladder" / "tt_sample_3" / mismatch.RECORD
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[:200]) + "\n")
    assert mismatch.summarise(tmp_path, 3, "test") != 0
    error = capsys.readouterr().err
    assert "sample 3" in error
    assert "truncated" in error


def test_missing_record_fails(tmp_path, capsys):
    write_set(tmp_path, [0.1, 0.2, 0.3])
    (tmp_path / "spec" / "ladder" / "tt_sample_1" / mismatch.RECORD).unlink()
    assert mismatch.summarise(tmp_path, 3, "test") != 0
    assert "sample 1" in capsys.readouterr().err


def test_missing_sample_folder_fails(tmp_path, capsys):
    write_set(tmp_path, [0.1, 0.2, 0.3])
    shutil.rmtree(tmp_path / "spec" / "ladder" / "tt_sample_2")
    assert mismatch.summarise(tmp_path, 3, "test") != 0
    assert "(sample 2)" in capsys.readouterr().err


def test_fewer_samples_than_asked_fail(tmp_path, capsys):
    write_set(tmp_path, [0.1, 0.2, 0.3])
    assert mismatch.summarise(tmp_path, 300, "test") != 0
    assert "297 of 300" in capsys.readouterr().err


def test_more_samples_than_asked_fail(tmp_path, capsys):
    write_set(tmp_path, [0.1, 0.2, 0.3])
    assert mismatch.summarise(tmp_path, 2, "test") != 0
    assert "3 tt sample folders" in capsys.readouterr().err


def test_odd_sample_name_fails(tmp_path, capsys):
    write_set(tmp_path, [0.1, 0.2])
    (tmp_path / "spec" / "ladder" / "tt_sample_two").mkdir()
    assert mismatch.summarise(tmp_path, 2, "test") != 0
    assert "not a whole number" in capsys.readouterr().err


def test_no_run_folder_fails(tmp_path, capsys):
    assert mismatch.summarise(tmp_path, 3, "test") != 0
    assert "no run folder" in capsys.readouterr().err


def test_one_sample_is_too_few(tmp_path, capsys):
    write_set(tmp_path, [0.1])
    assert mismatch.summarise(tmp_path, 1, "test") != 0
    assert "at least 2" in capsys.readouterr().err


def test_command_line_fails_on_a_short_run(tmp_path, capsys):
    write_set(tmp_path, [0.1, 0.2])
    assert mismatch.main([str(tmp_path), "--samples", "3"]) != 0
    assert mismatch.main([str(tmp_path), "--samples", "2"]) == 0
