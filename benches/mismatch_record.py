#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

BENCH = "offset"
LIMITS = Path("signoff/kokil.limits.toml")
COMMAND = "make mismatch"
FIGURES = ("untrimmed_mv", "residual_mv", "untrimmed_signed_mv", "residual_signed_mv", "cal_clocks")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
RUN_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
SEED_OPTION = re.compile(r"^\.option seed=(\d+)\b", re.M)
UNTRIMMED_BIN = 0.256    # mV, eight search steps
RESIDUAL_BIN = 0.064     # mV, two search steps


class RecordError(Exception):
    pass


# READING

def read_figures(post_log):
    """What measure.py printed for one seed. Any other line, or a figure left out, fails."""
    post_log = Path(post_log)
    if not post_log.is_file():
        raise RecordError(f"{post_log}: no such file")
    figures = {}
    for line in post_log.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RecordError(f"{post_log}: not a figure: '{line.strip()}'")
        figures[match[1]] = value
    if missing := [name for name in FIGURES if name not in figures]:
        raise RecordError(f"{post_log}: {', '.join(missing)} not printed")
    for offset in ("untrimmed", "residual"):
        if abs(abs(figures[f"{offset}_signed_mv"]) - figures[f"{offset}_mv"]) > 1e-6:
            raise RecordError(f"{post_log}: {offset}_signed_mv and {offset}_mv disagree")
    return figures


def run_folders(runs, seeds):
    """{seed: folder} of the bench's runs, checked against the seed that each deck set."""
    bench_folder = Path(runs) / "spec" / BENCH
    if not bench_folder.is_dir():
        raise RecordError(f"{bench_folder}: no such folder")
    folders, corners = {}, set()
    for folder in sorted(bench_folder.iterdir()):
        match = RUN_FOLDER.match(folder.name)
        if not match:
            raise RecordError(f"{folder}: not a mismatch run")
        seed = int(match[2])
        deck = folder / "run.sp"
        used = SEED_OPTION.search(deck.read_text(errors="replace")) if deck.is_file() else None
        if not used or int(used[1]) != seed:
            raise RecordError(f"{deck}: no .option seed={seed}")
        corners.add(match[1])
        folders[seed] = folder
    if sorted(folders) != list(range(1, seeds + 1)):
        raise RecordError(f"{bench_folder}: {len(folders)} runs, not seeds 1 to {seeds}")
    if len(corners) != 1:
        raise RecordError(f"{bench_folder}: runs at {', '.join(sorted(corners))}, not at one corner")
    return corners.pop(), folders


def netlist_kind(runs):
    """schematic or extracted, as signoff wrote it beside every figure of the run."""
    path = Path(runs) / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with open(path, newline="") as stream:
        kinds = {row.get("netlist") for row in csv.DictReader(stream)}
    if len(kinds) != 1 or None in kinds:
        raise RecordError(f"{path}: netlists {kinds or 'not named'}")
    kind = kinds.pop()
    return "extracted" if kind == "layout" else kind


def offset_limits(path=LIMITS):
    """(row, figure, max, unit, stretch) of every row that bounds a figure of the bench."""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    limits = [(row["name"], row["figure"].split(".", 1)[1], row["max"], row.get("unit", ""), row.get("stretch", False))
              for row in rows if row.get("figure", "").startswith(f"{BENCH}.") and "max" in row]
    if not limits:
        raise RecordError(f"{path}: no row bounds a figure of the {BENCH} bench")
    if unknown := [figure for _, figure, _, _, _ in limits if figure not in FIGURES]:
        raise RecordError(f"{path}: {', '.join(unknown)} is not a figure of measure.py")
    return limits


# FIGURES

def summary(values):
    if len(values) < 2:
        raise RecordError(f"{len(values)} seeds are too few for a sigma")
    return {"count": len(values), "mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "worst": max(values, key=abs)}


def misses(figures, limits):
    return [(row, bound, unit, stretch) for row, figure, bound, unit, stretch in limits if figures[figure] > bound]


# DOCUMENT

def bound_text(limits, figure):
    bounds = [f"{bound:g} {unit}" + " (stretch)" * stretch for _, name, bound, unit, stretch in limits if name == figure]
    return ", ".join(bounds) or "reported"


def run_name(corner, netlist, seeds):
    return f"{BENCH} bench, {netlist}, {corner}, seeds 1 to {seeds}"


def document(corner, netlist, seeds, figures, unread, limits, histogram):
    rows = [("untrimmed offset", "untrimmed_signed_mv", "untrimmed_mv", "mV"),
            ("residual offset", "residual_signed_mv", "residual_mv", "mV"),
            ("calibration", "cal_clocks", "cal_clocks", "clocks")]
    lines = [
        f"<!-- Generated by `{COMMAND}` (benches/mismatch_record.py) from the {run_name(corner, netlist, seeds)}. -->",
        "# Offset over mismatch",
        "",
        f"The whole channel runs through the offset bench at {corner} on the {netlist} netlists, once for each "
        f"of seeds 1 to {seeds}. Seed k is one draw of the kit's mismatch models, which signoff sets by "
        f"`.option seed=k`, so seeds 1 to 10 are the samples of the offset rows in `signoff run`. "
        "The bench finds the trip point with both nodes in reset, before por_n (untrimmed) and after "
        "cal_done (residual). Calibration is counted in clocks from por_n to cal_done.",
        "",
        f"These figures are {netlist}, from `{COMMAND}`, which runs `signoff sim signoff/kokil.toml {BENCH} "
        f"--corner {corner} --schematic --samples {seeds}`.",
        "",
        "| figure | seeds | mean | sigma | worst | limit |",
        "|---|---|---|---|---|---|",
    ]
    for label, signed, absolute, unit in rows:
        numbers = summary([one[signed] for one in figures.values()])
        sign = "+" if unit == "mV" else ""
        lines.append(f"| {label} | {numbers['count']} | {numbers['mean']:{sign}.3f} {unit} | {numbers['sigma']:.3f} {unit} "
                     f"| {numbers['worst']:{sign}.3f} {unit} | {bound_text(limits, absolute)} |")
    lines += [
        "",
        "Mean and sigma are taken over the signed offsets, and worst is the offset of largest magnitude. "
        "The signed offset is minus the V(elec) - V(eref) at which the decision flips.",
        "",
        f"![Untrimmed and residual offset, {run_name(corner, netlist, seeds)}]({histogram})",
        "",
        "## Failing seeds",
        "",
    ]
    failing = {seed: misses(one, limits) for seed, one in figures.items()}
    failing = {seed: missed for seed, missed in failing.items() if missed}
    if not failing and not unread:
        lines.append("No seed misses a row.")
    else:
        lines += [f"Every seed that misses a row or printed no figures is listed ({len(failing) + len(unread)} of {seeds}).", "",
                  "| seed | untrimmed | residual | clocks | missed |", "|---|---|---|---|---|"]
        for seed in sorted({*failing, *unread}):
            if seed in unread:
                lines.append(f"| {seed} | | | | no figures: {unread[seed]} |")
                continue
            one = figures[seed]
            missed = ", ".join(f"{row} ({bound:g} {unit}" + ", stretch" * stretch + ")" for row, bound, unit, stretch in failing[seed])
            lines.append(f"| {seed} | {one['untrimmed_signed_mv']:+.3f} mV | {one['residual_signed_mv']:+.3f} mV "
                         f"| {one['cal_clocks']:.2f} | {missed} |")
    lines += [
        "",
        f"`signoff sim signoff/kokil.toml {BENCH} --corner {corner} --schematic --samples K` runs seeds 1 to K, "
        f"and seed K lies in the run folder {corner}_sample_K.",
        "",
    ]
    return "\n".join(lines)


def bin_edges(values, width):
    """Edges on multiples of width, a whole number of the bench's 32 uV search steps, so that
    every bin can hold the same number of levels."""
    low, high = math.floor(min(values) / width), math.ceil(max(values) / width)
    return [step * width for step in range(low, max(high, low + 1) + 1)]


def plot(path, corner, netlist, seeds, figures, limits):
    try:
        import matplotlib
    except ImportError:
        raise RecordError("the histogram needs matplotlib (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    untrimmed = [one["untrimmed_signed_mv"] for one in figures.values()]
    residual = [one["residual_signed_mv"] for one in figures.values()]
    bounds = [bound for _, figure, bound, _, _ in limits if figure == "residual_mv"]
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7, 2.6), dpi=100)
    left.hist(untrimmed, bins=bin_edges(untrimmed, UNTRIMMED_BIN), color="tab:gray")
    left.set_title("untrimmed", fontsize=9)
    right.hist(residual, bins=bin_edges(residual, RESIDUAL_BIN), color="tab:blue")
    right.set_title("residual", fontsize=9)
    for bound in bounds:
        for edge in (-bound, bound):
            right.axvline(edge, color="tab:red", linestyle="--", linewidth=0.8)
    reach = max([*bounds, *map(abs, residual)]) * 1.1
    right.set_xlim(-reach, reach)
    for axes in (left, right):
        axes.set_xlabel("offset (mV)", fontsize=8)
        axes.set_ylabel("seeds", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    name = run_name(corner, netlist, seeds)
    figure.suptitle(f"{name} ({COMMAND})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None, "Description": f"Generated by {COMMAND} from the {name}",
                                   "Title": f"Offset over mismatch, {name}"})
    pyplot.close(figure)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset record of a mismatch run of the offset bench.")
    parser.add_argument("runs", type=Path, help="the --out folder of the signoff sim run")
    parser.add_argument("--seeds", type=int, required=True, help="seeds 1 to SEEDS were asked for")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--write", type=Path, required=True, help="the Markdown record")
    parser.add_argument("--plot", type=Path, required=True, help="the histogram PNG")
    args = parser.parse_args(argv)
    try:
        corner, folders = run_folders(args.runs, args.seeds)
        netlist = netlist_kind(args.runs)
        limits = offset_limits(args.limits)
        figures, unread = {}, {}
        for seed, folder in folders.items():
            try:
                figures[seed] = read_figures(folder / "post.log")
            except RecordError as error:
                unread[seed] = str(error)
        histogram = os.path.relpath(args.plot, args.write.parent)
        args.write.write_text(document(corner, netlist, args.seeds, figures, unread, limits, histogram))
        plot(args.plot, corner, netlist, args.seeds, figures, limits)
    except RecordError as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        return 1
    for seed, reason in unread.items():
        print(f"mismatch_record: seed {seed} gave no figures: {reason}", file=sys.stderr)
    print(f"mismatch_record: {len(figures)} of {args.seeds} seeds read, {args.write} and {args.plot} written")
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main())
