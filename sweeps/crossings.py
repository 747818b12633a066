#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Block benches at the specification's range crossings
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/gilrung_sweeps.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")

CROSSINGS = ["ss_cold_typ", "ff_hot_low", "sf_cold_high", "fs_cold_high",
             "ss_fastpass_hot", "ff_slowpass_cold"]

# Own-row condition of the level shifter
LSHIFT_ROW = {"vdd": 3.6, "vdd_lv": 1.08, "temp": -40}

# Rows that each bench serves, in table order
ROWS = {
    "lshift":  ["lshift_toggle"],
    "loop":    ["pm", "pm_test"],
    "startup": ["startup"],
    "pad":     ["pad"],
    "dc":      ["dnl", "inl", "latch_margin"],
    "settle":  ["settle"],
}

# Figures printed beside the rows, with no row of their own
EXTRA = {
    "dc":     ["dnl_worst_signed", "dnl_worst_code", "inl_worst_signed", "offset48_mv"],
    "settle": ["vref_dip_mv"],
    "lshift": ["vref_peak_ma"],
}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    corner: str
    bench: str
    label: str
    condition: str
    at: dict = field(default_factory=dict)
    returncode: int = None
    seconds: float = 0.0
    values: dict = field(default_factory=dict)
    status: dict = field(default_factory=dict)
    printed: dict = field(default_factory=dict)

    @property
    def folder(self):
        return OUT / self.corner / self.label

    def command(self, config):
        words = ["signoff", "sim", config, self.bench, "--corner", self.corner,
                 "-j", "1", "--out", str(self.folder)]
        for name, value in self.at.items():
            words += ["--at", f"{name}={value}"]
        return words


def plan(corners, benches, settings):
    runs = []
    for corner in corners:
        own = settings[corner]
        for bench in benches:
            if bench == "lshift":
                runs.append(Run(corner, bench, "lshift", "own"))
                row_case = {"vdd": own["vdd"], "vdd_lv": own["params"]["vdd_lv"],
                            "temp": own["temp"]}
                if row_case != LSHIFT_ROW:
                    runs.append(Run(corner, bench, "lshift_row", "3.6 V, 1.08 V, -40 C",
                                    dict(LSHIFT_ROW)))
            elif bench == "startup":
                for ramp in ("1u", "1m"):
                    runs.append(Run(corner, bench, f"startup_{ramp}", f"tramp {ramp}",
                                    {"tramp": ramp}))
            elif bench == "pad":
                runs.append(Run(corner, bench, "pad", "own"))
                if own["temp"] != 125:
                    runs.append(Run(corner, bench, "pad_hot", "125 C", {"temp": 125}))
            else:
                runs.append(Run(corner, bench, bench, "own"))

    return runs


def execute(run, config):
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    result = subprocess.run(run.command(config), cwd=ROOT, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    run.returncode = result.returncode

    log = ROOT / run.folder.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)

    # values and signoff's verdict for each row
    values = ROOT / run.folder / "spec" / "values.csv"
    if values.is_file():
        with open(values, newline="") as handle:
            for record in csv.DictReader(handle):
                run.values[record["row"]] = (record["value"], record["unit"])
    for line in result.stdout.splitlines():
        if line.startswith("row "):
            name, _, rest = line[4:].partition(", ")
            run.status[name] = rest.split(":")[0].strip()
        elif line.startswith(f"{run.bench} {run.corner}") and ": " in line:
            for item in line.split(": ", 1)[1].split(", "):
                name, _, value = item.partition("=")
                run.printed[name.strip()] = value.strip()

    print(f"{run.corner:18} {run.label:12} rc={run.returncode} {run.seconds:6.1f} s  "
          + "  ".join(f"{row}={run.values.get(row, ('-',))[0]} ({run.status.get(row, 'no verdict')})"
                      for row in ROWS[run.bench]), flush=True)
    return run


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(),
             rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width)
                               for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def passives(corner):
    kinds = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    names = {"typ": "typical", "wcs": "slow", "bcs": "fast"}
    return ", ".join(names[kind] for kind in sorted(kinds))


def write_doc(runs, settings, rows, command, started):
    lines = [
        ".. " + "-" * 76,
        ".. crossings.rst    Block benches at the range crossings",
        ".. " + "-" * 76,
        ".. Generated by sweeps/crossings.py, do not edit.",
        "",
        "=================",
        "Gilrung crossings",
        "=================",
        "",
        "1. Conditions",
        "=============",
        "",
        "The locked corners pair slow transistors with low supply and cold, and fast",
        "transistors with high supply and heat. The specification's ranges also allow",
        "the crossings below, where a level shifter, a bias or a loop can meet its",
        "worst case. Each block's shortest bench was run once at each of them on the",
        "transistor schematic with estimated wire loads, through the sweep",
        "configuration outside CI. VREF is 1.2 V through 10 ohm in every run.",
        "",
        "The crossings are defined in the following table.",
        "",
    ]
    corner_rows = []
    for name in sorted({run.corner for run in runs}, key=list(settings).index):
        corner = settings[name]
        corner_rows.append([name, corner["process"], f"{corner['vdd']} V",
                            f"{corner['params']['vdd_lv']} V", f"{corner['temp']} C",
                            passives(corner)])
    lines += rst_table(["Crossing", "Process", "VDD", "VDD_LV", "Temperature", "Passives"],
                       corner_rows)

    lines += [
        "",
        "2. Results",
        "==========",
        "",
        "Each figure below is judged by signoff against the limit of the",
        "specification's row, or of the design's own row for the level shifter, the",
        "test-mode phase margin and the latch margin. The condition is the",
        "crossing's own supply and temperature unless the table names another. The",
        "pad row is defined at 125 C, so it is also run at 125 C at the cold",
        "crossings, and the level shifter's own row sets 3.6 V, 1.08 V and -40 C,",
        "so it is run there too. The dc bench runs once, at the crossing's own",
        "temperature.",
        "",
        "Note that the dc bench writes its sweep records with six significant",
        "digits (10 uV near full scale), so its DNL and INL figures carry up to",
        "0.002 LSB of rounding.",
        "",
        "The results are given in the following table.",
        "",
    ]
    result_rows = []
    for run in runs:
        for row_name in ROWS[run.bench]:
            value, unit = run.values.get(row_name, ("not printed", ""))
            status = run.status.get(row_name, "no verdict")
            result_rows.append([run.corner, run.bench, run.condition, row_name,
                                f"{value} {unit}".strip(), limit_text(rows[row_name]), status])
    lines += rst_table(["Crossing", "Bench", "Condition", "Row", "Figure", "Limit", "Status"],
                       result_rows)

    lines += [
        "",
        "3. Further figures",
        "==================",
        "",
        "The benches print these figures beside their rows. No row judges them.",
        "",
    ]
    extra_rows = []
    for run in runs:
        for name in EXTRA.get(run.bench, []):
            extra_rows.append([run.corner, run.bench, run.condition, name,
                               run.printed.get(name, "not printed")])
    lines += rst_table(["Crossing", "Bench", "Condition", "Figure", "Value"], extra_rows)

    failed = [run for run in runs if run.returncode != 0]
    lines += [
        "",
        "4. Run",
        "======",
        "",
        f"The figures above were made by ``{command}`` on {started}, which",
        "called the following command once for each crossing, bench and condition.",
        "",
        "::",
        "",
        f"   signoff sim {CONFIG} BENCH --corner CROSSING -j 1 --out {OUT}/CROSSING/RUN",
        "",
        f"The {len(runs)} runs took {sum(run.seconds for run in runs) / 60:.1f} minutes in total,"
        " each on one core.",
    ]
    if failed:
        lines += ["", "These runs exited with an error, so their figures are missing or void:", ""]
        lines += [f"- {run.corner}, {run.label} (exit {run.returncode})" for run in failed]
    DOC.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block bench at each crossing.")
    parser.add_argument("--corners", default=",".join(CROSSINGS))
    parser.add_argument("--benches", default=",".join(ROWS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--no-doc", action="store_true")
    arguments = parser.parse_args(argv)

    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    settings = {corner["name"]: corner for corner in config["corner"]}
    rows = {row["name"]: row for row in config["spec"]}

    corners = arguments.corners.split(",")
    benches = arguments.benches.split(",")
    unknown = [name for name in corners if name not in settings]
    unknown += [name for name in benches if name not in ROWS]
    if unknown:
        print(f"crossings: unknown corner or bench {', '.join(unknown)}", file=sys.stderr)
        return 2
    if not 1 <= arguments.jobs <= 3:
        print("crossings: at most 3 jobs", file=sys.stderr)
        return 2

    command = " ".join(["python3", "sweeps/crossings.py"] + [shlex.quote(word) for word in
                                                              (argv if argv is not None else sys.argv[1:])])
    started = datetime.date.today().isoformat()
    runs = plan(corners, benches, settings)

    # dc runs first, so that the longest runs do not trail at the end
    queue = sorted(runs, key=lambda run: run.bench != "dc")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(lambda run: execute(run, CONFIG), queue))

    if not arguments.no_doc:
        write_doc(runs, settings, rows, command, started)

    # every row must carry a verdict of met
    bad = 0
    for run in runs:
        for row_name in ROWS[run.bench]:
            if not run.status.get(row_name, "").startswith("met"):
                bad += 1
    if any(run.returncode != 0 for run in runs):
        bad += 1
    print(f"crossings: {len(runs)} runs, {bad} rows or runs not met")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
