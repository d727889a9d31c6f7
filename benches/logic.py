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

LOGIC_SOURCES = ["rtl/kokil_column_logic.sv", "rtl/kokil_pixel_logic.sv", "rtl/kokil_logic.sv"]

BENCHES = {
    "cal_tb": {
        "sources": ["benches/logic/cal_tb.sv", "model/kokil_model.sv"] + LOGIC_SOURCES,
        "figures": ("failures", "checks"),
        "reports": "FAIL ",
    },
    "modes_tb": {
        "sources": ["benches/logic/modes_tb.sv"] + LOGIC_SOURCES,
        "figures": ("failures", "checks"),
        "reports": "FAIL ",
    },
    "logic_reset_tb": {
        "sources": ["benches/logic/logic_reset_tb.sv"] + LOGIC_SOURCES,
        "figures": ("sampled_bits", "unknown_outputs"),
        "reports": "unknown outputs at ",
    },
}
SELF_CHECKING = ("cal_tb", "modes_tb")
RESET_TEST = "logic_reset_tb"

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


def self_checking(top, folder):
    """Failures and checks of one self-checking bench, and its failure lines."""
    bench = BENCHES[top]
    text = simulate(top, folder)
    found = figures(text, bench["figures"])
    if found["checks"] == 0:
        raise LogicError(f"{top} made no checks")
    failed = reports(text, bench["reports"])
    if len(failed) != found["failures"]:
        raise LogicError(f"{top} counts {found['failures']} failures but lists {len(failed)}")
    return found, failed


# MAIN

def main():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "build" if base else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    try:
        results = {top: self_checking(top, folder) for top in SELF_CHECKING}
        reset_text = simulate(RESET_TEST, folder)
        reset = figures(reset_text, BENCHES[RESET_TEST]["figures"])
        if reset["sampled_bits"] == 0:
            raise LogicError("the reset test sampled no outputs")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for top, (found, failed) in results.items():
        relay(failed, folder / f"{top}.log")
        print(f"{top}: {found['failures']} failures in {found['checks']} checks")
    print(f"failures = {sum(found['failures'] for found, _ in results.values())}")
    print(f"checks = {sum(found['checks'] for found, _ in results.values())}")
    relay(reports(reset_text, BENCHES[RESET_TEST]["reports"]), folder / f"{RESET_TEST}.log")
    print(f"reset test: {reset['sampled_bits']} output bits sampled")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
