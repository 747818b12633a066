# ----------------------------------------------------------------------------
# cost.py    Simulation cost of a sign-off run, from its run folders
# ----------------------------------------------------------------------------
#
# signoff gives every run a folder of its own, with the command line in
# run.log.cmd (written as the run starts) and the tool's output in run.log
# (written until it ends), or command.log.cmd and command.log for a bench
# that is a command. A run's span is the time between the two files'
# modification times, and every run is one thread, so the spans add up to
# single-thread minutes. From each log this reads the rows that ngspice
# kept ("No. of Data Rows", the accepted timepoints of a transient or the
# points of a sweep) and the fallbacks to gmin stepping. Runs are grouped by
# bench; every run under a planted fault's folder goes into one group. A
# folder with run folders below it, as a fault's whole run, is not counted
# again.
#
#   python3 -m gilrung.cost [build/signoff]

import argparse
import re
import sys
from pathlib import Path

from gilrung.tables import rst_table

ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\S*)\s*$")
GMIN = re.compile(r"^Note: Starting (dynamic |true )?gmin stepping\b")
FAULTS = "faults"


class CostError(RuntimeError):
    pass


def read_log(log):
    """Rows kept and gmin fallbacks of one run's log."""
    rows = None
    fallbacks = 0
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if "Data Rows" in line:
            match = ROWS.match(line.strip())
            if not match or not match.group(1).isdigit():
                raise CostError(f"{log}:{number}: unreadable line: {line.strip()!r}")
            rows = (rows or 0) + int(match.group(1))
        elif GMIN.match(line.strip()):
            fallbacks += 1
    return rows, fallbacks


def read_run(start):
    """One run from its command file: its span in seconds, rows (None when
    no ngspice analysis ran, as in a logic or flow command) and fallbacks.
    A command's own ngspice logs in the folder count with it."""
    folder = start.parent
    log = start.with_suffix("")
    if not log.is_file():
        raise CostError(f"{folder}: {log.name} is missing")
    span = log.stat().st_mtime - start.stat().st_mtime
    if span < 0:
        raise CostError(f"{folder}: {log.name} is older than {start.name}")
    rows, fallbacks = 0, 0
    logs = [log] + sorted(path for path in folder.glob("*.log") if path != log)
    seen = False
    for path in logs:
        kept, fell = read_log(path)
        if kept is not None:
            seen = True
            rows += kept
        fallbacks += fell
    if not seen:
        if (folder / "run.sp").is_file():
            raise CostError(f"{folder}: the deck's log holds no analysis (no 'No. of Data Rows' line)")
        rows = None
    return span, rows, fallbacks


def group_of(relative):
    """Bench of a run folder, from its path below a configuration's folder:
    spec/BENCH/CASE, or any path through a fault's folder."""
    parts = relative.parts
    if any(part.startswith("fault") for part in parts[:-1]):
        return FAULTS
    if len(parts) < 2:
        raise CostError(f"{relative}: no bench folder above the run")
    return parts[-2]


def collect(root):
    """Every run below root/NAME/: {(configuration, group): [(where, span, rows, fallbacks)]}."""
    root = Path(root)
    if not root.is_dir():
        raise CostError(f"{root}: no such folder")
    groups = {}
    for config in sorted(path for path in root.iterdir() if path.is_dir()):
        starts = sorted(list(config.rglob("run.log.cmd")) + list(config.rglob("command.log.cmd")))
        # A planted fault's own run.log spans the sign-off run of its copy,
        # whose runs have folders of their own below it.
        wrappers = {parent for start in starts for parent in start.parent.parents}
        for start in starts:
            if start.parent in wrappers:
                continue
            relative = start.parent.relative_to(config)
            span, rows, fallbacks = read_run(start)
            key = (config.name, group_of(relative))
            groups.setdefault(key, []).append((str(relative), span, rows, fallbacks))
    if not groups:
        raise CostError(f"{root}: no run folders (no run.log.cmd or command.log.cmd below it)")
    return groups


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def summarise(groups):
    """Table rows for each group and the totals."""
    header = ["Configuration", "Bench", "Runs", "Minutes", "Longest (s)", "Longest run",
              "Rows kept", "Gmin fallbacks"]
    rows = []
    total_span = total_rows = total_fallbacks = total_runs = 0
    longest_all = None
    for (config, group), runs in sorted(groups.items(), key=lambda item: (item[0][0], item[0][1] == FAULTS, item[0][1])):
        span = sum(run[1] for run in runs)
        kept = [run[2] for run in runs if run[2] is not None]
        fallbacks = sum(run[3] for run in runs)
        longest = max(runs, key=lambda run: run[1])
        rows.append([config, group, len(runs), minutes(span), f"{longest[1]:.0f}", longest[0],
                     str(sum(kept)) if kept else "none", fallbacks])
        total_runs += len(runs)
        total_span += span
        total_rows += sum(kept)
        total_fallbacks += fallbacks
        if longest_all is None or longest[1] > longest_all[1]:
            longest_all = (f"{config}/{longest[0]}", longest[1])
    rows.append(["all", "all", total_runs, minutes(total_span), f"{longest_all[1]:.0f}",
                 longest_all[0], total_rows, total_fallbacks])
    return header, rows, total_span


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulation cost of a sign-off run, from its run folders")
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    try:
        header, rows, total = summarise(collect(args.root))
    except (CostError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print("\n".join(rst_table(header, rows)))
    print(f"single-thread minutes = {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
