#!/usr/bin/env python3
"""CPU time of every run of a signoff run: for a deck, the 'Total analysis time' that it prints with
rusage; for a command bench, the cpu_s that the command prints for its own simulations."""

import re
import sys
from pathlib import Path

TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)")
COMMAND_LINE = re.compile(r"^cpu_s = (\S+)")


def analysis_seconds(log):
    seconds = [float(match[1]) for match in map(TIME_LINE.match, log.read_text(errors="replace").splitlines()) if match]
    return sum(seconds) if seconds else None


def command_seconds(log):
    seconds = [float(match[1]) for match in map(COMMAND_LINE.match, log.read_text(errors="replace").splitlines()) if match]
    return seconds[-1] if seconds else None


def table(spec_folder):
    rows = []
    for run in sorted(path.parent for path in Path(spec_folder).glob("*/*/*.log")
                      if path.name in ("run.log", "command.log")):
        if any(row[:2] == (run.parent.name, run.name) for row in rows):
            continue
        if (run / "run.log").is_file():
            rows.append((run.parent.name, run.name, analysis_seconds(run / "run.log")))
        else:
            rows.append((run.parent.name, run.name, command_seconds(run / "command.log")))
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
