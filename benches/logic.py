#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

BENCHES = {
    "cal_tb": {
        "sources": ["benches/logic/cal_tb.sv", "model/kokil_model.sv", "rtl/kokil_cal.sv"],
        "figures": ("failures", "checks"),
        "reports": "FAIL ",
    },
    "cal_reset_tb": {
        "sources": ["benches/logic/cal_reset_tb.sv", "rtl/kokil_cal.sv"],
        "figures": ("sampled_bits", "unknown_outputs"),
        "reports": "unknown outputs at ",
    },
}

PRINTED = re.compile(r"^(\w+)\s*=\s*(.*?)$")
COUNT = re.compile(r"^\d+$")
SHOWN = 40   # report lines relayed from each bench; the log keeps all of them


class LogicError(Exception):
    pass


# PARSING

def figures(text, names):
    """Counts printed as 'name = N' for each of names, exactly once each."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise LogicError(f"'{match[1]}' is printed twice")
        if not COUNT.match(match[2]):
            raise LogicError(f"'{line.strip()}' is not a count")
        found[match[1]] = int(match[2])
    for name in names:
        if name not in found:
            raise LogicError(f"no line '{name} = N', so the bench did not run to its end")
    return found


def reports(text, prefix):
    return [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]


# SIMULATION

def run(command, log):
    """Runs one tool with its output in log, and returns that output."""
    try:
        with open(log, "w") as handle:
            status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise LogicError(f"{command[0]} could not start: {error}") from None
    text = Path(log).read_text(errors="replace")
    if status.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} ended with status {status.returncode}, see {log}")
    return text


def simulate(top, folder):
    bench = BENCHES[top]
    program = folder / f"{top}.vvp"
    run([IVERILOG, "-g2012", "-s", top, "-o", str(program)] + [str(ROOT / name) for name in bench["sources"]],
        folder / f"{top}.compile.log")
    return run([VVP, "-n", str(program)], folder / f"{top}.log")


def relay(lines, log):
    for line in lines[:SHOWN]:
        print(line)
    if len(lines) > SHOWN:
        print(f"{len(lines) - SHOWN} more such lines are in {log}")


# MAIN

def main():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "build" if base else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    try:
        search_text = simulate("cal_tb", folder)
        search = figures(search_text, BENCHES["cal_tb"]["figures"])
        if search["checks"] == 0:
            raise LogicError("the bench made no checks")
        failed = reports(search_text, BENCHES["cal_tb"]["reports"])
        if len(failed) != search["failures"]:
            raise LogicError(f"the bench counts {search['failures']} failures but lists {len(failed)}")
        reset_text = simulate("cal_reset_tb", folder)
        reset = figures(reset_text, BENCHES["cal_reset_tb"]["figures"])
        if reset["sampled_bits"] == 0:
            raise LogicError("the reset test sampled no outputs")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    relay(failed, folder / "cal_tb.log")
    print(f"failures = {search['failures']}")
    print(f"checks = {search['checks']}")
    relay(reports(reset_text, BENCHES["cal_reset_tb"]["reports"]), folder / "cal_reset_tb.log")
    print(f"reset test: {reset['sampled_bits']} output bits sampled")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
