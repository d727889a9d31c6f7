#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_WORK = os.path.join(ROOT, "build", "flow")
PLATFORM = "sky130hd"
BLOCKS = {   # figure prefix: design, each run in a folder of its own named after the prefix
    "pixel": "kokil_pixel_logic",
    "column": "kokil_column_logic",
}
CORNERS = ("slow", "fast")   # timed for the slack figures
SESSIONS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "LIB_FILES"}   # Liberty variable
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
LOG_NAME = "flow.log"

EARLY_DERATE = 0.95
LATE_DERATE = 1.05
UNCONSTRAINED = 1e20   # ns, OpenSTA's slack where no path is timed

# POST-ROUTE COUNTS
ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)

# Each corner is timed in a session of its own, on the routed design and its extracted
# parasitics. The flow's own two-corner session gives the fast corner a sequential leakage
# some 300 times that of a single-corner session, so its power figures are not used.
CORNER_TCL = """\
set corner $::env(TIMING_CORNER)
foreach lib $::env($::env(TIMING_LIBS)) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(REPORTS_DIR)/corner_$corner.rpt w]
puts $report "setup_slack_ns = [worst_slack -max]"
puts $report "hold_slack_ns = [worst_slack -min]"
puts $report "power_uw = [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6}]"
close $report

report_checks -path_delay max -format end > $::env(REPORTS_DIR)/corner_${corner}_paths.rpt
report_checks -path_delay min -format end >> $::env(REPORTS_DIR)/corner_${corner}_paths.rpt
"""


class FlowError(Exception):
    pass


# REPORT READING

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if value is None:
        raise FlowError(f"{path} has no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is not a number: {value!r}")
    return value


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{key} in {path} is not a count: {value!r}")
    return int(value)


def drc_markers(path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path} is not a KLayout report database")
    return len(items.findall("item"))


def check_derate(path):
    found = {}
    for match in re.finditer(r"^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$", read_text(path), re.M):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise FlowError(f"unreadable derate in {path}: {match[0].strip()!r}") from None
    if found.get("early", 1.0) > EARLY_DERATE or found.get("late", 1.0) < LATE_DERATE:
        raise FlowError(f"{path} lacks the 5% early and late derates")


def read_corner(path):
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise FlowError(f"unreadable line in {path}: {line!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise FlowError(f"{match[1]} in {path} is not a number: {match[2]!r}") from None
    for name in ("setup_slack_ns", "hold_slack_ns", "power_uw"):
        value = figures.get(name)
        if value is None:
            raise FlowError(f"{path} has no {name}")
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FlowError(f"{name} in {path} is {value}, so no path was timed")
    return figures


def figures(work, design):
    """Figures of one block's run in work."""
    tail = os.path.join(PLATFORM, design, "base")
    logs = os.path.join(work, "logs", tail)
    reports = os.path.join(work, "reports", tail)
    results = os.path.join(work, "results", tail)

    check_derate(os.path.join(results, "6_final.sdc"))
    corners = {name: read_corner(os.path.join(reports, f"corner_{name}.rpt")) for name in SESSIONS}

    route_path = os.path.join(logs, "5_2_route.json")
    finish_path = os.path.join(logs, "6_report.json")
    route = read_metrics(route_path)
    finish = read_metrics(finish_path)
    violations = sum(count(route, key, route_path) for key in ROUTE_COUNTS)
    violations += sum(count(finish, key, finish_path) for key in FINISH_COUNTS)
    violations += drc_markers(os.path.join(reports, "6_drc.lyrdb"))

    result = {
        "setup_slack_ns": min(corners[name]["setup_slack_ns"] for name in CORNERS),
        "hold_slack_ns": min(corners[name]["hold_slack_ns"] for name in CORNERS),
        "violations": violations,
        "cells": count(finish, "finish__design__instance__count", finish_path),
        "area_um2": metric(finish, "finish__design__instance__area", finish_path),
        "die_um2": metric(finish, "finish__design__die__area", finish_path),
        "utilization": metric(finish, "finish__design__instance__utilization", finish_path),
    }
    for name, corner in corners.items():
        result[f"power_{name}_uw"] = corner["power_uw"]
    return result


def combined(blocks):
    """Each block's figures under its prefix, and the judged figures over all blocks: the worst
    slack of each kind and the violations of all blocks together."""
    if not blocks:
        raise FlowError("no block was run")
    result = {
        "setup_slack_ns": min(values["setup_slack_ns"] for values in blocks.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values in blocks.values()),
        "violations": sum(values["violations"] for values in blocks.values()),
    }
    for prefix, values in blocks.items():
        for name, value in values.items():
            result[f"{prefix}_{name}"] = value
    return result


# FLOW

def config(design):
    return os.path.join(ROOT, "flow", f"{design}.mk")


def make(work, environment, design, *goals):
    argv = ["make", "-f", os.path.join(environment["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={config(design)}", f"WORK_HOME={work}", *goals]
    with open(os.path.join(work, LOG_NAME), "a") as log:
        log.write(f"$ {' '.join(argv)}\n")
        log.flush()
        try:
            done = subprocess.run(argv, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"make did not start: {error.strerror}") from None
    if done.returncode != 0:
        raise FlowError(f"make {' '.join(goals)} exited with {done.returncode}, see {os.path.join(work, LOG_NAME)}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(work, design):
    """One block through the flow and its corner sessions, in work. Returns its CPU seconds."""
    environment = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise FlowError(f"{name} is not set")

    # Yosys's abc hangs on a long TMPDIR where TERM is unset.
    environment["TMPDIR"] = "/tmp"
    # The blocks run one after the other, each on two threads.
    environment.setdefault("NUM_CORES", "2")

    before = children_cpu()
    os.makedirs(work, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    with open(os.path.join(work, LOG_NAME), "w"):
        pass

    make(work, environment, design, "finish", "drc")

    script = os.path.join(work, "corner_timing.tcl")
    with open(script, "w") as handle:
        handle.write(CORNER_TCL)
    for corner, libraries in SESSIONS.items():
        make(work, dict(environment, TIMING_CORNER=corner, TIMING_LIBS=libraries), design, "run",
             f"RUN_SCRIPT={script}", f"RUN_LOG_NAME_STEM=corner_{corner}")
    return children_cpu() - before


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or DEFAULT_WORK)
    blocks = {}
    try:
        for prefix, design in BLOCKS.items():
            folder = os.path.join(work, prefix)
            cpu = run_flow(folder, design)
            blocks[prefix] = dict(figures(folder, design), cpu_s=round(cpu, 1))
        values = combined(blocks)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
