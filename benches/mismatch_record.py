#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import shlex
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

BENCH = "offset"
CONFIG = "signoff/kokil.toml"
LIMITS = Path("signoff/kokil.limits.toml")
TARGET = "make mismatch"
FIGURES = ("untrimmed_mv", "residual_mv", "untrimmed_signed_mv", "residual_signed_mv", "cal_clocks")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
RUN_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
SEED_OPTION = re.compile(r"^\.option seed=(\d+)\b", re.M)
CELL_HEADER = re.compile(r"^\* (\w+)(?:, extracted by (.+?))?\s*$", re.M)
SUBCIRCUIT = re.compile(r"^\.subckt (\S+)", re.M | re.I)
UNTRIMMED_BIN = 0.256    # mV, eight search steps
RESIDUAL_BIN = 0.064     # mV, two search steps


class RecordError(Exception):
    pass


@dataclass
class Corner:
    name: str
    folder: Path
    netlist: str     # schematic or extracted, from values.csv
    cells: tuple     # (cell, extraction tool or None) of every run
    figures: dict    # {seed: figures}
    unread: dict     # {seed: why no figures}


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
    """The corner and {seed: folder} of the bench's runs, checked against the seed that each deck set."""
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
    if not folders:
        raise RecordError(f"{bench_folder}: no runs")
    if sorted(folders) != list(range(1, seeds + 1)):
        raise RecordError(f"{bench_folder}: {len(folders)} runs, not seeds 1 to {seeds}")
    if len(corners) != 1:
        raise RecordError(f"{bench_folder}: runs at {', '.join(sorted(corners))}, not at one corner")
    return corners.pop(), dict(sorted(folders.items()))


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
    # A configuration of kind models writes configured, not layout, when every cell is extracted.
    return "extracted" if kind in ("layout", "configured") else kind


def run_cells(folders):
    """(cell, tool) of every cell in the runs' cells.spice, tool None for a schematic. signoff writes
    schematic in values.csv as soon as one cell is a schematic, as the kit cells are here, so only
    cells.spice tells which cells were extracted. Every seed must have simulated the same netlists."""
    found = {}
    for seed, folder in folders.items():
        path = folder / "cells.spice"
        if not path.is_file():
            raise RecordError(f"{path}: no such file")
        netlist = path.read_text(errors="replace")
        defined = {name.lower() for name in SUBCIRCUIT.findall(netlist)}
        cells = {}
        for match in CELL_HEADER.finditer(netlist):
            if match[1].lower() in defined and not cells.get(match[1]):
                cells[match[1]] = match[2]
        cells = tuple(sorted(cells.items()))
        if not cells:
            raise RecordError(f"{path}: names no cell")
        found.setdefault(cells, seed)
    if len(found) > 1:
        first, other = sorted(found.values())[:2]
        raise RecordError(f"{folders[first].parent}: seeds {first} and {other} simulated other netlists")
    return next(iter(found))


def read_corner(runs, seeds):
    name, folders = run_folders(runs, seeds)
    corner = Corner(name, Path(runs), netlist_kind(runs), run_cells(folders), {}, {})
    for seed, folder in folders.items():
        try:
            corner.figures[seed] = read_figures(folder / "post.log")
        except RecordError as error:
            corner.unread[seed] = str(error)
    return corner


def corner_order(path=LIMITS):
    return [corner["name"] for corner in tomllib.loads(Path(path).read_text()).get("corner", [])]


def sorted_corners(corners, order):
    """The corners in the order of the limits file, and a corner held by two folders fails."""
    seen = {}
    for corner in corners:
        if corner.name in seen:
            raise RecordError(f"{seen[corner.name]} and {corner.folder} both hold runs at {corner.name}")
        seen[corner.name] = corner.folder
    return sorted(corners, key=lambda corner: (order.index(corner.name) if corner.name in order else len(order), corner.name))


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
    # Ties of magnitude go to the positive value, so the order of the seeds never matters.
    return {"count": len(values), "mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "worst": max(values, key=lambda value: (abs(value), value))}


def misses(figures, limits):
    return [(row, bound, unit, stretch) for row, figure, bound, unit, stretch in limits if figures[figure] > bound]


# DOCUMENT

def bound_text(limits, figure):
    bounds = [f"{bound:g} {unit}" + " (stretch)" * stretch for _, name, bound, unit, stretch in limits if name == figure]
    return ", ".join(bounds) or "reported"


def words(names):
    names = list(names)
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def run_name(corners, seeds):
    return f"{BENCH} bench at {words(corner.name for corner in corners)}, seeds 1 to {seeds}"


def make_command(corners, seeds):
    return f"{TARGET} MISMATCH_CORNERS={shlex.quote(' '.join(corner.name for corner in corners))} MISMATCH_SEEDS={seeds}"


def sim_command(corner, seeds, jobs):
    cores = f" -j {jobs}" if jobs else ""
    return f"signoff sim {CONFIG} {BENCH} --corner {corner.name} --samples {seeds}{cores} --out {corner.folder}"


def extracted_text(corner):
    extracted = [f"{cell} ({tool})" for cell, tool in corner.cells if tool]
    return ", ".join(extracted) or "none"


def corner_section(corner, seeds, limits):
    rows = [("untrimmed offset", "untrimmed_signed_mv", "untrimmed_mv", "mV"),
            ("residual offset", "residual_signed_mv", "residual_mv", "mV"),
            ("calibration", "cal_clocks", "cal_clocks", "clocks")]
    lines = [f"## {corner.name}", "", "| figure | seeds | mean | sigma | worst | limit |", "|---|---|---|---|---|---|"]
    for label, signed, absolute, unit in rows:
        numbers = summary([one[signed] for one in corner.figures.values()])
        sign = "+" if unit == "mV" else ""
        lines.append(f"| {label} | {numbers['count']} | {numbers['mean']:{sign}.3f} {unit} | {numbers['sigma']:.3f} {unit} "
                     f"| {numbers['worst']:{sign}.3f} {unit} | {bound_text(limits, absolute)} |")
    lines.append("")

    failing = {seed: misses(one, limits) for seed, one in corner.figures.items()}
    failing = {seed: missed for seed, missed in failing.items() if missed}
    if not failing and not corner.unread:
        return lines + ["No seed misses a row.", ""]
    count = len(failing) + len(corner.unread)
    lines += [f"Every seed that misses a row or printed no figures is listed ({count} of {seeds}).", "",
              "| seed | untrimmed | residual | clocks | missed |", "|---|---|---|---|---|"]
    for seed in sorted({*failing, *corner.unread}):
        if seed in corner.unread:
            lines.append(f"| {seed} | | | | no figures: {corner.unread[seed]} |")
            continue
        one = corner.figures[seed]
        missed = ", ".join(f"{row} ({bound:g} {unit}" + ", stretch" * stretch + ")" for row, bound, unit, stretch in failing[seed])
        lines.append(f"| {seed} | {one['untrimmed_signed_mv']:+.3f} mV | {one['residual_signed_mv']:+.3f} mV "
                     f"| {one['cal_clocks']:.2f} | {missed} |")
    return lines + [""]


def document(corners, seeds, limits, histogram, jobs=None):
    name, command = run_name(corners, seeds), make_command(corners, seeds)
    lines = [
        f"<!-- Generated by `{command}` (benches/mismatch_record.py) from the {name}. -->",
        "# Offset over mismatch",
        "",
        f"The whole channel runs through the offset bench at {words(corner.name for corner in corners)}, once for each "
        f"of seeds 1 to {seeds}" + " at each corner" * (len(corners) > 1) + ". Seed k is one draw of the kit's mismatch models, which signoff sets by "
        f"`.option seed=k`, so seeds 1 to 10 are the samples of the offset rows in `signoff run`. "
        "The bench finds the trip point with both nodes in reset, before por_n (untrimmed) and after "
        "cal_done (residual). Calibration is counted in clocks from por_n to cal_done.",
        "",
        f"These figures come from `{command}`, which runs the corners one after the other, each into a folder of its own. "
        f"Seed k of a corner lies in the run folder CORNER_sample_k under spec/{BENCH} of that folder.",
        "",
        "| corner | netlists in values.csv | extracted cells | command |",
        "|---|---|---|---|",
        *[f"| {corner.name} | {corner.netlist} | {extracted_text(corner)} | `{sim_command(corner, seeds, jobs)}` |" for corner in corners],
        "",
    ]
    mixed = [corner for corner in corners if corner.netlist == "schematic" and any(tool for _, tool in corner.cells)]
    if mixed:
        schematics = sorted({cell for corner in mixed for cell, tool in corner.cells if not tool})
        lines += [f"signoff names a run schematic in values.csv as soon as one of its cells is simulated from its schematic, "
                  f"as {words(schematics)} {'is' if len(schematics) == 1 else 'are'} here. The extracted cells are those "
                  "that every seed simulated from the layout.", ""]
    lines += [
        "Mean and sigma are taken over the signed offsets, and worst is the offset of largest magnitude. "
        "The signed offset is minus the V(elec) - V(eref) at which the decision flips.",
        "",
        f"![Untrimmed and residual offset, {name}]({histogram})",
        "",
    ]
    for corner in corners:
        lines += corner_section(corner, seeds, limits)
    return "\n".join(lines)


def bin_edges(values, width):
    """Edges on multiples of width, a whole number of the bench's 32 uV search steps, so that
    every bin can hold the same number of levels."""
    low, high = math.floor(min(values) / width), math.ceil(max(values) / width)
    return [step * width for step in range(low, max(high, low + 1) + 1)]


def plot(path, corners, seeds, limits):
    try:
        import matplotlib
    except ImportError:
        raise RecordError("the histogram needs matplotlib (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    offsets = {corner.name: {offset: [one[f"{offset}_signed_mv"] for one in corner.figures.values()]
                             for offset in ("untrimmed", "residual")} for corner in corners}
    every = {offset: [value for one in offsets.values() for value in one[offset]] for offset in ("untrimmed", "residual")}
    bins = {"untrimmed": bin_edges(every["untrimmed"], UNTRIMMED_BIN), "residual": bin_edges(every["residual"], RESIDUAL_BIN)}
    bounds = [bound for _, figure, bound, _, _ in limits if figure == "residual_mv"]
    reach = max([*bounds, *map(abs, every["residual"])]) * 1.1

    # One row of panels a corner, on the same bins and scales, so corners compare at a glance
    figure, panels = pyplot.subplots(len(corners), 2, figsize=(7, 0.4 + 2.2 * len(corners)), dpi=100,
                                     sharex="col", sharey="col", squeeze=False)
    for (left, right), corner in zip(panels, corners):
        left.hist(offsets[corner.name]["untrimmed"], bins=bins["untrimmed"], color="tab:gray")
        left.set_title(f"{corner.name}, untrimmed", fontsize=9)
        right.hist(offsets[corner.name]["residual"], bins=bins["residual"], color="tab:blue")
        right.set_title(f"{corner.name}, residual", fontsize=9)
        for bound in bounds:
            for edge in (-bound, bound):
                right.axvline(edge, color="tab:red", linestyle="--", linewidth=0.8)
        right.set_xlim(-reach, reach)
        for axes in (left, right):
            axes.set_ylabel("seeds", fontsize=8)
            axes.tick_params(labelsize=7)
            axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    for axes in panels[-1]:
        axes.set_xlabel("offset (mV)", fontsize=8)

    name = run_name(corners, seeds)
    figure.suptitle(f"{name} ({TARGET})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None, "Description": f"Generated by {make_command(corners, seeds)} from the {name}",
                                   "Title": f"Offset over mismatch, {name}"})
    pyplot.close(figure)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset record of mismatch runs of the offset bench, one run folder a corner.")
    parser.add_argument("runs", type=Path, nargs="+", help="the --out folder of the signoff sim run at each corner")
    parser.add_argument("--seeds", type=int, required=True, help="seeds 1 to SEEDS were asked for at every corner")
    parser.add_argument("--jobs", type=int, help="the -j of the signoff sim runs, for the record")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--write", type=Path, required=True, help="the Markdown record")
    parser.add_argument("--plot", type=Path, required=True, help="the histogram PNG")
    args = parser.parse_args(argv)
    try:
        limits = offset_limits(args.limits)
        corners = sorted_corners([read_corner(runs, args.seeds) for runs in args.runs], corner_order(args.limits))
        histogram = os.path.relpath(args.plot, args.write.parent)
        args.write.write_text(document(corners, args.seeds, limits, histogram, args.jobs))
        plot(args.plot, corners, args.seeds, limits)
    except RecordError as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        for seed, reason in corner.unread.items():
            print(f"mismatch_record: {corner.name} seed {seed} gave no figures: {reason}", file=sys.stderr)
    read = sum(len(corner.figures) for corner in corners)
    print(f"mismatch_record: {read} of {args.seeds * len(corners)} runs read at {words(corner.name for corner in corners)}, "
          f"{args.write} and {args.plot} written")
    return 1 if any(corner.unread for corner in corners) else 0


if __name__ == "__main__":
    sys.exit(main())
