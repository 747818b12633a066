#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Block benches at the specification's range crossings
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import re
import shlex
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gilrung.tables import rst_table  # noqa: E402

CONFIG = "sweeps/gilrung_sweeps.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
RECORD = OUT / "runs.csv"
MAX_JOBS = 6

CROSSINGS = ["ss_cold_typ", "ff_hot_low", "sf_cold_high", "fs_cold_high",
             "ss_fastpass_hot", "ff_slowpass_cold"]

# Benches run at a locked corner beside the crossings: the power-down bench at
# ss, 2.7 V and -40 C with slow passives (wake at its slowest) and at ff, 3.6 V
# and 125 C with fast passives (the leakage of pd_current at its largest).
LOCKED = {"ss_cold": ["powerdown"], "ff_hot": ["powerdown"]}

# Own-row condition of the level shifter and the detector's release
ROW_CASE = {"vdd": 3.6, "vdd_lv": 1.08, "temp": -40}
HOT = {"temp": 125}

# Rows that each bench serves, in table order
ROWS = {
    "lshift":       ["lshift_toggle"],
    "loop":         ["pm", "pm_test"],
    "startup":      ["startup"],
    "pad":          ["pad"],
    "tap":          ["tap"],
    "dc":           ["dnl", "inl", "gate_rail"],
    "settle":       ["settle", "vref_dip"],
    "power":        ["power_detect", "power_threshold", "power_release"],
    "powerdown":    ["pd_current", "pd_current_hot", "pd_out", "wake"],
    "supply_order": ["supply_order_vref", "supply_order_out", "supply_order_current"],
}

# Figures printed beside the rows, with no row of their own
EXTRA = {
    "dc":           ["dnl_worst_signed", "dnl_worst_code", "inl_worst_signed", "offset48_mv",
                     "vref_drop_max_mv"],
    "settle":       ["vref_up_48_255_mv", "vref_down_48_255_mv", "vref_up_127_128_mv",
                     "vref_down_127_128_mv", "glitch_nvs"],
    "lshift":       ["vref_peak_ma", "down_off_to_up_on_ns", "up_off_to_down_on_ns"],
    "tap":          ["tap_gain_lsb"],
    "powerdown":    ["pd_vref_ua", "pd_lv_ua", "awake_shift_mv"],
    "supply_order": ["vref_peak_vdd_v", "vref_end_ua"],
}

# Start order, longest first, so that no long run trails at the end
ORDER = ["pad", "dc", "settle", "supply_order", "powerdown", "tap", "startup", "power",
         "lshift", "loop"]

FIGURE_ITEM = re.compile(r"^[A-Za-z_]\w*=\S+$")
DECK_ERROR = re.compile(r"(\w+_error:|\bERROR\b|\bError\b)")
EXTRACTED_BY = re.compile(r"^\* (\S+), extracted by (.+)$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
MORE = re.compile(r" and \d+ more$")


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
    errors: list = field(default_factory=list)
    row_errors: list = field(default_factory=list)
    why: str = ""
    cells: list = field(default_factory=list)
    extracted: dict = field(default_factory=dict)
    rows: list = None

    def __post_init__(self):
        if self.rows is None:
            self.rows = list(ROWS[self.bench])

    @property
    def folder(self):
        return OUT / self.corner / self.label

    @property
    def log(self):
        return self.folder.with_suffix(".log")

    @property
    def failed(self):
        return any(row not in self.values for row in self.rows)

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
        case = {"vdd": own["vdd"], "vdd_lv": own["params"]["vdd_lv"], "temp": own["temp"]}
        hot = own["temp"] == HOT["temp"]
        for bench in benches:
            if bench == "lshift":
                runs.append(Run(corner, bench, "lshift", "own"))
                if case != ROW_CASE:
                    runs.append(Run(corner, bench, "lshift_row", "3.6 V, 1.08 V, -40 C",
                                    dict(ROW_CASE)))
            elif bench == "startup":
                for ramp in ("1u", "1m"):
                    runs.append(Run(corner, bench, f"startup_{ramp}", f"tramp {ramp}",
                                    {"tramp": ramp}))
            elif bench in ("pad", "tap"):
                runs.append(Run(corner, bench, bench, "own"))
                if not hot:
                    runs.append(Run(corner, bench, f"{bench}_hot", "125 C", dict(HOT)))
            elif bench == "powerdown":
                if hot:
                    runs.append(Run(corner, bench, "powerdown", "own"))
                else:
                    runs.append(Run(corner, bench, "powerdown", "own",
                                    rows=["pd_current", "pd_out", "wake"]))
                    runs.append(Run(corner, bench, "powerdown_hot", "125 C", dict(HOT),
                                    rows=["pd_current_hot"]))
            elif bench == "supply_order":
                # VREF with both supplies at 0 V is the same start in every
                # sequence, so its row is read from the deck's default one.
                for sequence in (1, 2, 3):
                    rows = None if sequence == 1 else ["supply_order_out", "supply_order_current"]
                    runs.append(Run(corner, bench, f"supply_order_{sequence}",
                                    f"sequence {sequence}", {"sequence": sequence}, rows=rows))
            elif bench == "power":
                # Every run sets the ramp, so that signoff makes one point of
                # all its rows and simulates the deck once.
                release = ["power_release"] if case == ROW_CASE else []
                runs.append(Run(corner, bench, "power_1u", "tramp 1u", {"tramp": "1u"},
                                rows=["power_detect", "power_threshold", *release]))
                runs.append(Run(corner, bench, "power_1m", "tramp 1m", {"tramp": "1m"},
                                rows=["power_detect"]))
                if not release:
                    runs.append(Run(corner, bench, "power_row", "3.6 V, 1.08 V, -40 C",
                                    {"tramp": "1u", **ROW_CASE}, rows=["power_release"]))
            else:
                runs.append(Run(corner, bench, bench, "own"))

    return runs


def locked_runs(corners, benches, settings):
    # runs at the locked corners that the crossings do not already hold
    runs = []
    for corner, names in LOCKED.items():
        if corner in corners:
            continue
        runs += plan([corner], [name for name in names if name in benches], settings)
    return runs


def start_order(runs):
    return sorted(runs, key=lambda run: ORDER.index(run.bench))


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def read_output(run, stdout):
    for line in stdout.splitlines():
        if line.startswith("row "):
            name, _, rest = line[4:].partition(", ")
            verdict, _, detail = rest.partition(": ")
            run.status[name] = verdict.strip()
            if verdict.strip() == "not measured" and detail:
                run.row_errors.append(detail.strip())
        elif line.startswith(f"{run.bench} {run.corner}") and ": " in line:
            # signoff shortens a long list of figures with "and N more"
            items = MORE.sub("", line.split(": ", 1)[1]).split(", ")
            if all(FIGURE_ITEM.match(item.strip()) for item in items):
                for item in items:
                    name, _, value = item.strip().partition("=")
                    run.printed[name] = value
            else:
                run.errors.append(line.split(": ", 1)[1].strip())


def read_values(run, path):
    if not path.is_file():
        return
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            run.values[record["row"]] = (record["value"], record["unit"])


def read_cells(run, folder):
    # the cells that signoff wrote for the run, and which of them are extracted
    for cells in sorted(folder.glob(f"spec/{run.bench}/*/cells.spice")):
        with open(cells, errors="replace") as handle:
            for line in handle:
                match = EXTRACTED_BY.match(line.strip())
                if match:
                    run.extracted[match.group(1)] = match.group(2)
                match = SUBCKT.match(line.strip())
                if match and match.group(1) not in run.cells:
                    run.cells.append(match.group(1))


def read_logs(run, folder):
    # figures that signoff left out of its shortened list
    for log in sorted(folder.glob(f"spec/{run.bench}/*/*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.match(line.strip())
            if match and match.group(1) not in run.printed:
                run.printed[match.group(1)] = match.group(2)


def deck_error(folder):
    # the deck's own complaint, where signoff names only the exit code
    lines = []
    for log in sorted(folder.glob("spec/*/*/run.log")):
        lines += [line.strip() for line in log.read_text(errors="replace").splitlines()
                  if DECK_ERROR.search(line)]
    return lines[-1] if lines else ""


def reason(run, stderr=""):
    if not run.failed:
        return ""
    errors = run.errors or run.row_errors
    text = "; ".join(dict.fromkeys(re.sub(r"; see \S+$", "", error) for error in errors))
    if not text:
        tail = [line.strip() for line in stderr.splitlines() if line.strip()]
        text = tail[-1] if tail else f"signoff exit {run.returncode}, no verdict printed"
    if re.search(r"exit code \d+\s*$", text):
        detail = deck_error(ROOT / run.folder)
        if detail:
            text += f" after '{detail}'"
    return text


def execute(run, config):
    (ROOT / run.folder).parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        result = subprocess.run(run.command(config), cwd=ROOT, capture_output=True, text=True)
        stdout, stderr = result.stdout, result.stderr
        run.returncode = result.returncode
    except OSError as error:
        stdout, stderr = "", f"signoff did not start: {error}"
        run.returncode = -1
    run.seconds = time.monotonic() - start

    (ROOT / run.log).write_text(stdout + stderr)
    read_output(run, stdout)
    read_values(run, ROOT / run.folder / "spec" / "values.csv")
    read_cells(run, ROOT / run.folder)
    read_logs(run, ROOT / run.folder)
    run.why = reason(run, stderr)

    print(f"{run.corner:18} {run.label:14} rc={run.returncode} {run.seconds:6.1f} s  "
          + "  ".join(f"{row}={run.values.get(row, ('-',))[0]} ({run.status.get(row, 'no verdict')})"
                      for row in run.rows)
          + (f"  failed: {run.why}" if run.failed else ""), flush=True)
    return run


def guarded(run, config):
    # a fault in this script must not drop the run from the table
    try:
        return execute(run, config)
    except Exception as error:
        run.why = f"crossings.py: {type(error).__name__}: {error}"
        print(f"{run.corner:18} {run.label:14} failed: {run.why}", flush=True)
        return run


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def margin(value, row):
    # distance inside the limit, negative when missed, None for no number
    try:
        number = float(value)
    except ValueError:
        return None
    if not math.isfinite(number):
        return None
    margins = []
    if "max" in row:
        margins.append(row["max"] - number)
    if "min" in row:
        margins.append(number - row["min"])
    return min(margins)


def row_status(run, name):
    if name not in run.values:
        return f"failed: {run.why}" if run.why else "failed"
    return run.status.get(name, "no verdict")


def least_margins(runs, rows):
    least = {}
    for run in runs:
        for name in run.rows:
            if name not in run.values:
                least.setdefault(name, None)
                continue
            value, unit = run.values[name]
            here = margin(value, rows[name])
            if here is None:
                least.setdefault(name, None)
                continue
            best = least.get(name)
            if best is None or here < best[0]:
                least[name] = (here, value, unit, run)
    return least


def unmet(runs):
    bad = []
    for run in runs:
        for name in run.rows:
            if not run.status.get(name, "").startswith("met") or name not in run.values:
                bad.append((run, name))
    return bad


# ----------------------------------------------------------------------------
# Provenance
# ----------------------------------------------------------------------------

def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        return None
    return result.stdout.rstrip("\n")


def revision():
    commit = git("rev-parse", "--short=12", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no")
    if changed is None:
        return commit, ["the state of the tree could not be read"]
    return commit, [line[3:] for line in changed.splitlines()]


def logic_form(deck_text):
    includes = re.findall(r"^\s*\.include\s+(\S+)", deck_text, re.MULTILINE | re.IGNORECASE)
    if "build/seq/gilrung_seq.spice" in includes:
        return "synthesised sequencer netlist (stdcells in transistors)"
    if "benches/seq_cosim.spice" in includes:
        return "sequencer RTL in Icarus (d_cosim), stdcell output buffers"
    if "benches/seq_code_path.spice" in includes:
        return "stdcell stand-in for the sequencer, code gated by pd, no count"
    if re.search(r"\bsg13g2_\w+", deck_text):
        return "stdcell input buffer"
    return "none"


def circuit(run, deck_text, library, given):
    if not run.cells:
        return ("not recorded", "not recorded", logic_form(deck_text))
    ladder = run.extracted.get("gilrung_ladder")
    if ladder == "the project":
        ladder_text = f"extracted ({given})"
    elif ladder:
        ladder_text = f"extracted by {ladder}"
    elif "gilrung_ladder" in run.cells:
        ladder_text = "schematic"
    else:
        ladder_text = "none"
    others = [name.removeprefix("gilrung_") for name in run.cells
              if name in library and name != "gilrung_ladder" and name not in run.extracted]
    return (ladder_text, ", ".join(others) or "none", logic_form(deck_text))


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


def passives(corner):
    kinds = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    names = {"typ": "typical", "wcs": "slow", "bcs": "fast"}
    return ", ".join(names[kind] for kind in sorted(kinds))


def number_text(value):
    return f"{value:.4g}"


def ladder_netlist(config):
    for cell in config.get("cell", []):
        if cell["name"] == "gilrung_ladder":
            return cell.get("extracted", "")
    return ""


def write_doc(runs, config, decks, context):
    settings = {corner["name"]: corner for corner in config["corner"]}
    rows = {row["name"]: row for row in config["spec"]}
    library = config["library"]["cells"]
    given = ladder_netlist(config)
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
        "worst case. Each block's shortest bench was run once at each of them through",
        "the sweep configuration outside CI. VREF is 1.2 V through 10 ohm in every run.",
    ]
    if any(run.corner in LOCKED for run in runs):
        lines += [
            "The power-down bench was also run at the locked corners ss_cold, for wake",
            "with slow passives, and ff_hot, for pd_current with fast passives, which CI",
            "runs as well.",
        ]
    lines += [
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
        "Every analog block is simulated from its drawn layout, as the netlist",
        "extracted by Magic with its parallel fingers merged into one device each",
        "(make extract). The nets between blocks keep estimated wire loads in the",
        "top-level netlist. The circuit of each bench below is read back from the",
        "cell netlist that signoff wrote for its runs, and the schematics column",
        "names any block that a run still simulated from its schematic. The logic",
        "column gives the form in which the bench's deck runs the digital part.",
        "signoff's status names the schematic in runs whose stdcells come from",
        "their SPICE netlists.",
        "",
        "The circuits simulated by each bench are given in the following table.",
        "",
    ]
    circuit_rows = []
    for bench in [name for name in ROWS if any(run.bench == name for run in runs)]:
        forms = {}
        for run in runs:
            if run.bench == bench:
                forms.setdefault(circuit(run, decks[bench], library, given), []).append(run)
        for form, members in forms.items():
            where = "every run" if len(forms) == 1 else ", ".join(
                f"{run.corner}/{run.label}" for run in members)
            circuit_rows.append([bench, *form, where])
    lines += rst_table(["Bench", "Ladder", "Schematics", "Logic", "Runs"], circuit_rows)

    lines += [
        "",
        "2. Results",
        "==========",
        "",
        "Each figure below is judged by signoff against the limit of the",
        "specification's row, or of the design's own row for the level shifter, the",
        "VREF excursion, the test-mode phase margin, the gate lines, power-down, the",
        "supply order and the logic-supply detector. The condition is the crossing's",
        "own supply and temperature unless the table names another. The pad and tap",
        "rows are defined at 125 C, so they are also run at 125 C at the cold",
        "crossings. The power-down current has a second row at 125 C, which is read",
        "from that run alone. The level shifter's own row and the detector's release",
        "row set 3.6 V, 1.08 V and -40 C, so they are run there too. The startup and",
        "detector benches run both supply ramps, and the supply-order bench runs each",
        "of its three sequences. The VREF current with both supplies at 0 V is read",
        "from the first sequence, because every sequence starts in the same way. The",
        "dc bench runs once, at the crossing's own temperature. The margin is the",
        "distance inside the limit, negative where the limit is missed. A run that",
        "gave no figure is listed as failed, with the reason given by signoff or the",
        "bench.",
        "",
        "The least margin of each row over every run is given in the following table.",
        "",
    ]
    least = least_margins(runs, rows)
    summary_rows = []
    for name in [name for bench in ROWS for name in ROWS[bench] if name in least]:
        found = least[name]
        failures = sum(1 for run in runs if name in run.rows and name not in run.values)
        if found is None:
            summary_rows.append([name, limit_text(rows[name]), "none", "", "", failures])
            continue
        room, figure, unit, run = found
        summary_rows.append([name, limit_text(rows[name]), f"{figure} {unit}".strip(),
                             f"{number_text(room)} {unit}".strip(),
                             f"{run.corner}, {run.condition}", failures])
    lines += rst_table(["Row", "Limit", "Worst figure", "Least margin", "Where", "Failed runs"],
                       summary_rows)

    lines += ["", "Every figure is given in the following table.", ""]
    result_rows = []
    for run in runs:
        for name in run.rows:
            if name in run.values:
                value, unit = run.values[name]
                figure = f"{value} {unit}".strip()
                room = margin(value, rows[name])
                room = "none" if room is None else f"{number_text(room)} {unit}".strip()
            else:
                figure, room = "none", ""
            result_rows.append([run.corner, run.bench, run.condition, name, figure,
                                limit_text(rows[name]), room, row_status(run, name)])
    lines += rst_table(["Crossing", "Bench", "Condition", "Row", "Figure", "Limit", "Margin",
                        "Status"], result_rows)

    lines += [
        "",
        "3. Further figures",
        "==================",
        "",
        "The benches print these figures beside their rows. No row judges them.",
        "",
        "The further figures are given in the following table.",
        "",
    ]
    extra_rows = []
    for run in runs:
        for name in EXTRA.get(run.bench, []):
            extra_rows.append([run.corner, run.bench, run.condition, name,
                               run.printed.get(name, "not printed")])
    lines += rst_table(["Crossing", "Bench", "Condition", "Figure", "Value"], extra_rows)

    commit, changed = context["revision"]
    tree = ("a clean tree" if not changed else
            "uncommitted changes in " + ", ".join(changed))
    failed = [run for run in runs if run.failed]
    busy = sum(run.seconds for run in runs) / 60
    lines += ["", "4. Run", "======", ""]
    lines += textwrap.wrap(
        f"The figures above were made by ``{context['command']}`` on {context['date']},"
        f" at commit {commit} with {tree}. It called the following command once for each"
        f" crossing, bench and condition, with at most {context['jobs']} runs at once.", 76)
    lines += [
        "",
        "::",
        "",
        f"   signoff sim {CONFIG} BENCH --corner CROSSING -j 1 --out {OUT}/CROSSING/RUN",
        "",
    ]
    lines += textwrap.wrap(
        f"The {len(runs)} runs took {context['wall'] / 60:.1f} minutes of wall time and"
        f" {busy:.1f} minutes in total, each on one core. Each run's folder is kept under"
        f" {OUT}, with signoff's output beside it in RUN.log, and {RECORD} holds every"
        " row of every run.", 76)
    if failed:
        lines += ["", "The following runs gave no figure for at least one row.", ""]
        lines += rst_table(["Crossing", "Run", "Folder", "Reason"],
                           [[run.corner, run.label, str(run.folder), run.why] for run in failed])
    DOC.write_text("\n".join(lines) + "\n")


def write_record(runs):
    with open(ROOT / RECORD, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "run", "bench", "condition", "folder", "exit", "seconds",
                         "row", "value", "unit", "status", "reason"])
        for run in runs:
            for name in run.rows:
                value, unit = run.values.get(name, ("", ""))
                writer.writerow([run.corner, run.label, run.bench, run.condition, run.folder,
                                 run.returncode, f"{run.seconds:.1f}", name, value, unit,
                                 row_status(run, name), run.why])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    global OUT, RECORD
    parser = argparse.ArgumentParser(description="Run each block bench at each crossing.")
    parser.add_argument("--corners", default=",".join(CROSSINGS))
    parser.add_argument("--benches", default=",".join(ROWS))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--no-doc", action="store_true")
    parser.add_argument("--no-locked", action="store_true",
                        help="leave out the runs at the locked corners")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)

    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    settings = {corner["name"]: corner for corner in config["corner"]}
    rows = {row["name"]: row for row in config["spec"]}

    corners = arguments.corners.split(",")
    benches = arguments.benches.split(",")
    unknown = [name for name in corners if name not in settings]
    unknown += [name for name in benches if name not in ROWS]
    missing = [name for bench in benches if bench in ROWS for name in ROWS[bench]
               if name not in rows]
    paths = {bench["name"]: ROOT / bench["deck"] for bench in config["bench"]
             if bench["name"] in benches and "deck" in bench}
    absent = [str(path.relative_to(ROOT)) for path in paths.values() if not path.is_file()]
    if unknown:
        print(f"crossings: unknown corner or bench {', '.join(unknown)}", file=sys.stderr)
        return 2
    if missing:
        print(f"crossings: no row {', '.join(missing)} in {CONFIG}", file=sys.stderr)
        return 2
    if absent:
        print(f"crossings: no deck {', '.join(absent)}", file=sys.stderr)
        return 2
    if not 1 <= arguments.jobs <= MAX_JOBS:
        print(f"crossings: at most {MAX_JOBS} jobs", file=sys.stderr)
        return 2

    OUT = arguments.out
    RECORD = OUT / "runs.csv"
    decks = {name: path.read_text() for name, path in paths.items()}

    words = argv if argv is not None else sys.argv[1:]
    context = {
        "command": " ".join(["python3", "sweeps/crossings.py"] + [shlex.quote(word) for word in words]),
        "date": datetime.date.today().isoformat(),
        "revision": revision(),
        "jobs": arguments.jobs,
    }
    runs = plan(corners, benches, settings)
    if not arguments.no_locked:
        runs += locked_runs(corners, benches, settings)

    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(lambda run: guarded(run, CONFIG), start_order(runs)))
    context["wall"] = time.monotonic() - start

    write_record(runs)
    if not arguments.no_doc:
        write_doc(runs, config, decks, context)

    # every row must carry a figure and a verdict of met
    bad = unmet(runs)
    for run, name in bad:
        print(f"crossings: {run.corner} {run.label} {name}: {row_status(run, name)}"
              f" ({run.folder})")
    print(f"crossings: {len(runs)} runs in {context['wall'] / 60:.1f} minutes,"
          f" {len(bad)} rows not met")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
