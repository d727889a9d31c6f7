#!/usr/bin/env python3
"""Tables of the block benches at the corners and the crossings, read from the logs of make crossings."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "blocks"))

from block_table import TableError, number, read_figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CROSSINGS = ["ss_1v62_0c", "ff_1v62_70c", "ss_rc_low", "ff_rc_high"]

# FIGURES OF EACH BLOCK
# Each row is (run, figure, meaning, unit). A run is a bench, or a bench and the suffix
# that signoff gives a run swept with --at.
BLOCKS = [
    ("sense", [
        ("sense_settle", "settle_us", "settling of the 20 mV step to 10 uV", "us"),
        ("sense_settle", "step_mv", "step on eref", "mV"),
    ]),
    ("preamp", [
        ("preamp_probe", "gain", "differential gain at code 32", ""),
        ("preamp_probe", "lsb_mv", "code step at the input", "mV"),
        ("preamp_probe", "range_mv", "half the trim span at the input", "mV"),
        ("preamp_probe", "pair_vds_min_mv", "least pair Vds at the end codes", "mV"),
        ("preamp_probe", "tail_vds_min_mv", "least tail Vds at the end codes", "mV"),
        ("preamp_probe", "code0_outn_v", "lower output at code 0", "V"),
        ("preamp_probe", "code0_outp_v", "higher output at code 0", "V"),
        ("preamp_probe", "code0_outp_rout_kohm", "output resistance, higher output", "kOhm"),
        ("preamp_probe", "code0_outn_rout_kohm", "output resistance, lower output", "kOhm"),
    ]),
    ("latch", [
        ("latch_decision", "preamp_low_v", "lowest preamp output of the end codes", "V"),
        ("latch_decision", "preamp_high_v", "highest preamp output of the end codes", "V"),
        ("latch_decision", "rsource_kohm", "source resistance", "kOhm"),
        ("latch_decision", "decision_ns_worst", "slowest decision at 0.1 mV", "ns"),
        ("latch_decision", "wrong_decisions", "wrong decisions of the 8", ""),
        ("latch_decision", "kickback_mv", "kickback on the preamp output", "mV"),
        ("latch_decision", "kickback_diff_mv", "differential kickback on the preamp outputs", "mV"),
        ("latch_decision", "leak_na", "largest leakage in a held phase", "nA"),
    ]),
    ("trim DAC", [
        ("dac_transfer", "lsb_na", "mean code step", "nA"),
        ("dac_transfer", "dnl_lsb_max", "largest DNL", "LSB"),
        ("dac_transfer", "inl_lsb_max", "largest INL", "LSB"),
        ("dac_transfer", "monotonic", "monotonic, 1 or 0", ""),
    ]),
    ("bias", [
        ("startup/tramp_1e-06", "settle_us", "start-up, 1 us ramp", "us"),
        ("startup/tramp_0.001", "settle_us", "start-up, 1 ms ramp", "us"),
        ("startup/tramp_1e-06", "iref_ua", "mirrored unit current", "uA"),
    ]),
]


# READING

def run_folder(runs, run, corner):
    """make crossings puts each bench at each corner in RUNS/BENCH/CORNER."""
    bench, _, suffix = run.partition("/")
    name = f"{corner}_{suffix}" if suffix else corner
    return runs / bench / corner / "spec" / bench / name


def run_figures(runs, run, corner):
    folder = run_folder(runs, run, corner)
    figures = read_figures(folder / "run.log")
    post = folder / "post.log"
    if post.is_file():
        figures.update(read_figures(post))
    return folder, figures


def block_values(runs, rows, corners):
    """Every figure of one block at each corner. A missing or unfinished figure fails."""
    values = {}
    for run, name, _, _ in rows:
        for corner in corners:
            folder, figures = run_figures(runs, run, corner)
            if name not in figures:
                raise TableError(f"{folder}: {name} was not printed")
            if not math.isfinite(figures[name]):
                raise TableError(f"{folder}: {name} is {figures[name]}")
            values[run, name, corner] = figures[name]
    return values


# WRITING

def block_table(block, rows, corners, values):
    lines = [
        f"### {block}",
        "",
        "| figure | unit | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    for run, name, about, unit in rows:
        cells = " | ".join(number(values[run, name, corner]) for corner in corners)
        lines.append(f"| {about} (`{name}`) | {unit} | {cells} |")
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of the runs, one RUNS/BENCH/CORNER each")
    args = parser.parse_args(argv)
    corners = CORNERS + CROSSINGS
    lines = []
    try:
        for block, rows in BLOCKS:
            lines.extend(block_table(block, rows, corners, block_values(args.runs, rows, corners)))
    except TableError as error:
        print(f"crossing_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
