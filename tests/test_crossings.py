# ----------------------------------------------------------------------------
# test_crossings.py    Crossing runner plan, output reading and table
# ----------------------------------------------------------------------------

import csv
import sys
from collections import Counter
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import crossings  # noqa: E402

with open(ROOT / crossings.CONFIG, "rb") as handle:
    CONFIG = tomllib.load(handle)
SETTINGS = {corner["name"]: corner for corner in CONFIG["corner"]}
ROWS = {row["name"]: row for row in CONFIG["spec"]}


def finished(run, stdout, values=()):
    crossings.read_output(run, stdout)
    for name, value, unit in values:
        run.values[name] = (value, unit)
    run.why = crossings.reason(run)
    return run


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_every_row_and_crossing_is_configured():
    for names in crossings.ROWS.values():
        for name in names:
            assert name in ROWS
    for corner in crossings.CROSSINGS:
        assert corner in SETTINGS
    benches = {bench["name"] for bench in CONFIG["bench"]}
    assert set(crossings.ROWS) <= benches
    assert set(crossings.ORDER) == set(crossings.ROWS)


def test_ladder_is_the_merged_extraction_of_the_signoff_configuration():
    with open(ROOT / "signoff" / "gilrung.toml", "rb") as handle:
        signoff = tomllib.load(handle)
    ladder = [cell for cell in CONFIG["cell"] if cell["name"] == "gilrung_ladder"]
    reference = [cell for cell in signoff["cell"] if cell["name"] == "gilrung_ladder"]
    assert ladder == reference
    assert crossings.ladder_netlist(CONFIG) == "build/merged/gilrung_ladder.spice"


def test_vref_dip_row_matches_the_own_row():
    assert ROWS["vref_dip"]["figure"] == "settle.vref_excursion_mv"
    assert ROWS["vref_dip"]["max"] == 60


def test_power_rows_match_the_own_rows():
    with open(ROOT / "signoff" / "gilrung.toml", "rb") as handle:
        own = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    for bench in ("power", "powerdown", "supply_order"):
        for name in crossings.ROWS[bench]:
            for key in ("figure", "cell", "min", "max", "unit"):
                assert ROWS[name].get(key) == own[name].get(key), (name, key)

            # supply and temperature come from the run, parameters from the row
            sweep = {key: value for key, value in own[name].get("at", {}).items()
                     if key not in ("vdd", "vdd_lv", "temp")}
            assert ROWS[name].get("at", {}) == sweep, name


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_plan_adds_the_row_conditions():
    runs = crossings.plan(crossings.CROSSINGS, list(crossings.ROWS), SETTINGS)
    labels = {(run.corner, run.label) for run in runs}

    # the level shifter's own condition is sf and fs's own
    assert ("sf_cold_high", "lshift_row") not in labels
    assert ("ss_cold_typ", "lshift_row") in labels

    # pad and tap at 125 C only where the crossing is cold
    assert ("ff_hot_low", "pad_hot") not in labels
    assert ("ff_slowpass_cold", "pad_hot") in labels
    assert ("ss_fastpass_hot", "tap_hot") not in labels
    assert ("ss_cold_typ", "tap_hot") in labels

    assert sum(run.bench == "startup" for run in runs) == 2 * len(crossings.CROSSINGS)
    assert len({run.folder for run in runs}) == len(runs)


def planned(corner, bench):
    return {run.label: (run.at, run.rows) for run in crossings.plan([corner], [bench], SETTINGS)}


def test_tap_runs_like_the_pad():
    assert planned("sf_cold_high", "tap") == {"tap": ({}, ["tap"]),
                                              "tap_hot": ({"temp": 125}, ["tap"])}
    assert planned("ff_hot_low", "tap") == {"tap": ({}, ["tap"])}


def test_power_down_current_at_125_c_comes_from_its_own_run():
    assert planned("ss_cold_typ", "powerdown") == {
        "powerdown":     ({}, ["pd_current", "pd_out", "wake"]),
        "powerdown_hot": ({"temp": 125}, ["pd_current_hot"]),
    }
    assert planned("ss_fastpass_hot", "powerdown") == {
        "powerdown": ({}, ["pd_current", "pd_current_hot", "pd_out", "wake"]),
    }


def test_supply_order_runs_each_sequence():
    assert planned("fs_cold_high", "supply_order") == {
        "supply_order_1": ({"sequence": 1},
                           ["supply_order_vref", "supply_order_out", "supply_order_current"]),
        "supply_order_2": ({"sequence": 2}, ["supply_order_out", "supply_order_current"]),
        "supply_order_3": ({"sequence": 3}, ["supply_order_out", "supply_order_current"]),
    }


def test_power_runs_each_ramp_and_the_release_case():
    assert planned("ff_hot_low", "power") == {
        "power_1u":  ({"tramp": "1u"}, ["power_detect", "power_threshold"]),
        "power_1m":  ({"tramp": "1m"}, ["power_detect"]),
        "power_row": ({"tramp": "1u", "vdd": 3.6, "vdd_lv": 1.08, "temp": -40},
                      ["power_release"]),
    }

    # the release case is this crossing's own
    assert planned("ff_slowpass_cold", "power") == {
        "power_1u": ({"tramp": "1u"}, ["power_detect", "power_threshold", "power_release"]),
        "power_1m": ({"tramp": "1m"}, ["power_detect"]),
    }


def test_every_row_is_read_at_every_crossing():
    runs = crossings.plan(crossings.CROSSINGS, list(crossings.ROWS), SETTINGS)
    every = {name for names in crossings.ROWS.values() for name in names}
    for corner in crossings.CROSSINGS:
        served = Counter(name for run in runs if run.corner == corner for name in run.rows)
        assert set(served) == every
        assert served["pd_current_hot"] == served["power_release"] == 1
        assert served["supply_order_vref"] == served["power_threshold"] == 1
        assert served["supply_order_out"] == served["supply_order_current"] == 3
        assert served["power_detect"] == served["startup"] == 2


def test_wake_is_read_slow_at_low_supply_and_cold():
    runs = crossings.plan(crossings.CROSSINGS, ["powerdown"], SETTINGS)
    slow = [run for run in runs if "wake" in run.rows
            and SETTINGS[run.corner]["process"] == "ss"
            and SETTINGS[run.corner]["vdd"] == 2.7
            and run.at.get("temp", SETTINGS[run.corner]["temp"]) == -40]
    assert [(run.corner, run.label) for run in slow] == [("ss_cold_typ", "powerdown")]


def test_start_order_puts_the_longest_benches_first():
    runs = crossings.plan(["ss_cold_typ"], list(crossings.ROWS), SETTINGS)
    ordered = crossings.start_order(runs)
    benches = [run.bench for run in ordered]
    assert ordered[0].bench == "pad"
    assert benches.index("dc") < benches.index("loop")
    assert benches.index("supply_order") < benches.index("power")
    assert benches.index("powerdown") < benches.index("startup")


def test_command_runs_one_core_and_sets_the_condition():
    run = crossings.Run("ss_cold_typ", "pad", "pad_hot", "125 C", {"temp": 125})
    words = run.command(crossings.CONFIG)
    assert words[words.index("-j") + 1] == "1"
    assert words[-2:] == ["--at", "temp=125"]

    run = crossings.plan(["ss_cold_typ"], ["power"], SETTINGS)[-1]
    words = run.command(crossings.CONFIG)
    assert run.label == "power_row"
    assert [words[index + 1] for index, word in enumerate(words) if word == "--at"] == [
        "tramp=1u", "vdd=3.6", "vdd_lv=1.08", "temp=-40"]


def test_missing_deck_stops_before_any_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "sweeps").mkdir()
    (tmp_path / crossings.CONFIG).write_text((ROOT / crossings.CONFIG).read_text())
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    assert crossings.main(["--benches", "powerdown", "--no-doc"]) == 2
    assert "no deck benches/powerdown.sp" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

MET = """\
settle ss_cold_typ: settle_us=0.61, vref_excursion_mv=21.5, glitch_nvs=0.4
row settle, met on the schematic: 0.61 us (at most 1.5) at ss_cold_typ
row vref_dip, met on the schematic: 21.5 mV (at most 60) at ss_cold_typ
Not a sign-off. Schematic of gilrung_lshift; runs in build/crossings/ss_cold_typ/settle/spec
"""

QUIT = """\
dc ss_cold_typ: ngspice: exit code 1; see build/crossings/ss_cold_typ/dc/spec/dc/ss_cold_typ/run.log
row dnl, not measured: 1 of 1 runs gave no value: at ss_cold_typ, ngspice: exit code 1; see x/run.log
"""


def test_met_run_keeps_its_figures():
    run = crossings.Run("ss_cold_typ", "settle", "settle", "own")
    finished(run, MET, [("settle", "0.61", "us"), ("vref_dip", "21.5", "mV")])
    assert not run.failed
    assert run.printed["glitch_nvs"] == "0.4"
    assert run.status["vref_dip"] == "met on the schematic"
    assert crossings.row_status(run, "settle") == "met on the schematic"
    assert crossings.unmet([run]) == []


def test_shortened_figure_list_is_read_from_the_logs(tmp_path):
    run = crossings.Run("ff_hot_low", "dc", "dc", "own")
    crossings.read_output(run, "dc ff_hot_low: dnl_lsb=0.04, offset48_mv=-0.6 and 12 more\n")
    assert run.errors == []
    assert run.printed == {"dnl_lsb": "0.04", "offset48_mv": "-0.6"}

    log = tmp_path / "spec" / "dc" / "ff_hot_low" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("dnl_lsb = 0.040001\ninl_worst_signed = -0.077922\n")
    crossings.read_logs(run, tmp_path)
    assert run.printed["dnl_lsb"] == "0.04"
    assert run.printed["inl_worst_signed"] == "-0.077922"


def test_run_with_no_figure_is_failed_with_its_reason(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    run = crossings.Run("ss_cold_typ", "dc", "dc", "own")
    log = tmp_path / run.folder / "spec" / "dc" / "ss_cold_typ" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Circuit: dc\nsweep_error: the sweep stopped before its last step\n")

    finished(run, QUIT)
    assert run.failed
    assert "exit code 1" in run.why
    assert "sweep_error: the sweep stopped before its last step" in run.why
    assert crossings.row_status(run, "dnl").startswith("failed: ")
    assert {name for _, name in crossings.unmet([run])} == {"dnl", "inl", "gate_rail"}


def test_run_that_printed_nothing_is_failed():
    run = crossings.Run("ff_hot_low", "loop", "loop", "own", returncode=2)
    run.why = crossings.reason(run, "Traceback\nRuntimeError: boom\n")
    assert run.failed
    assert run.why == "RuntimeError: boom"


def test_run_is_judged_on_its_own_rows_alone():
    own, hot = crossings.plan(["ss_cold_typ"], ["powerdown"], SETTINGS)
    for run, current in ((own, "0.4"), (hot, "0.7")):
        lines = [f"row {name}, met on the schematic: {current} uA (at most 1) at ss_cold_typ"
                 for name in ("pd_current", "pd_current_hot")]
        finished(run, "\n".join(lines) + "\n",
                 [("pd_current", current, "uA"), ("pd_current_hot", current, "uA")])

    # the own run's figure for the hot row was taken at -40 C, so it is not read
    least = crossings.least_margins([own, hot], ROWS)
    assert least["pd_current_hot"][3] is hot
    assert least["pd_current_hot"][0] == pytest.approx(0.3)
    assert least["pd_current"][3] is own

    # the own run still misses pd_out and wake, and the hot run misses nothing
    assert own.failed and not hot.failed
    assert [name for _, name in crossings.unmet([own, hot])] == ["pd_out", "wake"]


def test_missing_sequence_row_fails():
    first, second, _ = crossings.plan(["ss_cold_typ"], ["supply_order"], SETTINGS)
    finished(second, "row supply_order_current, met on the schematic: 0.2 uA (at most 1)\n",
             [("supply_order_current", "0.2", "uA")])
    assert second.failed
    assert [name for _, name in crossings.unmet([second])] == ["supply_order_out"]

    finished(first, "row supply_order_out, met on the schematic: 1 mV (at most 10)\n"
                    "row supply_order_current, met on the schematic: 0.2 uA (at most 1)\n",
             [("supply_order_out", "1", "mV"), ("supply_order_current", "0.2", "uA")])
    assert first.failed
    assert [name for _, name in crossings.unmet([first])] == ["supply_order_vref"]


def test_missing_release_fails_in_its_own_run():
    runs = {run.label: run for run in crossings.plan(["ss_cold_typ"], ["power"], SETTINGS)}
    row = runs["power_row"]
    finished(row, "row power_detect, met on the schematic: 99.8 % (at least 90)\n",
             [("power_detect", "99.8", "%")])
    assert row.failed
    assert [name for _, name in crossings.unmet([row])] == ["power_release"]
    assert crossings.margin("0.95", ROWS["power_threshold"]) == pytest.approx(-0.05)
    assert crossings.margin("0.45", ROWS["power_threshold"]) == pytest.approx(-0.05)


def test_missed_row_is_not_failed_but_unmet():
    run = crossings.Run("ff_hot_low", "settle", "settle", "own", returncode=1)
    finished(run, "row vref_dip, missed on the schematic: 75 mV (at most 60) at ff_hot_low\n"
                  "row settle, met on the schematic: 0.3 us (at most 1.5) at ff_hot_low\n",
             [("settle", "0.3", "us"), ("vref_dip", "75", "mV")])
    assert not run.failed
    assert [name for _, name in crossings.unmet([run])] == ["vref_dip"]
    assert crossings.margin("75", ROWS["vref_dip"]) == pytest.approx(-15)
    assert crossings.margin("57", ROWS["pm"]) == pytest.approx(2)
    assert crossings.margin("nan", ROWS["pm"]) is None
    assert crossings.margin("none", ROWS["pm"]) is None


def test_cells_name_the_extracted_ladder(tmp_path):
    run = crossings.Run("ss_cold_typ", "lshift", "lshift", "own")
    cells = tmp_path / "spec" / "lshift" / "ss_cold_typ" / "cells.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("* The cells of bench lshift\n"
                     "* gilrung_ladder, extracted by the project\n"
                     "* gilrung_ladder\n.subckt gilrung_ladder vref vdac\n.ends gilrung_ladder\n"
                     "* sg13g2_buf_1\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n"
                     "* gilrung_lshift\n.subckt gilrung_lshift in u ub d vdd vdd_lv vss\n.ends\n")
    crossings.read_cells(run, tmp_path)
    ladder, schematics, logic = crossings.circuit(run, "xdrv din stim vdd_lv 0 sg13g2_buf_1\n",
                                                  CONFIG["library"]["cells"], "merged.spice")
    assert ladder == "extracted (merged.spice)"
    assert schematics == "lshift"
    assert logic == "stdcell input buffer"


def test_logic_form_follows_the_deck():
    for bench, form in [("dc", "stand-in"), ("settle", "synthesised"), ("pad", "RTL"),
                        ("loop", "none"), ("startup", "none"), ("powerdown", "synthesised"),
                        ("supply_order", "synthesised"), ("power", "none")]:
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert form in crossings.logic_form(text)


# ----------------------------------------------------------------------------
# Table and record
# ----------------------------------------------------------------------------

def test_failed_run_stays_in_the_table_and_record(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.rst")
    (tmp_path / crossings.OUT).mkdir(parents=True)

    good = crossings.Run("ss_cold_typ", "settle", "settle", "own", returncode=0, seconds=60)
    finished(good, MET, [("settle", "0.61", "us"), ("vref_dip", "21.5", "mV")])
    bad = crossings.Run("ss_cold_typ", "dc", "dc", "own", returncode=1, seconds=30)
    finished(bad, QUIT)
    runs = [good, bad]

    context = {"command": "python3 sweeps/crossings.py", "date": "today",
               "revision": ("abc123", []), "jobs": 3, "wall": 90}
    crossings.write_doc(runs, CONFIG, {"settle": "", "dc": ""}, context)
    text = crossings.DOC.read_text()
    assert "failed: ngspice: exit code 1" in text
    assert str(bad.folder) in text
    assert "abc123" in text and "clean tree" in text
    assert "vref_dip" in text

    crossings.write_record(runs)
    with open(tmp_path / crossings.RECORD, newline="") as handle:
        records = list(csv.DictReader(handle))
    assert len(records) == 5
    assert [record["status"].startswith("failed") for record in records].count(True) == 3


def test_power_down_runs_at_the_locked_slow_and_fast_corners():
    runs = crossings.locked_runs(crossings.CROSSINGS, list(crossings.ROWS), SETTINGS)
    served = {(run.corner, row) for run in runs for row in run.rows}
    assert ("ss_cold", "wake") in served
    assert ("ff_hot", "pd_current") in served
    assert {run.bench for run in runs} == {"powerdown"}
    assert SETTINGS["ff_hot"]["res"] == "bcs" and SETTINGS["ff_hot"]["vdd"] == 3.6


def test_locked_runs_follow_the_bench_list():
    assert crossings.locked_runs(crossings.CROSSINGS, ["dc"], SETTINGS) == []
    runs = crossings.locked_runs(["ff_hot"], ["powerdown"], SETTINGS)
    assert {run.corner for run in runs} == {"ss_cold"}
