#!/usr/bin/env python3
"""Tables of the block benches for doc/blocks.md, read from the logs of their signoff sim runs."""

import argparse
import math
import re
import sys
from pathlib import Path

CONFIG = "signoff/kokil.toml"
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")

# FIGURES OF EACH BENCH
BENCHES = {
    "preamp_probe": {
        "target": "preamp-probe",
        "about": "The preamp runs on its real bias, trim DAC and latch, with both inputs at "
                 "0.95 V behind the closed reset switches and their 2 kOhm buffers. The gain is "
                 "taken at code 32. The step and the range are the input differences that level "
                 "the outputs at codes 0 and 63. The levels at the end codes are read in a clocked "
                 "transient at the end of a reset phase. The output resistance is the move of "
                 "one output for 10 nA pushed into it alone, with both inputs at 0.95 V. The branch "
                 "currents are read at code 32 with both inputs at 0.95 V, and the output pole "
                 "where the impedance of outp has fallen by 3 dB.",
        "figures": [
            ("gain", "differential gain at code 32", ""),
            ("lsb_mv", "code step at the input, mean of the 63", "mV"),
            ("range_mv", "half the span of the 64 codes at the input", "mV"),
            ("code0_pair_inp_vds_mv", "Vds of the inp device at code 0", "mV"),
            ("code0_pair_inn_vds_mv", "Vds of the inn device at code 0", "mV"),
            ("code0_tail_vds_mv", "tail Vds at code 0", "mV"),
            ("code0_outp_v", "outp at code 0", "V"),
            ("code0_outn_v", "outn at code 0", "V"),
            ("code63_pair_inp_vds_mv", "Vds of the inp device at code 63", "mV"),
            ("code63_pair_inn_vds_mv", "Vds of the inn device at code 63", "mV"),
            ("code63_tail_vds_mv", "tail Vds at code 63", "mV"),
            ("code63_outp_v", "outp at code 63", "V"),
            ("code63_outn_v", "outn at code 63", "V"),
            ("code0_outp_rout_kohm", "output resistance of outp at code 0", "kOhm"),
            ("code0_outn_rout_kohm", "output resistance of outn at code 0", "kOhm"),
            ("code63_outp_rout_kohm", "output resistance of outp at code 63", "kOhm"),
            ("code63_outn_rout_kohm", "output resistance of outn at code 63", "kOhm"),
            ("pair_ua", "current of one pair device at code 32", "uA"),
            ("diode_ua", "current of one diode load at code 32", "uA"),
            ("bleeder_ua", "current of one side's two bleeders", "uA"),
            ("dac_reference_na", "trim DAC reference stack", "nA"),
            ("dac_unit_na", "one trim DAC unit", "nA"),
            ("pole_mhz", "output pole, from the impedance of outp", "MHz"),
        ],
    },
    "sense_settle": {
        "target": "sense-settle",
        "about": "The reference level vpref steps 20 mV down through 2 kOhm while a kit buffer holds "
                 "rst_n low. "
                 "Each node carries the electrode's two elements and the preamp input. The settling "
                 "time runs from the start of the step until eref stays within 10 uV of its final "
                 "level.",
        "figures": [
            ("settle_us", "settling to 10 uV", "us"),
            ("step_mv", "step on eref", "mV"),
        ],
    },
    "dac_transfer": {
        "target": "dac-transfer",
        "about": "The 64 codes are operating points with the trim bits at 0 and vdd. The DAC alone "
                 "sinks from the loads of a preamp with both inputs at 0.95 V and vbn from the real "
                 "bias, and its current is that of outp less that of outn. The same bits drive the "
                 "core, extracted, with both nodes in reset on 0.95 V and clk low, and its output is "
                 "outp less outn. DNL and INL are in code steps from the line through the end codes. "
                 "The half step of the core is taken against its mean step from code 24 to 40, "
                 "because the loads bow the output's transfer. The devices are nominal, so DNL shows "
                 "only its systematic part. The bench prints every code, and the table shows four of "
                 "them.",
        "figures": [
            ("lsb_na", "mean code step of the DAC alone", "nA"),
            ("dnl_lsb_max", "largest DNL of the DAC alone", "LSB"),
            ("inl_lsb_max", "largest INL of the DAC alone", "LSB"),
            ("monotonic", "DAC alone monotonic, 1 or 0", ""),
            ("dac_half_step_lsb", "move of the DAC alone as th rises at code 32", "LSB"),
            ("out_lsb_mv", "mean code step of the core's output", "mV"),
            ("out_dnl_lsb_max", "largest DNL of the core's output", "LSB"),
            ("out_inl_lsb_max", "largest INL of the core's output", "LSB"),
            ("half_step_lsb", "move of the core's output as th rises at code 32", "LSB"),
            ("code0_idiff_na", "current at code 0", "nA"),
            ("code31_idiff_na", "current at code 31", "nA"),
            ("code32_idiff_na", "current at code 32", "nA"),
            ("code63_idiff_na", "current at code 63", "nA"),
            ("code0_vdiff_mv", "core's output at code 0", "mV"),
            ("code32_vdiff_mv", "core's output at code 32", "mV"),
            ("code63_vdiff_mv", "core's output at code 63", "mV"),
        ],
    },
    "latch_decision": {
        "target": "latch-decision",
        "about": "The latch decides 0.1 mV at four common-mode levels, from the lowest to the "
                 "highest preamp output at trim codes 0 and 63. These levels come from operating "
                 "points of the preamp on its real bias and trim DAC in the same run, with both "
                 "inputs at 0.95 V. Each latch input is driven through the largest output "
                 "resistance found there and carries the preamp's own 0.29 pF MIM output "
                 "capacitor, so the kickback is read on the node that stands for the preamp "
                 "output.",
        "figures": [
            ("preamp_low_v", "lowest preamp output", "V"),
            ("preamp_high_v", "highest preamp output", "V"),
            ("rsource_kohm", "source resistance, largest of the four", "kOhm"),
            ("decision_ns_worst", "slowest decision", "ns"),
            ("wrong_decisions", "wrong decisions of the 8", ""),
            ("ivdd_na", "mean supply current", "nA"),
            ("leak_na", "largest leakage in a held phase", "nA"),
            ("kickback_mv", "kickback on the preamp output inp", "mV"),
            ("kickback_diff_mv", "differential kickback on the preamp outputs", "mV"),
        ],
    },
}


class TableError(Exception):
    pass


# READING

def read_figures(log):
    """Every "name = number" line of an ngspice log, the last value of each name kept."""
    if not log.is_file():
        raise TableError(f"{log}: no such file")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def run_log(runs, bench, corner):
    return runs / bench / corner / "spec" / bench / corner / "run.log"


def bench_figures(runs, bench, corners):
    """The table's figures of one bench at each corner. A missing or unfinished figure fails."""
    if bench not in BENCHES:
        raise TableError(f"{bench}: not a block bench of this table")
    values = {}
    for corner in corners:
        log = run_log(runs, bench, corner)
        figures = read_figures(log)
        for name, _, _ in BENCHES[bench]["figures"]:
            if name not in figures:
                raise TableError(f"{log}: {name} was not printed")
            if not math.isfinite(figures[name]):
                raise TableError(f"{log}: {name} is {figures[name]}")
        values[corner] = figures
    return values


# WRITING

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def bench_section(bench, corners, values):
    spec = BENCHES[bench]
    if len(corners) > 1:
        where = ", ".join(corners[:-1]) + " and " + corners[-1]
    else:
        where = corners[0]
    lines = [
        f"## {bench}",
        "",
        f"{spec['about']} `make {spec['target']}` runs "
        f"`signoff sim {CONFIG} {bench} --corner CORNER` at {where}.",
        "",
        "| figure | meaning | unit | " + " | ".join(corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
    ]
    for name, about, unit in spec["figures"]:
        cells = " | ".join(number(values[corner][name]) for corner in corners)
        lines.append(f"| `{name}` | {about} | {unit} | {cells} |")
    lines.append("")
    return lines


def document(sections):
    lines = [
        "# Block benches",
        "",
        "These figures are schematic, except those of the core in dac_transfer, which come from "
        "its extraction. Each comes from the block bench named in its section, run by "
        f"`make blocks` through `signoff sim {CONFIG}` at the corners of its columns. "
        "`make blocks` writes this file again.",
        "",
    ]
    for section in sections:
        lines.extend(section)
    return "\n".join(lines)


def parse_bench(text):
    bench, _, corners = text.partition(":")
    corners = [corner for corner in corners.split(",") if corner]
    if not corners:
        raise TableError(f"{text}: no corners, write BENCH:CORNER,CORNER")
    return bench, corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of the runs, one RUNS/BENCH/CORNER each")
    parser.add_argument("benches", nargs="+", help="BENCH:CORNER,CORNER in the order of the file")
    parser.add_argument("--write", type=Path, help="the Markdown file to write")
    args = parser.parse_args(argv)
    try:
        sections = []
        for text in args.benches:
            bench, corners = parse_bench(text)
            values = bench_figures(args.runs, bench, corners)
            for corner in corners:
                shown = ", ".join(f"{name}={number(values[corner][name])}"
                                  for name, _, _ in BENCHES[bench]["figures"])
                print(f"{bench} {corner}: {shown}")
            sections.append(bench_section(bench, corners, values))
    except TableError as error:
        print(f"block_table: {error}", file=sys.stderr)
        return 1
    if args.write:
        args.write.write_text(document(sections))
    return 0


if __name__ == "__main__":
    sys.exit(main())
