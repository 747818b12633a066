# ----------------------------------------------------------------------------
# test_dc_post.py    Figures of the dc bench post script
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dc_post.py"
LSB = 1.2 / 256


def write_sweep(path, bump_lsb):
    lines = [f"{code} {(code + bump_lsb.get(code, 0.0)) * LSB:.12e}" for code in range(256)]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True, check=False)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_dnl_from_ladder_and_inl_from_output(tmp_path):
    # The ladder has one code 0.4 LSB low, so the steps into and out of it
    # read -0.4 and +0.4. The output has one code 0.3 LSB high in the INL
    # range. Swapping the two files would give other figures and codes.
    write_sweep(tmp_path / "ladder.txt", {100: -0.4})
    write_sweep(tmp_path / "output.txt", {150: +0.3})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["dnl_lsb"] == pytest.approx(0.4, abs=1e-5)
    assert values["dnl_worst_code"] in (100, 101)
    assert values["inl_lsb"] == pytest.approx(0.3, abs=1e-5)
    assert values["inl_worst_signed"] == pytest.approx(0.3, abs=1e-5)
    assert values["inl_worst_code"] == 150


def test_negative_inl_keeps_its_sign(tmp_path):
    write_sweep(tmp_path / "ladder.txt", {})
    write_sweep(tmp_path / "output.txt", {200: -0.6})
    values = figures(run_post(tmp_path).stdout)
    assert values["inl_lsb"] == pytest.approx(0.6, abs=1e-5)
    assert values["inl_worst_signed"] == pytest.approx(-0.6, abs=1e-5)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_output_file_fails(tmp_path):
    write_sweep(tmp_path / "ladder.txt", {})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout
    assert "output.txt" in result.stderr


def test_truncated_ladder_sweep_fails(tmp_path):
    write_sweep(tmp_path / "ladder.txt", {})
    write_sweep(tmp_path / "output.txt", {})
    lines = (tmp_path / "ladder.txt").read_text().splitlines()[:200]
    (tmp_path / "ladder.txt").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unset_run_folder_fails():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ----------------------------------------------------------------------------
# Ladder bench
# ----------------------------------------------------------------------------

def run_ladder_post(folder):
    environment = dict(os.environ)
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), "--ladder"], env=environment,
                          capture_output=True, text=True, check=False)


def test_ladder_mode_reads_the_ladder_alone(tmp_path):
    write_sweep(tmp_path / "ladder.txt", {64: +0.35})
    result = run_ladder_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["dnl_lsb"] == pytest.approx(0.35, abs=1e-5)
    assert values["dnl_worst_code"] in (64, 65)
    assert "inl_lsb" not in values


def test_ladder_mode_missing_sweep_fails(tmp_path):
    write_sweep(tmp_path / "output.txt", {})
    result = run_ladder_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ladder.txt" in result.stderr
