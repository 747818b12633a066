#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py    Ladder DNL over fixed-seed mismatch samples
# ----------------------------------------------------------------------------

import argparse
import datetime
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gilrung.linearity import LinearityError, measure, read_sweep  # noqa: E402
from gilrung.tables import rst_table  # noqa: E402

RECORD = "ladder.txt"

# The MSB transition, the step from code 127 to 128
MSB_CODE = 128

LIMITS = (0.5, 0.25)


class SummaryError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    number: int
    msb: float
    worst: float
    worst_code: int


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    worst: float
    worst_sample: int


# ----------------------------------------------------------------------------
# Sample records
# ----------------------------------------------------------------------------

def sample_folders(folder, bench, corner):
    """Sample folders by number, and the names of the bench's other runs."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise SummaryError(f"no run folder {runs}")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(.+)")
    samples = {}
    others = []
    for path in sorted(runs.iterdir()):
        if not path.is_dir():
            continue
        match = pattern.fullmatch(path.name)
        if not match:
            others.append(path.name)
            continue
        if not match.group(1).isdigit():
            raise SummaryError(f"{path}: sample number {match.group(1)!r} is not a whole number")
        samples[int(match.group(1))] = path
    return samples, others


def read_sample(number, path):
    try:
        result = measure(read_sweep(path / RECORD))
    except (LinearityError, OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"sample {number}: {error}") from error
    return Sample(number=number,
                  msb=result.dnl.values[MSB_CODE],
                  worst=result.dnl.magnitude,
                  worst_code=result.dnl.worst_code)


def collect(folder, expected, bench="ladder", corner="tt"):
    if expected < 2:
        raise SummaryError(f"{expected} samples asked, a standard deviation needs at least 2")
    folders, others = sample_folders(folder, bench, corner)
    missing = [number for number in range(1, expected + 1) if number not in folders]
    if missing:
        shown = ", ".join(str(number) for number in missing[:10])
        if len(missing) > 10:
            shown += ", ..."
        raise SummaryError(f"{len(missing)} of {expected} {corner} samples have no run folder "
                           f"under {Path(folder) / 'spec' / bench} (sample {shown})")
    extra = sorted(number for number in folders if number > expected)
    if extra:
        raise SummaryError(f"{len(folders)} {corner} sample folders found where {expected} "
                           f"were asked, so the folder is not from that run")
    samples = [read_sample(number, folders[number]) for number in range(1, expected + 1)]
    return samples, others


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def spread(samples, figure):
    values = [figure(sample) for sample in samples]
    worst = max(samples, key=lambda sample: abs(figure(sample)))
    return Spread(mean=statistics.fmean(values),
                  sigma=statistics.stdev(values),
                  worst=figure(worst),
                  worst_sample=worst.number)


def normal_loss(mean, sigma, limit):
    """Fraction of a normal distribution outside -limit..+limit."""
    if sigma == 0:
        return 0.0 if abs(mean) < limit else 1.0
    scale = sigma * math.sqrt(2)
    return 0.5 * math.erfc((limit - mean) / scale) + 0.5 * math.erfc((limit + mean) / scale)


def normal_yield(mean, sigma, limit):
    return 1.0 - normal_loss(mean, sigma, limit)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def limit_label(limit):
    return f"{limit:.2f}".replace(".", "p")


def summarise(folder, expected, command, bench="ladder", corner="tt"):
    try:
        samples, others = collect(folder, expected, bench, corner)
    except SummaryError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    msb = spread(samples, lambda sample: sample.msb)
    worst = spread(samples, lambda sample: sample.worst)
    at_msb = sum(1 for sample in samples if sample.worst_code == MSB_CODE)

    header = ["Figure (LSB)", "Samples", "Mean", "Std dev", "Worst", "Sample"]
    rows = [[f"DNL at code {MSB_CODE}", str(len(samples)), f"{msb.mean:+.4f}",
             f"{msb.sigma:.4f}", f"{msb.worst:+.4f}", str(msb.worst_sample)],
            ["Worst |DNL|", str(len(samples)), f"{worst.mean:.4f}",
             f"{worst.sigma:.4f}", f"{worst.worst:.4f}", str(worst.worst_sample)]]
    print("\n".join(rst_table(header, rows)))

    print(f"samples = {len(samples)}")
    print(f"dnl{MSB_CODE}_mean_lsb = {msb.mean:+.6f}")
    print(f"dnl{MSB_CODE}_sigma_lsb = {msb.sigma:.6f}")
    print(f"dnl{MSB_CODE}_worst_lsb = {msb.worst:+.6f}")
    print(f"dnl{MSB_CODE}_worst_sample = {msb.worst_sample}")
    print(f"dnl_mean_lsb = {worst.mean:.6f}")
    print(f"dnl_sigma_lsb = {worst.sigma:.6f}")
    print(f"dnl_worst_lsb = {worst.worst:.6f}")
    print(f"dnl_worst_sample = {worst.worst_sample}")
    print(f"dnl_worst_at_code{MSB_CODE}_samples = {at_msb}")
    for limit in LIMITS:
        loss = normal_loss(msb.mean, msb.sigma, limit)
        within = sum(1 for sample in samples if abs(sample.msb) < limit)
        name = limit_label(limit)
        print(f"yield_{name}_lsb = {1.0 - loss:.9f}")
        print(f"loss_{name}_lsb_ppm = {loss * 1e6:.4g}")
        print(f"within_{name}_lsb_samples = {within}")

    print(f"note: the yields assume that DNL at code {MSB_CODE} is normal with the mean "
          f"and standard deviation above (n - 1 in the divisor), and count a sample "
          f"as good when |DNL({MSB_CODE})| is below the limit")
    print(f"note: read {len(samples)} {corner} sample runs of the {bench} bench")
    if others:
        print(f"note: other runs of the bench, not read: {', '.join(others)}")
    print(f"command: {command}")
    print(f"date: {datetime.date.today().isoformat()}")
    return 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Ladder DNL over mismatch samples.")
    parser.add_argument("folder", help="--out folder of a finished signoff sim")
    parser.add_argument("--samples", type=int, required=True,
                        help="samples that the run was asked for")
    parser.add_argument("--bench", default="ladder")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    words = ["python3", "sweeps/mismatch.py", arguments.folder,
             "--samples", str(arguments.samples)]
    if arguments.bench != "ladder":
        words += ["--bench", arguments.bench]
    if arguments.corner != "tt":
        words += ["--corner", arguments.corner]
    return summarise(arguments.folder, arguments.samples, " ".join(words),
                     arguments.bench, arguments.corner)


if __name__ == "__main__":
    sys.exit(main())
