#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# termination.py    Ladder DNL against the termination-leg correction
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gilrung.linearity import LinearityError, measure, read_sweep  # noqa: E402
from gilrung.tables import rst_table  # noqa: E402

DECK = ROOT / "benches" / "ladder.sp"
RECORD = "termination.csv"

# Corrections in um. The optimum lies near +7 um, well beyond +-1 um,
# so 0.1 um steps over +-1 um are followed by 0.5 um steps to +10 um and
# 0.1 um steps again from +6 to +7.5 um.
NEAR_ZERO = [round(0.1 * step, 2) for step in range(-10, 11)]
WIDE = [round(0.5 * step, 2) for step in range(2, 21)]
NEAR_OPTIMUM = [round(0.1 * step, 2) for step in range(60, 76)]
CORRECTIONS = sorted(set(NEAR_ZERO) | set(WIDE) | set(NEAR_OPTIMUM))

# The MSB transition, where mismatch puts the largest DNL
MSB_CODE = 128

# Cases the summary needs: every locked corner at both temperature ends
CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPERATURES = [-40.0, 125.0]

PARAMETER = re.compile(r"^(\s*\.param\s+termination_dl\s*=\s*)(\S+)(.*)$", re.MULTILINE)


def label(correction):
    sign = "m" if correction < 0 else "p"
    return f"{sign}{abs(correction):.2f}".replace(".", "p")


# ----------------------------------------------------------------------------
# One corner and temperature, under signoff
# ----------------------------------------------------------------------------

def ladder_copy(netlist, correction):
    matches = PARAMETER.findall(netlist)
    if len(matches) != 1:
        raise ValueError(f"the ladder netlist holds {len(matches)} '.param termination_dl' "
                         f"lines, one is needed")
    return PARAMETER.sub(lambda match: f"{match.group(1)}{correction:.4f}{match.group(3)}",
                         netlist)


def bench_body():
    # Drop the title line, which the run deck writes itself
    lines = DECK.read_text().splitlines()
    return "\n".join(lines[1:]) + "\n"


def simulate(folder, header, netlist, correction):
    name = f"ladder_{label(correction)}"
    (folder / f"{name}.spice").write_text(ladder_copy(netlist, correction))
    (folder / f"{name}.sp").write_text(
        f"Gilrung termination sweep, correction {correction:+.2f} um\n"
        f".include {header}\n"
        f".include {name}.spice\n"
        + bench_body())

    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {correction:+.2f} um, see {log}")
    text = log.read_text(errors="replace")
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice reported an error at {correction:+.2f} um, see {log}")

    sweep = folder / "ladder.txt"
    result = measure(read_sweep(sweep))
    sweep.unlink()
    return result.dnl


def run_bench(corrections):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = os.environ["SIGNOFF_TEMP"]
        sample = os.environ.get("SIGNOFF_SEED", "")
    except KeyError as missing:
        print(f"termination: {missing} is not set, run it through signoff", file=sys.stderr)
        return 2

    netlist = Path(netlist_path).read_text()
    records = []
    try:
        for correction in corrections:
            dnl = simulate(folder, header, netlist, correction)
            records.append((correction, dnl))
            print(f"dnl_{label(correction)}_lsb = {dnl.magnitude:.6f}", flush=True)
    except (LinearityError, OSError, RuntimeError, ValueError) as error:
        print(f"termination: {error}", file=sys.stderr)
        return 1

    with open(folder / RECORD, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp", "sample", "correction_um", "dnl_lsb", "dnl_signed",
                         "code", "dnl_msb"])
        for correction, dnl in records:
            writer.writerow([corner, temperature, sample, f"{correction:.2f}",
                             f"{dnl.magnitude:.6f}",
                             f"{dnl.worst:+.6f}", dnl.worst_code,
                             f"{dnl.values[MSB_CODE]:+.6f}"])

    best, best_dnl = min(records, key=lambda record: record[1].magnitude)
    zero = dict(records)[0.0]
    print(f"dnl_zero_lsb = {zero.magnitude:.6f}")
    print(f"best_correction_um = {best:.2f}")
    print(f"dnl_best_lsb = {best_dnl.magnitude:.6f}")
    return 0


# ----------------------------------------------------------------------------
# Summary over every run
# ----------------------------------------------------------------------------

def summarise(folder, command, bench="termination", expected=None):
    # Each figure is the worst over the mismatch samples of its case, if any.
    table = {}
    msb = {}
    cases = []
    runs = sorted(path for path in Path(folder).glob(f"spec/{bench}/*") if path.is_dir())
    empty = [path.name for path in runs if not (path / RECORD).is_file()]
    if empty:
        print(f"termination: runs with no sweep record: {', '.join(empty)}", file=sys.stderr)
        return 1
    grids = {}
    for path in (run / RECORD for run in runs):
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
        grids[path.parent.name] = {float(record["correction_um"]) for record in records}
        for record in records:
            case = (record["corner"], float(record["temp"]))
            if case not in cases:
                cases.append(case)
            key = (case, float(record["correction_um"]))
            table[key] = max(table.get(key, 0.0), float(record["dnl_lsb"]))
            msb[key] = max(msb.get(key, 0.0), abs(float(record["dnl_msb"])))
    if not cases:
        print(f"termination: no sweep records under {folder}", file=sys.stderr)
        return 1

    if expected is None:
        expected = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    absent = [case for case in expected if case not in cases]
    if absent:
        print("termination: no sweep record for " + ", ".join(
            f"{corner} at {temperature:g} C" for corner, temperature in absent), file=sys.stderr)
        return 1
    cases = expected

    corrections = sorted({correction for _, correction in table})
    ragged = [name for name, grid in grids.items() if grid != set(corrections)]
    if ragged:
        print(f"termination: runs missing corrections: {', '.join(ragged)}", file=sys.stderr)
        return 1

    worst = {correction: max(table[(case, correction)] for case in cases)
             for correction in corrections}
    worst_msb = {correction: max(msb[(case, correction)] for case in cases)
                 for correction in corrections}
    best = min(corrections, key=lambda correction: worst[correction])
    nearest = sorted(corrections, key=lambda correction: abs(correction - best))[1:3]
    step = min(abs(correction - best) for correction in nearest)

    header = ["Correction (um)"] + [f"{corner}, {temp:g} C" for corner, temp in cases] + ["Worst", f"Code {MSB_CODE}"]
    rows = []
    for correction in corrections:
        rows.append([f"{correction:+.2f}"]
                    + [f"{table[(case, correction)]:.4f}" for case in cases]
                    + [f"{worst[correction]:.4f}", f"{worst_msb[correction]:.4f}"])
    print("\n".join(rst_table(header, rows)))

    print(f"best_correction_um = {best:+.2f}")
    print(f"worst_dnl_best_lsb = {worst[best]:.4f}")
    print(f"worst_dnl_zero_lsb = {worst[0.0]:.4f}")
    print(f"worst_msb_dnl_best_lsb = {worst_msb[best]:.4f}")
    print(f"worst_msb_dnl_zero_lsb = {worst_msb[0.0]:.4f}")
    if abs(best) <= step:
        print(f"note: the best correction is zero within the sweep step of {step:.2f} um")
    print(f"command: {command}")
    print(f"date: {datetime.date.today().isoformat()}")
    return 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Termination-leg correction sweep.")
    parser.add_argument("--corrections", metavar="UM,UM",
                        help="these corrections in place of the sweep grid")
    parser.add_argument("--summary", metavar="FOLDER",
                        help="combine the sweep records of a finished signoff sim")
    parser.add_argument("--bench", default="termination",
                        help="bench whose records the summary reads")
    parser.add_argument("--cases", metavar="CORNER:TEMP,...",
                        help="cases the summary needs, in place of every locked corner at -40 and 125 C")
    arguments = parser.parse_args(argv)

    if arguments.summary:
        expected = None
        if arguments.cases:
            expected = []
            for item in arguments.cases.split(","):
                corner, _, temperature = item.partition(":")
                expected.append((corner, float(temperature)))
        words = ["python3", "sweeps/termination.py", "--summary", arguments.summary]
        if arguments.bench != "termination":
            words += ["--bench", arguments.bench]
        if arguments.cases:
            words += ["--cases", arguments.cases]
        return summarise(arguments.summary, " ".join(words), arguments.bench, expected)

    corrections = CORRECTIONS
    if arguments.corrections:
        corrections = [round(float(value), 2) for value in arguments.corrections.split(",")]
        if 0.0 not in corrections:
            print("termination: the corrections must include 0", file=sys.stderr)
            return 2
    return run_bench(corrections)


if __name__ == "__main__":
    sys.exit(main())
