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

DECK = ROOT / "benches" / "ladder.sp"
RECORD = "termination.csv"

# Corrections in um: 0.1 um over +-1 um, 0.02 um near the optimum
COARSE = [round(0.1 * step, 2) for step in range(-10, 11)]
FINE = [round(0.02 * step, 2) for step in range(-10, 21)]
CORRECTIONS = sorted(set(COARSE) | set(FINE))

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


def run_bench():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        print(f"termination: {missing} is not set, run it through signoff", file=sys.stderr)
        return 2

    netlist = Path(netlist_path).read_text()
    records = []
    try:
        for correction in CORRECTIONS:
            dnl = simulate(folder, header, netlist, correction)
            records.append((correction, dnl))
            print(f"dnl_{label(correction)}_lsb = {dnl.magnitude:.6f}", flush=True)
    except (LinearityError, OSError, RuntimeError, ValueError) as error:
        print(f"termination: {error}", file=sys.stderr)
        return 1

    with open(folder / RECORD, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp", "correction_um", "dnl_lsb", "dnl_signed", "code"])
        for correction, dnl in records:
            writer.writerow([corner, temperature, f"{correction:.2f}", f"{dnl.magnitude:.6f}",
                             f"{dnl.worst:+.6f}", dnl.worst_code])

    best, best_dnl = min(records, key=lambda record: record[1].magnitude)
    zero = dict(records)[0.0]
    print(f"dnl_zero_lsb = {zero.magnitude:.6f}")
    print(f"best_correction_um = {best:.2f}")
    print(f"dnl_best_lsb = {best_dnl.magnitude:.6f}")
    return 0


# ----------------------------------------------------------------------------
# Summary over every run
# ----------------------------------------------------------------------------

def summarise(folders, command):
    table = {}
    cases = []
    for path in sorted(set(folders)):
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                case = (record["corner"], float(record["temp"]))
                if case not in cases:
                    cases.append(case)
                table[(case, float(record["correction_um"]))] = float(record["dnl_lsb"])
    if not cases:
        print("termination: no sweep records found", file=sys.stderr)
        return 1

    corrections = sorted({correction for _, correction in table})
    incomplete = [(case, correction) for case in cases for correction in corrections
                  if (case, correction) not in table]
    if incomplete:
        print(f"termination: {len(incomplete)} records missing, first {incomplete[0]}",
              file=sys.stderr)
        return 1

    worst = {correction: max(table[(case, correction)] for case in cases)
             for correction in corrections}
    best = min(corrections, key=lambda correction: worst[correction])
    step = min(abs(a - b) for a, b in zip(corrections, corrections[1:]))

    header = ["Correction (um)"] + [f"{corner}, {temp:g} C" for corner, temp in cases] + ["Worst"]
    rows = []
    for correction in corrections:
        rows.append([f"{correction:+.2f}"]
                    + [f"{table[(case, correction)]:.4f}" for case in cases]
                    + [f"{worst[correction]:.4f}"])
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip())
    print(rule)
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    print(rule)

    print(f"best_correction_um = {best:+.2f}")
    print(f"worst_dnl_best_lsb = {worst[best]:.4f}")
    print(f"worst_dnl_zero_lsb = {worst[0.0]:.4f}")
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
    parser.add_argument("--summary", nargs="+", metavar="CSV",
                        help="combine the sweep records of finished runs")
    arguments = parser.parse_args(argv)
    if arguments.summary:
        command = " ".join(["python3", "sweeps/termination.py", "--summary"] + arguments.summary)
        return summarise(arguments.summary, command)
    return run_bench()


if __name__ == "__main__":
    sys.exit(main())
