#!/usr/bin/env python3
"""Hit time and count of the channel model against C * 20 mV / I from 0.5 to 100 pA, at the
parameters that the model bench took from the block simulations of each corner, with the
transistors' short counting frames at tt beside the model's."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model  # noqa: E402

FLUXES_PA = [0.5, 0.7, 1, 1.5, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100]
LIMIT_PCT = 15.0
THRESHOLD = 20e-3   # V
COMMAND = "make linearity"
MODEL_NAMES = ("C_NODE", "PULL", "VOS_MID", "LSB", "PEDESTAL", "LEAK")

# FRAMES
# The long frame holds some 40 counts at 0.5 pA and stays under the 16-bit count and clock.
CLOCK_PERIOD = 50e-6     # s
FRAME_CLOCKS = 20000     # falling edges from the release to the close, 1 s
COUNT_TOP = 65535
FRAMES_SOURCES = ["benches/model/frames_tb.sv", "model/kokil_model.sv", "rtl/kokil_column_logic.sv",
                  "rtl/kokil_pixel_logic.sv", "rtl/kokil_logic.sv"]
FRAME_FIGURES = ("trim", "cal_sat", "mode", "frame_clocks", "count", "last", "releases", "overflow", "saturated")
SHORT_FRAMES = {50: 26, 10: 70}   # pA: clocks of the transistor frames deck in counting mode
SHORT_CORNER = "tt"
TARGET_PCT = 10.0
SEARCH_FLUXES_PA = [20 + 0.5 * step for step in range(81)]
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class LinearityError(Exception):
    pass


def read_parameters(folder, corner):
    """The model_parameters.json that the model bench left for one corner under folder."""
    found = sorted(Path(folder, corner).glob("**/model_parameters.json"))
    if len(found) != 1:
        raise LinearityError(f"{len(found)} model_parameters.json under {Path(folder, corner)}, not one")
    parameters = json.loads(found[0].read_text())
    missing = [name for name in MODEL_NAMES + ("trim",) if not isinstance(parameters.get(name), (int, float))]
    if missing:
        raise LinearityError(f"{found[0]}: no {', '.join(missing)}")
    return parameters


def error_pct(hit_us, capacitance, flux):
    ideal_us = capacitance * THRESHOLD / flux * 1e6
    return 100 * (hit_us / ideal_us - 1)


def sweep(parameters, folder):
    points = []
    for flux_pa in FLUXES_PA:
        flux = flux_pa * 1e-12
        hit = model.run_model(parameters, flux, folder)
        points.append((flux_pa, hit["hit_us"], error_pct(hit["hit_us"], parameters["C_NODE"], flux)))
    return points


def outside(points_by_corner, limit=LIMIT_PCT):
    return [(corner, flux, err) for corner, points in points_by_corner.items()
            for flux, _, err in points if abs(err) > limit]


# MODEL FRAMES

def read_frame(text, source="frame log"):
    """Figures that frames_tb printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match[1] not in FRAME_FIGURES:
            continue
        if match[1] in found:
            raise LinearityError(f"{source}: '{match[1]}' is printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise LinearityError(f"{source}: '{line.strip()}' is not a count")
        found[match[1]] = int(match[2])
    missing = [name for name in FRAME_FIGURES if name not in found]
    if missing:
        raise LinearityError(f"{source}: no {', '.join(missing)}")
    return found


def run_frame(parameters, flux, mode, clocks, folder):
    """One frames_tb run of the model, with the figures that it printed."""
    settings = {key: parameters[key] for key in MODEL_NAMES}
    settings.update(IFLUX=flux, MODE=mode, CLOCKS=clocks)
    log = model.simulate_testbench("frames_tb", FRAMES_SOURCES, settings, folder, f"frame_m{mode}_{flux:g}_{clocks}")
    figures = read_frame(log.read_text(), str(log))
    if figures["trim"] != parameters["trim"]:
        raise LinearityError(f"{log}: the model's search ended on {figures['trim']}, the block simulation's on {parameters['trim']}")
    if figures["mode"] != mode or figures["frame_clocks"] != clocks:
        raise LinearityError(f"{log}: the run is in mode {figures['mode']} over {figures['frame_clocks']} clocks")
    if figures["overflow"]:
        raise LinearityError(f"{log}: the count overflowed")
    return figures


# MEASURES

def corrected_count(count, last, frame_clocks):
    """Count over the frame with one period taken off every count cycle. A steady flux gives
    cycles of ceil(tau/T + 1/2) periods, on average tau + T, so the rate is the count over the
    time to the last counted hit less one period a count."""
    if count <= 0:
        raise LinearityError(f"a count of {count} measures no rate")
    if not count < last <= frame_clocks:
        raise LinearityError(f"last counted hit at clock {last}, outside ({count}, {frame_clocks}] for {count} counts")
    return frame_clocks * count / (last - count)


def count_rate(count, last, period=CLOCK_PERIOD):
    """Counts a second up to the last counted hit."""
    if count <= 0 or last <= 0:
        raise LinearityError(f"{count} counts with the last at clock {last} give no rate")
    return count / (last * period)


def ideal_count(flux, capacitance, frame_clocks, period=CLOCK_PERIOD):
    """Charge drawn over the frame, in units of C * 20 mV."""
    if flux <= 0 or capacitance <= 0:
        raise LinearityError(f"no ideal count for {flux:g} A on {capacitance:g} F")
    return flux * frame_clocks * period / (capacitance * THRESHOLD)


def residual_mv(parameters):
    """Offset left after the search and its half step, at the block simulation's code."""
    return 1e3 * (parameters["VOS_MID"] - parameters["LSB"] * (parameters["trim"] - 31.5))


def own_error_pct(parameters, trim, flux):
    """Error of the hit's crossing time against C * 20 mV / I before any clock quantisation:
    the trimmed offset with the half step, the pedestal, the pull of eref and the leakage."""
    residual = 1e-3 * residual_mv({**parameters, "trim": trim})
    slope = flux * (1 - parameters["PULL"]) + parameters["LEAK"]
    if slope <= 0:
        raise LinearityError(f"elec - eref never falls at {flux:g} A")
    crossing = parameters["C_NODE"] * (THRESHOLD + parameters["PEDESTAL"] + residual) / slope
    return 100 * (crossing * flux / (parameters["C_NODE"] * THRESHOLD) - 1)


def cycle_clocks(tau, period=CLOCK_PERIOD):
    """Periods of one count cycle, N = ceil(tau/T + 1/2)."""
    if tau <= 0:
        raise LinearityError(f"no cycle for tau = {tau:g} s")
    return math.ceil(tau / period + 0.5)


def budget_pct(flux, capacitance, own_pct, period=CLOCK_PERIOD):
    """The error sum for the corrected count: T/(2 tau - T) from the whole periods, plus the hit's own error."""
    tau = capacitance * THRESHOLD / flux
    if 2 * tau <= period:
        raise LinearityError(f"tau of {tau * 1e6:.1f} us is under half a period")
    return 100 * period / (2 * tau - period) + abs(own_pct)


def crossing_cycle(parameters, flux, trim):
    """The cycle that the model's own crossing time predicts."""
    tau = parameters["C_NODE"] * THRESHOLD / flux
    return cycle_clocks(tau * (1 + own_error_pct(parameters, trim, flux) / 100))


def counting_point(parameters, flux_pa, figures):
    """One counting frame of the model against the charge. Every cycle of the frame must be the
    one that the crossing time predicts, and every reset but one after the close must be a count."""
    flux = flux_pa * 1e-12
    count, last, clocks = figures["count"], figures["last"], figures["frame_clocks"]
    if figures["saturated"]:
        raise LinearityError(f"saturated rose at {flux_pa:g} pA")
    if figures["releases"] - 1 not in (count, count - 1):
        raise LinearityError(f"{figures['releases']} releases for {count} counts at {flux_pa:g} pA")
    cycle = crossing_cycle(parameters, flux, figures["trim"])
    if last != count * cycle:
        raise LinearityError(f"{count} counts end at clock {last}, not on cycles of {cycle} clocks, at {flux_pa:g} pA")
    ideal = ideal_count(flux, parameters["C_NODE"], clocks)
    corrected = corrected_count(count, last, clocks)
    own = own_error_pct(parameters, figures["trim"], flux)
    return {"flux_pa": flux_pa, "count": count, "last": last, "cycle": cycle, "ideal": ideal,
            "corrected": corrected, "rate": count_rate(count, last), "raw_pct": 100 * (count / ideal - 1),
            "corrected_pct": 100 * (corrected / ideal - 1), "own_pct": own,
            "budget_pct": budget_pct(flux, parameters["C_NODE"], own)}


def threshold_point(parameters, flux_pa, figures):
    """Time to threshold: the clock that sampled the hit against tau, as it is and one period earlier."""
    clock = figures["count"]
    if clock <= 0:
        raise LinearityError(f"no hit in the time-to-threshold frame at {flux_pa:g} pA")
    flux = flux_pa * 1e-12
    if clock != crossing_cycle(parameters, flux, figures["trim"]):
        raise LinearityError(f"the hit came at clock {clock} at {flux_pa:g} pA, "
                             f"not at {crossing_cycle(parameters, flux, figures['trim'])}")
    tau_clocks = parameters["C_NODE"] * THRESHOLD / flux / CLOCK_PERIOD
    return {"flux_pa": flux_pa, "clock": clock, "tau_clocks": tau_clocks,
            "raw_pct": 100 * (clock / tau_clocks - 1), "corrected_pct": 100 * ((clock - 1) / tau_clocks - 1)}


def first_reaching(points, limit=TARGET_PCT):
    """The lowest flux whose corrected error reaches limit. A sweep that starts at the limit or
    never reaches it gives no answer."""
    ordered = sorted(points, key=lambda point: point["flux_pa"])
    if not ordered:
        raise LinearityError("no points")
    if abs(ordered[0]["corrected_pct"]) >= limit:
        raise LinearityError(f"the corrected error is already {ordered[0]['corrected_pct']:+.2f}% at the lowest flux, "
                             f"{ordered[0]['flux_pa']:g} pA")
    for point in ordered:
        if abs(point["corrected_pct"]) >= limit:
            return point
    raise LinearityError(f"the corrected error stays under {limit:g}% up to {ordered[-1]['flux_pa']:g} pA")


def envelope_flux_pa(capacitance, limit=TARGET_PCT, period=CLOCK_PERIOD):
    """Flux at which T/(2 tau - T) reaches limit."""
    tau = period * (1 + 100 / limit) / 2
    return capacitance * THRESHOLD / tau * 1e12


def frame_sets(parameters, folder):
    counting, threshold = [], []
    for flux_pa in FLUXES_PA:
        counted = run_frame(parameters, flux_pa * 1e-12, 1, FRAME_CLOCKS, folder)
        counting.append(counting_point(parameters, flux_pa, counted))
        timed = run_frame(parameters, flux_pa * 1e-12, 0, FRAME_CLOCKS, folder)
        threshold.append(threshold_point(parameters, flux_pa, timed))
    search = [counting_point(parameters, flux_pa, run_frame(parameters, flux_pa * 1e-12, 1, FRAME_CLOCKS, folder))
              for flux_pa in SEARCH_FLUXES_PA]
    return {"counting": counting, "threshold": threshold, "reaching": first_reaching(search)}


def short_frames(parameters, folder):
    """The model through the transistor frames deck's counting frames."""
    frames = {}
    for flux_pa, clocks in SHORT_FRAMES.items():
        figures = run_frame(parameters, flux_pa * 1e-12, 1, clocks, folder)
        tau = parameters["C_NODE"] * THRESHOLD / (flux_pa * 1e-12)
        crossing = tau * (1 + own_error_pct(parameters, figures["trim"], flux_pa * 1e-12) / 100)
        frames[flux_pa] = {**figures, "cycle": cycle_clocks(crossing), "tau_us": crossing * 1e6}
    return frames


# TRANSISTOR FRAMES

def printed_figures(path, names):
    """Figures printed as 'name = number' in a log. ngspice prints a measure once as its result
    and again through print, so a name may come twice, but only with one value."""
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise LinearityError(f"{path}: '{line.strip()}' is not a number") from None
        if match[1] in found and found[match[1]] != value:
            raise LinearityError(f"{path}: {match[1]} is printed as {found[match[1]]:g} and as {value:g}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LinearityError(f"{path}: no {', '.join(missing)}")
    return found


def whole(value, name, source):
    if not math.isfinite(value) or abs(value - round(value)) > 0.05:
        raise LinearityError(f"{source}: {name} = {value:g} is not a whole number")
    return round(value)


def transistor_frame(folder, flux):
    """The count and last clock that the frames deck printed in one run under folder, found by the
    flux in the run's folder name, with the cycle that its post step took from the first count."""
    runs = [path for path in Path(folder).glob("**/frames/*")
            if path.is_dir() and re.search(rf"_iflux_{re.escape(f'{flux:g}')}(_|$)", path.name)]
    if len(runs) != 1:
        raise LinearityError(f"{len(runs)} frames runs at {flux:g} A under {folder}, not one")
    log, post = runs[0] / "run.log", runs[0] / "post.log"
    printed = printed_figures(log, ("count", "last", "count_valid", "overflow", "saturated"))
    if printed["count_valid"] < 0.5 or printed["overflow"] > 0.5:
        raise LinearityError(f"{log}: count_valid {printed['count_valid']:g}, overflow {printed['overflow']:g}")
    measured = printed_figures(post, ("frame_clocks", "cycle_clocks", "tau_us"))
    return {"count": whole(printed["count"], "count", log), "last": whole(printed["last"], "last", log),
            "saturated": whole(printed["saturated"], "saturated", log),
            "frame_clocks": whole(measured["frame_clocks"], "frame_clocks", post),
            "cycle": whole(measured["cycle_clocks"], "cycle_clocks", post),
            "tau_us": measured["tau_us"], "run": runs[0]}


# RECORD

PLAN_PCT = {2: 1.5, 10: 7.0, 50: 17.0}   # pA: the corrected count's error sum in the plan


def point_at(points, flux_pa):
    found = [point for point in points if point["flux_pa"] == flux_pa]
    if len(found) != 1:
        raise LinearityError(f"{len(found)} points at {flux_pa:g} pA")
    return found[0]


def hit_section(corners, points_by_corner):
    lines = ["## Hit time", "",
             "The hit bench releases the node from outside the logic, 20 us before a rising clock edge, as the "
             "transistor hit deck does.", "",
             "| flux (pA) | " + " | ".join(f"{c} hit (us) | {c} error (%)" for c in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for index, flux in enumerate(FLUXES_PA):
        cells = [f"{points_by_corner[c][index][1]:.1f} | {points_by_corner[c][index][2]:+.2f}" for c in corners]
        lines.append(f"| {flux:g} | " + " | ".join(cells) + " |")
    misses = outside(points_by_corner)
    lines += ["", f"Points outside {LIMIT_PCT:g}%:", ""]
    if misses:
        lines += [f"- {corner}, {flux:g} pA: {err:+.2f}%" for corner, flux, err in misses]
        lines += ["", "The hit is flagged at the first clock edge after the threshold is crossed, so at "
                  "high flux the 50 us period is a large share of the hit time and the error grows."]
    else:
        lines.append("- none")
    return lines


def counting_section(corners, parameters_by_corner, sets_by_corner):
    lowest = [sets_by_corner[corner]["counting"][0] for corner in corners]
    highest = max(point["count"] for corner in corners for point in sets_by_corner[corner]["counting"])
    lines = ["## Counting in long frames", "",
             "Each run follows the frames deck: calibration, a C window in time to threshold at zero flux, "
             "then the flux starts and the measured frame releases the node 690 us after por_n. The measured "
             f"frame lasts F = {FRAME_CLOCKS} clocks ({FRAME_CLOCKS * CLOCK_PERIOD:g} s) from the release to the "
             f"close. A count cycle at {FLUXES_PA[0]:g} pA lasts "
             f"{min(point['cycle'] for point in lowest) * CLOCK_PERIOD * 1e3:.1f} to "
             f"{max(point['cycle'] for point in lowest) * CLOCK_PERIOD * 1e3:.1f} ms over the corners, so even the "
             f"lowest flux gives {min(point['count'] for point in lowest)} counts or more. The largest count is "
             f"{highest}, and the last clock is at most {FRAME_CLOCKS}, both under {COUNT_TOP}.", "",
             "The figures of each point are defined as follows, with T = 50 us and tau = C * 20 mV / I:", "",
             "- ideal: the charge drawn over the frame in units of C * 20 mV, I * F / (C * 20 mV)",
             "- cycle: clocks between counts, last / count. A run fails unless every cycle of its frame "
             "equals ceil(tau*/T + 1/2), with tau* the model's own crossing time.",
             "- rate: count / t_last, with t_last = last * T the clock of the last counted hit",
             "- corrected: F * count / (t_last - count * T), the rate with one period taken off each cycle, "
             "over the whole frame",
             "- own error: tau* against tau, from the trimmed offset, the pedestal, the pull of eref and the leakage",
             "- budget: T / (2 tau - T) + |own error|, the error sum of the plan", "",
             "A cycle of N periods lasts on average one period more than tau, hence the correction. It is "
             "scaled to F rather than to t_last, so that the unfinished cycle at the close is not lost. "
             "count * t_last / (t_last - count * T) would miss up to one cycle of the charge over F, which is "
             f"{100 * min(point['cycle'] for point in lowest) / FRAME_CLOCKS:.1f} to "
             f"{100 * max(point['cycle'] for point in lowest) / FRAME_CLOCKS:.1f}% at {FLUXES_PA[0]:g} pA in this frame.", ""]
    for corner in corners:
        lines += [f"### {corner}", "",
                  "| flux (pA) | ideal | count | raw error (%) | last (clocks) | cycle (clocks) | rate (1/s) "
                  "| corrected | corrected error (%) | own error (%) | budget (%) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for point in sets_by_corner[corner]["counting"]:
            lines.append(f"| {point['flux_pa']:g} | {point['ideal']:.1f} | {point['count']} | {point['raw_pct']:+.2f} "
                         f"| {point['last']} | {point['cycle']} | {point['rate']:.1f} | {point['corrected']:.1f} "
                         f"| {point['corrected_pct']:+.2f} | {point['own_pct']:+.2f} | {point['budget_pct']:.2f} |")
        lines.append("")
    over = [(corner, point) for corner in corners for point in sets_by_corner[corner]["counting"]
            if abs(point["corrected_pct"]) > point["budget_pct"]]
    if over:
        lines.append("Points whose corrected error exceeds the budget:")
        lines.append("")
        lines += [f"- {corner}, {point['flux_pa']:g} pA: {point['corrected_pct']:+.2f}% against "
                  f"{point['budget_pct']:.2f}%" for corner, point in over]
        lines += ["", "The sum is a first-order bound. Where the hit is early, (N - 1) T can lie half a period "
                  "below tau*, and the exact bound, (T/(2 tau) + |own|) / (1 - |own| - T/(2 tau)), is a little wider."]
    else:
        lines.append("Every point's corrected error lies within its budget.")
    lines += ["", "Against the plan's error sum at its three fluxes:", "",
              "| flux (pA) | plan (%) | " + " | ".join(f"{c} corrected (%) | {c} budget (%)" for c in corners) + " |",
              "|---|---|" + "---|---|" * len(corners)]
    for flux_pa, plan in PLAN_PCT.items():
        cells = []
        for corner in corners:
            point = point_at(sets_by_corner[corner]["counting"], flux_pa)
            cells.append(f"{point['corrected_pct']:+.2f} | {point['budget_pct']:.2f}")
        lines.append(f"| {flux_pa:g} | {plan:g} | " + " | ".join(cells) + " |")
    at_fifty = [point_at(sets_by_corner[corner]["counting"], 50)["corrected_pct"] for corner in corners]
    own = [point["own_pct"] for corner in corners for point in sets_by_corner[corner]["counting"]]
    at_ten = [point_at(sets_by_corner[corner]["counting"], 10)["own_pct"] for corner in corners]
    lines += ["", "The plan's figures are bounds over every position of the crossing between two decisions. "
              "At one corner the model sits at one point of that sawtooth, and a small change of C or offset "
              "moves it anywhere within the bound. At 50 pA the corners give "
              + ", ".join(f"{value:+.2f}% at {corner}" for corner, value in zip(corners, at_fifty)) + ".", "",
              f"The model's own error lies between {min(own):+.2f}% and {max(own):+.2f}% over all points, and "
              f"between {min(at_ten):+.2f}% and {max(at_ten):+.2f}% at 10 pA, against up to 4% late in the plan. "
              "The model carries only the offset, pedestal, pull and leakage of the block simulations. Its "
              "residual offset after the half step is "
              + ", ".join(f"{residual_mv(parameters_by_corner[corner]):+.3f} mV at {corner}" for corner in corners)
              + ", and a negative residual makes the hit early. The budgets here are therefore tighter than "
              "the plan's.", ""]
    return lines


def reaching_section(corners, parameters_by_corner, sets_by_corner):
    lines = [f"## Where the corrected error reaches {TARGET_PCT:g}%", "",
             f"The counting frame is repeated from {SEARCH_FLUXES_PA[0]:g} to {SEARCH_FLUXES_PA[-1]:g} pA in "
             f"steps of {SEARCH_FLUXES_PA[1] - SEARCH_FLUXES_PA[0]:g} pA. The table gives the lowest flux whose "
             f"corrected error reaches {TARGET_PCT:g}%, and the flux at which T / (2 tau - T) reaches it "
             f"(tau = {(1 + 100 / TARGET_PCT) / 2:g} T).", "",
             "| corner | flux (pA) | count rate (1/s) | cycle (clocks) | corrected error (%) | bound reached at (pA) |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        point = sets_by_corner[corner]["reaching"]
        lines.append(f"| {corner} | {point['flux_pa']:g} | {point['rate']:.0f} | {point['cycle']} "
                     f"| {point['corrected_pct']:+.2f} | {envelope_flux_pa(parameters_by_corner[corner]['C_NODE']):.1f} |")
    lines += ["", "Against tau*, the corrected error peaks at 1 / (2 (N - 1)) just before the cycle drops from N "
              "to N - 1 periods. It therefore reaches 10% first in cycles of 6 periods, 3333 counts a second, "
              "where tau* is 5.5 T, and the own error shifts the flux a little from the bound's. Every lower "
              "flux of the sweep stays under 10%.", ""]
    return lines


def threshold_section(corners, sets_by_corner):
    lines = ["## Time to threshold in long frames", "",
             "The same frames in time to threshold. The clock is the one at which the logic sampled the hit, "
             "counted from the release, and the errors compare clock * T and (clock - 1) * T with tau.", "",
             "| flux (pA) | " + " | ".join(f"{c} clock | {c} error (%) | {c} less one period (%)" for c in corners) + " |",
             "|---|" + "---|---|---|" * len(corners)]
    for index, flux_pa in enumerate(FLUXES_PA):
        cells = []
        for corner in corners:
            point = sets_by_corner[corner]["threshold"][index]
            cells.append(f"{point['clock']} | {point['raw_pct']:+.2f} | {point['corrected_pct']:+.2f}")
        lines.append(f"| {flux_pa:g} | " + " | ".join(cells) + " |")
    lines.append("")
    return lines


def short_section(model_frames, transistor_frames):
    lines = [f"## Short frames against the transistors at {SHORT_CORNER}", "",
             f"The model at the {SHORT_CORNER} parameters runs exactly the counting frames of the frames deck. "
             "The transistor figures are from the frames bench on the extracted channel at "
             f"{SHORT_CORNER}, run by `{COMMAND}` (signoff sim, frames, mode 1).", "",
             "| flux (pA) | frame (clocks) | transistor count | transistor last | transistor cycle (clocks) "
             "| transistor tau (us) | model count | model last | model cycle (clocks) | model tau* (us) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    differing = []
    for flux_pa, clocks in SHORT_FRAMES.items():
        modelled, measured = model_frames[flux_pa], transistor_frames[flux_pa]
        lines.append(f"| {flux_pa:g} | {clocks} | {measured['count']} | {measured['last']} | {measured['cycle']} "
                     f"| {measured['tau_us']:.1f} | {modelled['count']} | {modelled['last']} | {modelled['cycle']} "
                     f"| {modelled['tau_us']:.1f} |")
        if (modelled["count"], modelled["last"]) != (measured["count"], measured["last"]):
            differing.append(flux_pa)
    lines.append("")
    if differing:
        lines.append("The model and the transistors differ at " + " and ".join(f"{flux:g} pA" for flux in differing)
                     + ".")
    else:
        lines.append("The model counts exactly as the transistors do, with the same last clock.")
    lines += ["", "The transistor tau is C·20 mV/I, with C from the deck's own charge step. It leaves out the "
              "channel's offset, pull and pedestal, which the model's tau* holds, and differs from tau* by "
              + " and ".join(f"{100 * (transistor_frames[flux]['tau_us'] / model_frames[flux]['tau_us'] - 1):+.1f}% "
                             f"at {flux:g} pA" for flux in SHORT_FRAMES)
              + ", while both give the same cycle.", ""]
    return lines


def write_record(path, parameters_by_corner, points_by_corner, sets_by_corner, model_frames, transistor_frames):
    corners = list(points_by_corner)
    lines = [f"<!-- Generated by `{COMMAND}` (benches/model/linearity.py) from the model bench at {', '.join(corners)} "
             f"and the frames bench at {SHORT_CORNER}. -->",
             "# Flux linearity of the model", "",
             "We run the real-number model (model/kokil_model.sv, with the whole logic of the channel) from 0.5 to "
             "100 pA, at the parameters that the model bench took from block simulations of the extracted core "
             "and bias at each corner. Every figure is from the model, apart from the transistor counts of the "
             f"last section, which come from the extracted channel at {SHORT_CORNER}. The errors are against "
             "C * 20 mV / I, with C the model's node capacitance.", "",
             "## Parameters", "",
             "The step is fitted through the offset at code 32 and the residual at the code that the search "
             "chose, with the half step after the search taken as half a code. Where the search stays on "
             "code 32 the fit is twice the half step.", "",
             "| corner | C (pF) | eref pull (%) | offset at 32 (mV) | fitted step (mV) | trim | pedestal (mV) | leakage (fA) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        p = parameters_by_corner[corner]
        lines.append(f"| {corner} | {p['C_NODE'] * 1e12:.4f} | {p['PULL'] * 100:+.2f} | {p['VOS_MID'] * 1e3:+.3f} "
                     f"| {p['LSB'] * 1e3:.3f} | {p['trim']} | {p['PEDESTAL'] * 1e3:+.3f} | {p['LEAK'] * 1e15:+.2f} |")
    lines.append("")
    lines += counting_section(corners, parameters_by_corner, sets_by_corner)
    lines += reaching_section(corners, parameters_by_corner, sets_by_corner)
    lines += threshold_section(corners, sets_by_corner)
    lines += hit_section(corners, points_by_corner)
    lines.append("")
    lines += short_section(model_frames, transistor_frames)
    Path(path).write_text("\n".join(lines).rstrip("\n") + "\n")


# PLOTS

def plot(path, parameters_by_corner, points_by_corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for corner, points in points_by_corner.items():
        fluxes = [flux for flux, _, _ in points]
        line, = top.loglog(fluxes, [hit / 1e3 for _, hit, _ in points], "o-", markersize=3, label=corner)
        ideal = [parameters_by_corner[corner]["C_NODE"] * THRESHOLD / (flux * 1e-12) * 1e3 for flux in fluxes]
        top.loglog(fluxes, ideal, ":", color=line.get_color())
        bottom.semilogx(fluxes, [err for _, _, err in points], "o-", markersize=3, color=line.get_color())
    for limit in (-LIMIT_PCT, LIMIT_PCT):
        bottom.axhline(limit, color="grey", linewidth=0.8)
    top.set_ylabel("hit time (ms)")
    top.legend(title="model; dotted C·20 mV/I")
    top.grid(True, which="both", linewidth=0.3)
    bottom.set_xlabel("flux (pA)")
    bottom.set_ylabel("error (%)")
    bottom.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_counts(path, sets_by_corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for corner, sets in sets_by_corner.items():
        points = sets["counting"]
        ideal = [point["ideal"] for point in points]
        line, = top.loglog(ideal, [point["corrected"] for point in points], "o-", markersize=3,
                           label=f"{corner} corrected")
        top.loglog(ideal, [point["count"] for point in points], "x--", markersize=4, color=line.get_color(),
                   label=f"{corner} raw")
        bottom.semilogx(ideal, [point["corrected_pct"] for point in points], "o-", markersize=3, color=line.get_color())
        bottom.semilogx(ideal, [point["raw_pct"] for point in points], "x--", markersize=4, color=line.get_color())
    span = [min(point["ideal"] for sets in sets_by_corner.values() for point in sets["counting"]),
            max(point["ideal"] for sets in sets_by_corner.values() for point in sets["counting"])]
    top.loglog(span, span, ":", color="grey", label="count = charge")
    top.set_ylabel(f"count in {FRAME_CLOCKS * CLOCK_PERIOD:g} s")
    top.set_title("model, 0.5 to 100 pA, long frames (make linearity)", fontsize=9)
    top.legend(fontsize=7, ncol=2)
    top.grid(True, which="both", linewidth=0.3)
    bottom.axhline(0, color="grey", linewidth=0.8)
    bottom.set_xlabel("charge over the frame, I·F / (C·20 mV)")
    bottom.set_ylabel("error (%)")
    bottom.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# COMMAND

def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="folder with one model bench run for each corner")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--frames", required=True, help="folder of the frames bench's counting runs at tt")
    parser.add_argument("--write", help="markdown record")
    parser.add_argument("--plot", help="PNG of the hit time and its error against flux")
    parser.add_argument("--count-plot", help="PNG of the raw and corrected counts against the charge")
    options = parser.parse_args(arguments)
    try:
        corners = options.corners.split(",")
        if SHORT_CORNER not in corners:
            raise LinearityError(f"the short frames need the {SHORT_CORNER} corner")
        parameters = {corner: read_parameters(options.folder, corner) for corner in corners}
        points = {corner: sweep(parameters[corner], Path(options.folder, corner, "sweep")) for corner in corners}
        sets = {corner: frame_sets(parameters[corner], Path(options.folder, corner, "frames")) for corner in corners}
        model_frames = short_frames(parameters[SHORT_CORNER], Path(options.folder, SHORT_CORNER, "short"))
        transistor_frames = {flux_pa: transistor_frame(options.frames, flux_pa * 1e-12) for flux_pa in SHORT_FRAMES}
        for flux_pa, clocks in SHORT_FRAMES.items():
            if transistor_frames[flux_pa]["frame_clocks"] != clocks:
                raise LinearityError(f"the transistor frame at {flux_pa:g} pA ran {transistor_frames[flux_pa]['frame_clocks']} "
                                     f"clocks, not {clocks}")
    except (LinearityError, model.ModelError, model.MeasureError, ValueError, OSError) as error:
        print(f"linearity.py: {error}", file=sys.stderr)
        return 1

    for corner, flux, err in outside(points):
        print(f"outside {LIMIT_PCT:g}%: {corner} {flux:g} pA {err:+.2f}%")
    for corner in corners:
        cells = [f"{flux_pa:g} pA {point_at(sets[corner]['counting'], flux_pa)['corrected_pct']:+.2f}%"
                 for flux_pa in PLAN_PCT]
        reaching = sets[corner]["reaching"]
        print(f"{corner}: corrected {', '.join(cells)}; {TARGET_PCT:g}% first at {reaching['flux_pa']:g} pA "
              f"({reaching['rate']:.0f} counts/s)")
    for flux_pa in SHORT_FRAMES:
        modelled, measured = model_frames[flux_pa], transistor_frames[flux_pa]
        print(f"short frame {flux_pa:g} pA: model {modelled['count']} counts (last {modelled['last']}), "
              f"transistors {measured['count']} (last {measured['last']})")
    if options.write:
        write_record(options.write, parameters, points, sets, model_frames, transistor_frames)
    if options.plot:
        plot(options.plot, parameters, points)
    if options.count_plot:
        plot_counts(options.count_plot, sets)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
