#!/usr/bin/env python3
"""Picture of one calibration and one hit, from the vectors that the func deck writes."""

import argparse
import sys
from pathlib import Path

import measure

PANELS = [
    ("elec - eref (mV)", None),
    ("logic (V)", ["v(por_n)", "v(cal_done)", "v(rst_n)"]),
    ("latch (V)", ["v(hit)"]),
]


def differential_mv(table):
    elec, eref = measure.column(table, "v(elec)"), measure.column(table, "v(eref)")
    return [1e3 * (a - b) for a, b in zip(elec, eref)]


def plot(table, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_ms = [1e3 * instant for instant in measure.column(table, "time")]
    figure, axes = plt.subplots(len(PANELS), 1, figsize=(7, 5.5), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1.2, 1]})
    for axis, (label, names) in zip(axes, PANELS):
        if names is None:
            axis.plot(time_ms, differential_mv(table), linewidth=0.8)
        else:
            for name in names:
                axis.plot(time_ms, measure.column(table, name), linewidth=0.8, label=name[2:-1])
            axis.legend(loc="upper left", fontsize=7, ncol=len(names))
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    axes[-1].set_xlabel("time (ms)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="func.dat of one func run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    options = parser.parse_args(arguments)
    try:
        table = measure.read_table(options.data)
        for name in ["v(elec)", "v(eref)"] + [n for _, names in PANELS if names for n in names]:
            measure.column(table, name)
    except measure.MeasureError as error:
        print(f"transient_plot.py: {error}", file=sys.stderr)
        return 1
    plot(table, options.png, options.title)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
