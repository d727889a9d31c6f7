#!/usr/bin/env python3
"""CPU time of every ngspice run of a signoff run, from the 'Total analysis time' that each deck
prints with rusage."""

import re
import sys
from pathlib import Path

TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)")


def analysis_seconds(log):
    seconds = [float(match[1]) for match in map(TIME_LINE.match, log.read_text(errors="replace").splitlines()) if match]
    return sum(seconds) if seconds else None


def table(spec_folder):
    rows = []
    for log in sorted(Path(spec_folder).glob("*/*/run.log")):
        rows.append((log.parent.parent.name, log.parent.name, analysis_seconds(log)))
    return rows


def main(arguments):
    if len(arguments) != 1:
        print("usage: cpu_table.py build/signoff/NAME/spec", file=sys.stderr)
        return 2
    rows = table(arguments[0])
    if not rows:
        print(f"cpu_table: no run logs under {arguments[0]}", file=sys.stderr)
        return 1
    print(f"{'bench':<16} {'run':<28} {'cpu_s':>8}")
    for bench, run, seconds in rows:
        shown = f"{seconds:8.1f}" if seconds is not None else "  no time in its log"
        print(f"{bench:<16} {run:<28} {shown}")
    timed = [seconds for _, _, seconds in rows if seconds is not None]
    print(f"{'all':<16} {len(rows):<28} {sum(timed):8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
