# ----------------------------------------------------------------------------
# test_termination.py    Termination sweep summary and netlist copy
# ----------------------------------------------------------------------------

import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import termination  # noqa: E402
from printed import figures  # noqa: E402

CASES = [(corner, temperature) for corner in termination.CORNERS
         for temperature in termination.TEMPERATURES]


def write_runs(folder, dnl, cases=CASES, corrections=(-0.2, 0.0, 0.2, 0.4)):
    for corner, temperature in cases:
        run = folder / "spec" / "termination" / f"{corner}_temp_{temperature}"
        run.mkdir(parents=True)
        with open(run / termination.RECORD, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "temp", "sample", "correction_um", "dnl_lsb",
                             "dnl_signed", "code", "dnl_msb"])
            for correction in corrections:
                value = dnl(corner, temperature, correction)
                writer.writerow([corner, temperature, "", f"{correction:.2f}", f"{value:.6f}",
                                 f"{value:+.6f}", 128, f"{-value:+.6f}"])


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_best_correction_minimises_the_worst_case(tmp_path, capsys):
    # tt alone is best at -0.2 um, but ff_hot at 125 C is worst everywhere
    # and has its minimum at +0.2 um, which must win.
    def dnl(corner, temperature, correction):
        if (corner, temperature) == ("ff_hot", 125.0):
            return 0.30 + abs(correction - 0.2)
        if corner == "tt":
            return 0.05 + 0.5 * abs(correction + 0.2)
        return 0.10
    write_runs(tmp_path, dnl)
    assert termination.summarise(tmp_path, "test") == 0
    values = figures(capsys.readouterr().out)
    assert float(values["best_correction_um"]) == pytest.approx(0.2)
    assert float(values["worst_dnl_best_lsb"]) == pytest.approx(0.30)
    assert float(values["worst_dnl_zero_lsb"]) == pytest.approx(0.50)
    assert float(values["worst_msb_dnl_best_lsb"]) == pytest.approx(0.30)


def test_worst_case_found_in_either_order(tmp_path, capsys):
    # The heavier case swaps between the first and the last run folder.
    def dnl(corner, temperature, correction):
        if (corner, temperature) == ("ff_hot", 125.0):
            return 0.20 + correction
        if (corner, temperature) == ("ss_cold", -40.0):
            return 0.20 - correction
        return 0.01
    write_runs(tmp_path, dnl)
    assert termination.summarise(tmp_path, "test") == 0
    values = figures(capsys.readouterr().out)
    assert float(values["best_correction_um"]) == pytest.approx(0.0)
    assert float(values["worst_dnl_best_lsb"]) == pytest.approx(0.20)


def test_zero_best_is_said_plainly(tmp_path, capsys):
    write_runs(tmp_path, lambda corner, temperature, correction: 0.1 + abs(correction))
    assert termination.summarise(tmp_path, "test") == 0
    assert "zero within the sweep step" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_case_fails(tmp_path, capsys):
    write_runs(tmp_path, lambda *case: 0.1, cases=CASES[:-1])
    assert termination.summarise(tmp_path, "test") != 0
    assert "ff_hot at 125 C" in capsys.readouterr().err


def test_run_without_record_fails(tmp_path, capsys):
    write_runs(tmp_path, lambda *case: 0.1)
    (tmp_path / "spec" / "termination" / "tt_temp_27.0").mkdir()
    assert termination.summarise(tmp_path, "test") != 0
    assert "tt_temp_27.0" in capsys.readouterr().err


def test_ragged_grid_fails(tmp_path):
    write_runs(tmp_path, lambda *case: 0.1, cases=CASES[:1], corrections=(0.0, 0.2))
    write_runs(tmp_path, lambda *case: 0.1, cases=CASES[1:], corrections=(0.0,))
    assert termination.summarise(tmp_path, "test") != 0


def test_empty_folder_fails(tmp_path):
    assert termination.summarise(tmp_path, "test") != 0


# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------

NETLIST = ".subckt gilrung_ladder a b\n.param termination_dl = 0\nr1 a b 1k\n.ends\n"


def test_copy_sets_the_correction():
    copy = termination.ladder_copy(NETLIST, -0.35)
    assert ".param termination_dl = -0.3500\n" in copy
    assert copy.count("termination_dl") == 1


def test_copy_without_parameter_fails():
    with pytest.raises(ValueError):
        termination.ladder_copy(NETLIST.replace(".param termination_dl = 0\n", ""), 0.1)


def test_copy_with_two_parameters_fails():
    with pytest.raises(ValueError):
        termination.ladder_copy(NETLIST + ".param termination_dl = 1\n", 0.1)


def test_worst_sample_counts(tmp_path, capsys):
    # A second mismatch sample of tt at -40 C is far worse at +0.4 um only,
    # so the best moves away from it, whichever folder is read first.
    write_runs(tmp_path, lambda corner, temperature, correction: 0.1 + abs(correction - 0.4))
    sample = tmp_path / "spec" / "termination" / "tt_temp_-40.0_sample_2"
    sample.mkdir()
    with open(sample / termination.RECORD, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp", "sample", "correction_um", "dnl_lsb", "dnl_signed",
                         "code", "dnl_msb"])
        for correction, value in ((-0.2, 0.1), (0.0, 0.1), (0.2, 0.1), (0.4, 0.9)):
            writer.writerow(["tt", -40.0, 2, f"{correction:.2f}", value, value, 128, value])
    assert termination.summarise(tmp_path, "test") == 0
    values = figures(capsys.readouterr().out)
    assert float(values["best_correction_um"]) == pytest.approx(0.2)
    assert float(values["worst_dnl_best_lsb"]) == pytest.approx(0.3)
