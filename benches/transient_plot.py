#!/usr/bin/env python3
"""Picture of one calibration and one hit from the func deck, or of the measured frame from the
frames deck, from the vectors that the deck writes."""

import argparse
import sys
from pathlib import Path

import measure

LAYOUTS = {
    "func": [
        ("elec - eref (mV)", None),
        ("logic (V)", ["v(por_n)", "v(cal_done)", "v(rst_n)"]),
        ("latch (V)", ["v(hit)"]),
    ],
    "frames": [
        ("elec - eref (mV)", None),
        ("logic (V)", ["v(frame)", "v(rst_n)"]),
        ("latch (V)", ["v(hit)"]),
        ("count", ["v(result_level)"]),
    ],
}


def differential_mv(table):
    elec, eref = measure.column(table, "v(elec)"), measure.column(table, "v(eref)")
    return [1e3 * (a - b) for a, b in zip(elec, eref)]


def last_frame(table, vdd):
    """Rows from one clock before the measured frame, the last rise of frame, to the rise of
    show_last, after which the result field holds last instead of count."""
    time = measure.column(table, "time")
    rises = measure.crossings(time, measure.column(table, "v(frame)"), vdd / 2, True)
    if not rises:
        raise measure.MeasureError("frame never rises")
    start = rises[-1] - measure.CLOCK_PERIOD
    shown = measure.crossings(time, measure.column(table, "v(show_last)"), vdd / 2, True, start=start)
    if not shown:
        raise measure.MeasureError("show_last never rises after the frame")
    return {name: [value for instant, value in zip(time, values) if start <= instant < shown[0]]
            for name, values in table.items()}


def plot(table, path, title, panels):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_ms = [1e3 * instant for instant in measure.column(table, "time")]
    ratios = [3] + [1.2] + [1] * (len(panels) - 2)
    figure, axes = plt.subplots(len(panels), 1, figsize=(7, 1.5 + len(panels)), sharex=True,
                                gridspec_kw={"height_ratios": ratios})
    for axis, (label, names) in zip(axes, panels):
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
    parser.add_argument("data", help="func.dat of one func run, or frames.dat with --deck frames")
    parser.add_argument("png")
    parser.add_argument("--deck", choices=sorted(LAYOUTS), default="func")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the run, for the frame edges")
    parser.add_argument("--title", default="")
    options = parser.parse_args(arguments)
    panels = LAYOUTS[options.deck]
    try:
        table = measure.read_table(options.data)
        extra = ["v(show_last)"] if options.deck == "frames" else []
        for name in ["v(elec)", "v(eref)"] + extra + [n for _, names in panels if names for n in names]:
            measure.column(table, name)
        if options.deck == "frames":
            table = last_frame(table, options.vdd)
    except measure.MeasureError as error:
        print(f"transient_plot.py: {error}", file=sys.stderr)
        return 1
    plot(table, options.png, options.title, panels)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
