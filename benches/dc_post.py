#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc_post.py    Linearity figures of a dc or ladder bench run
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gilrung.linearity import LinearityError, measure, read_sweep  # noqa: E402


def report(run_folder, ladder_only=False):
    run_folder = Path(run_folder)

    # DNL at the ladder
    ladder = measure(read_sweep(run_folder / "ladder.txt"))
    lines = [
        f"dnl_lsb = {ladder.dnl.magnitude:.6f}",
        f"dnl_worst_signed = {ladder.dnl.worst:+.6f}",
        f"dnl_worst_code = {ladder.dnl.worst_code}",
    ]
    if ladder_only:
        return lines + [f"ladder_inl_lsb = {ladder.inl.magnitude:.6f}"]

    # INL at the buffered output
    output = measure(read_sweep(run_folder / "output.txt"))
    return lines + [
        f"inl_lsb = {output.inl.magnitude:.6f}",
        f"inl_worst_signed = {output.inl.worst:+.6f}",
        f"inl_worst_code = {output.inl.worst_code}",
        f"ladder_inl_lsb = {ladder.inl.magnitude:.6f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dc_post.py")
    parser.add_argument("--ladder", action="store_true",
                        help="the run wrote ladder.txt alone (ladder bench)")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dc_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = report(folder, ladder_only=arguments.ladder)
    except (LinearityError, OSError, UnicodeDecodeError) as error:
        print(f"dc_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
