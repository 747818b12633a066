#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tap_sweep.py    DNL through the ladder tap against the ladder's
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gilrung.linearity import Figure, LinearityError, measure, read_sweep  # noqa: E402

BENCH = "tap_sweep"
LADDER_RECORD = "vdac_off.txt"
PAD_RECORD = "pad_on.txt"


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    ladder: Figure
    pad: Figure
    difference_code: int
    difference: float

    @property
    def gain(self):
        return self.pad.lsb / self.ladder.lsb


def compare(ladder_pairs, pad_pairs):
    """DNL of both records, their largest difference and the gain between them."""
    ladder = measure(ladder_pairs).dnl
    pad = measure(pad_pairs).dnl
    differences = {code: pad.values[code] - ladder.values[code] for code in sorted(ladder.values)}
    code = max(differences, key=lambda step: abs(differences[step]))
    return Comparison(ladder=ladder, pad=pad, difference_code=code,
                      difference=differences[code])


# ----------------------------------------------------------------------------
# Summary of a finished signoff sim
# ----------------------------------------------------------------------------

def summarise(folder):
    runs = sorted(path for path in Path(folder).glob(f"spec/{BENCH}/*") if path.is_dir())
    if not runs:
        print(f"tap_sweep: no runs of {BENCH} under {folder}", file=sys.stderr)
        return 1

    lines = []
    for run in runs:
        try:
            result = compare(read_sweep(run / LADDER_RECORD), read_sweep(run / PAD_RECORD))
        except (LinearityError, OSError, UnicodeDecodeError) as error:
            print(f"tap_sweep: {run.name}: {error}", file=sys.stderr)
            return 1
        lines += [
            f"run = {run.name}",
            f"dnl_vdac_off_lsb = {result.ladder.magnitude:.6f}",
            f"dnl_vdac_off_code = {result.ladder.worst_code}",
            f"dnl_pad_on_lsb = {result.pad.magnitude:.6f}",
            f"dnl_pad_on_code = {result.pad.worst_code}",
            f"dnl_difference_lsb = {abs(result.difference):.3e}",
            f"dnl_difference_signed = {result.difference:+.3e}",
            f"dnl_difference_code = {result.difference_code}",
            f"gain = {result.gain:.6f}",
            f"gain_error_pct = {(result.gain - 1) * 100:+.4f}",
        ]
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="DNL of the pad through the tap against that of vdac with the tap off.")
    parser.add_argument("folder", help="the --out folder of signoff sim for the tap_sweep bench")
    arguments = parser.parse_args(argv)
    return summarise(arguments.folder)


if __name__ == "__main__":
    sys.exit(main())
