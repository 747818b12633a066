# ----------------------------------------------------------------------------
# test_cost.py    Cost table of a sign-off run
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from gilrung.cost import CostError, collect, main, summarise

START = 1_800_000_000


def write_run(root, relative, span, rows=(), fallbacks=0, deck=True, extra=""):
    """A run folder whose log was written span seconds after its command: a
    deck's run.log, or a command bench's command.log."""
    folder = Path(root) / relative
    folder.mkdir(parents=True)
    if deck:
        (folder / "run.sp").write_text("* deck\n")
    name = "run.log" if deck else "command.log"
    command = folder / f"{name}.cmd"
    command.write_text("ngspice -b run.sp\n")
    lines = ["Circuit: * run"]
    lines += ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"] * fallbacks
    lines += [f"No. of Data Rows : {count}" for count in rows]
    log = folder / name
    log.write_text("\n".join(lines) + "\n" + extra)
    os.utime(command, (START, START))
    os.utime(log, (START + span, START + span))
    return folder


def table(root):
    header, rows, total = summarise(collect(root))
    return {(row[0], row[1]): dict(zip(header, row)) for row in rows}, total


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spans", [(90, 30), (30, 90)])
def test_known_spans_either_order(tmp_path, spans):
    first, second = spans
    write_run(tmp_path, "whole/spec/dc/tt_temp_-40", first, rows=[256], fallbacks=2)
    write_run(tmp_path, "whole/spec/dc/tt_temp_125", second, rows=[256], fallbacks=5)
    write_run(tmp_path, "whole/spec/settle/tt", 60, rows=[100, 20])
    figures, total = table(tmp_path)
    dc = figures[("whole", "dc")]
    assert dc["Runs"] == 2
    assert dc["Minutes"] == "2.0"
    assert dc["Longest (s)"] == "90"
    assert dc["Longest run"] == ("spec/dc/tt_temp_-40" if first > second else "spec/dc/tt_temp_125")
    assert dc["Rows kept"] == "512"
    assert dc["Gmin fallbacks"] == 7
    assert figures[("whole", "settle")]["Rows kept"] == "120"
    assert figures[("all", "all")]["Minutes"] == "3.0"
    assert figures[("all", "all")]["Longest run"] == "whole/" + dc["Longest run"]
    assert total == 180


def test_faults_are_one_group(tmp_path):
    write_run(tmp_path, "whole/faults/miller_cap_slip", 45, deck=False)
    write_run(tmp_path, "whole/faults/miller_cap_slip/run/spec/settle/tt", 40, rows=[10])
    write_run(tmp_path, "whole/faults/startup_leg_open/spec/startup/tt", 20, rows=[5], fallbacks=1)
    write_run(tmp_path, "whole/spec/settle/tt", 30, rows=[10])
    figures, _ = table(tmp_path)
    assert figures[("whole", "faults")]["Runs"] == 2
    assert figures[("whole", "faults")]["Minutes"] == "1.0"
    assert figures[("whole", "faults")]["Gmin fallbacks"] == 1
    assert figures[("whole", "settle")]["Runs"] == 1


def test_command_without_analysis(tmp_path):
    write_run(tmp_path, "whole/spec/sequencer/none", 12, deck=False)
    figures, _ = table(tmp_path)
    assert figures[("whole", "sequencer")]["Rows kept"] == "none"


def test_sub_logs_of_a_command(tmp_path):
    folder = write_run(tmp_path, "whole/spec/model/tt", 12, deck=False, rows=[256])
    (folder / "model_sweep.log").write_text("Note: Starting true gmin stepping\nNo. of Data Rows : 400\n")
    figures, _ = table(tmp_path)
    assert figures[("whole", "model")]["Rows kept"] == "656"
    assert figures[("whole", "model")]["Gmin fallbacks"] == 1


# ----------------------------------------------------------------------------
# Logs that cannot be read fail
# ----------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    folder = write_run(tmp_path, "whole/spec/dc/tt", 10, rows=[256])
    (folder / "run.log").unlink()
    with pytest.raises(CostError, match="run.log is missing"):
        collect(tmp_path)
    assert main([str(tmp_path)]) == 1


def test_missing_command_log_fails(tmp_path):
    folder = write_run(tmp_path, "whole/spec/model/tt", 10, deck=False)
    (folder / "command.log").unlink()
    with pytest.raises(CostError, match="command.log is missing"):
        collect(tmp_path)


def test_garbled_rows_fail(tmp_path):
    write_run(tmp_path, "whole/spec/dc/tt", 10, extra="No. of Data Rows : 2x6\n")
    with pytest.raises(CostError, match="unreadable line"):
        collect(tmp_path)


def test_deck_log_without_analysis_fails(tmp_path):
    write_run(tmp_path, "whole/spec/dc/tt", 10, extra="Error: no such vector\n")
    with pytest.raises(CostError, match="holds no analysis"):
        collect(tmp_path)


def test_empty_or_missing_root_fails(tmp_path):
    with pytest.raises(CostError, match="no run folders"):
        collect(tmp_path)
    assert main([str(tmp_path / "absent")]) == 1
