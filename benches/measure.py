#!/usr/bin/env python3
"""Figures of the channel benches, from the vectors that each deck writes."""

import math
import os
import re
import sys
from pathlib import Path

CLOCK_PERIOD = 50e-6
CLOCK_CLEARANCE = 1e-6    # s, least time between a node reading and a clock edge
DIP_WINDOW = 0.2e-6       # s after a falling clock edge, where the dip on hit and rst_n lies
SEARCH_SPREAD = 0.15e-3   # V, widest span of levels read both ways that still gives one trip
SEARCH_LINE = re.compile(r"^search phase=(\w+) vd=(\S+) hit=(\S+)\s*$")
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
               "t": 1e12, "mil": 25.4e-6}


class MeasureError(Exception):
    pass


# READING

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0].split()
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is {names[0]}, not time")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): column for name, column in zip(names, columns)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"no vector {name} among {', '.join(sorted(table))}")
    return table[key]


def read_search(path):
    """The (phase, vd, hit) lines that a deck's trip-point search echoes into its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    steps = []
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("search phase"):
            continue
        match = SEARCH_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: garbled search line '{line}'")
        try:
            vd, hit = float(match[2]), float(match[3])
        except ValueError:
            raise MeasureError(f"{path}: garbled search line '{line}'") from None
        steps.append((match[1], vd, hit))
    return steps


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"'{text}' is not a plain number")
    scale = SPICE_SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def deck_parameter(path, name):
    """The value of a .param of the deck as it ran. signoff repeats the parameters that it sets
    after the deck's own lines, and ngspice takes the last definition, so the last one is read."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    assignment = re.compile(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    values = []
    for line in path.read_text(errors="replace").splitlines():
        if line.lower().startswith(".param"):
            values += [match[1] for match in assignment.finditer(line[len(".param"):])]
    if not values:
        raise MeasureError(f"{path}: no .param {name}")
    try:
        return spice_number(values[-1])
    except MeasureError as error:
        raise MeasureError(f"{path}: .param {name}: {error}") from None


# WAVEFORMS

def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (instant - time[low]) / span


def crossings(time, values, level, rising, start=None, stop=None):
    """Interpolated instants at which values cross level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            instant = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            if (start is None or instant > start) and (stop is None or instant <= stop):
                found.append(instant)
    return found


def integration_edge(table, vdd):
    """The last rising edge of rst_n, which opens the integration."""
    time, reset = column(table, "time"), column(table, "v(rst_n)")
    edges = crossings(time, reset, vdd / 2, True)
    if not edges:
        raise MeasureError("rst_n never rises")
    return edges[-1]


def check_hit_low(table, vdd, instant):
    level = value_at(column(table, "time"), column(table, "v(hit)"), instant)
    if level > vdd / 2:
        raise MeasureError(f"hit is high ({level:.3f} V) at the rst_n edge, {instant * 1e6:.2f} us")


def clock_edges(table, vdd):
    time, clk = column(table, "time"), column(table, "v(clk)")
    return sorted(crossings(time, clk, vdd / 2, True) + crossings(time, clk, vdd / 2, False))


def check_clear_of_clock(table, vdd, *instants, clearance=CLOCK_CLEARANCE):
    """The latch kicks both floating nodes for about a microsecond after each rising clock edge,
    so a node reading closer than that to an edge fails."""
    edges = clock_edges(table, vdd)
    for instant in instants:
        near = [edge for edge in edges if abs(edge - instant) < clearance - 1e-9]
        if near:
            raise MeasureError(f"the reading at {instant * 1e6:.2f} us lies {abs(near[0] - instant) * 1e6:.2f} us"
                               f" from the clock edge at {near[0] * 1e6:.2f} us")


def differential(table, instant):
    time = column(table, "time")
    return value_at(time, column(table, "v(elec)"), instant) - value_at(time, column(table, "v(eref)"), instant)


# FIGURES

def hit_edge(table, vdd):
    """The rst_n edge and the first hit rising edge after it."""
    start = integration_edge(table, vdd)
    check_hit_low(table, vdd, start)
    hits = crossings(column(table, "time"), column(table, "v(hit)"), vdd / 2, True, start=start)
    if not hits:
        raise MeasureError(f"no hit after the rst_n edge at {start * 1e6:.2f} us")
    return start, hits[0]


def decision_reading(table, vdd, start, hit):
    """1 us before the rising clock edge that flags the hit."""
    clocks = crossings(column(table, "time"), column(table, "v(clk)"), vdd / 2, True, start=start, stop=hit)
    if not clocks:
        raise MeasureError("no clock edge between the rst_n edge and the hit")
    return clocks[-1] - CLOCK_CLEARANCE


def threshold(table, vdd):
    """Electrode drop, V(elec) - V(eref), from the rst_n edge to 1 us before the clock edge that
    flags the hit."""
    start, hit = hit_edge(table, vdd)
    end = decision_reading(table, vdd, start, hit)
    check_clear_of_clock(table, vdd, start, end)
    return {"threshold_mv": (differential(table, start) - differential(table, end)) * 1e3,
            "hit_us": (hit - start) * 1e6}


def node_capacitance(table, vdd):
    """C of elec alone from the charge step of the test pulse, taken while both nodes float before
    the integration, and the charge over the change of elec - eref beside it."""
    time, pulse = column(table, "time"), column(table, "i(vqtest)")
    peak = max(abs(value) for value in pulse)
    if peak == 0:
        raise MeasureError("the charge pulse never flows")
    first = next(index for index, value in enumerate(pulse) if abs(value) > 0.01 * peak)
    last = max(index for index, value in enumerate(pulse) if abs(value) > 0.01 * peak)
    before, after = time[max(first - 1, 0)], time[min(last + 1, len(time) - 1)]
    charge = sum((time[index] - time[index - 1]) * (pulse[index] + pulse[index - 1]) / 2
                 for index in range(max(first, 1), last + 2) if index < len(time))
    check_clear_of_clock(table, vdd, before, after)
    elec = column(table, "v(elec)")
    step = value_at(time, elec, before) - value_at(time, elec, after)
    if step * charge <= 0:
        raise MeasureError("the electrode did not move with the charge pulse")
    step_diff = differential(table, before) - differential(table, after)
    if step_diff * charge <= 0:
        raise MeasureError("elec - eref did not move with the charge pulse")
    return abs(charge) / abs(step), abs(charge) / abs(step_diff)


def hit_error(table, vdd, drop=20e-3):
    """Hit time against C * 20 mV / I, with C from the charge step and I from the flux source."""
    start, hit = hit_edge(table, vdd)
    capacitance, capacitance_diff = node_capacitance(table, vdd)
    time, flux = column(table, "time"), column(table, "i(viflux)")
    window = [value for instant, value in zip(time, flux) if start <= instant <= hit]
    current = abs(sum(window) / len(window))
    if current == 0:
        raise MeasureError("no flux current")
    ideal = capacitance * drop / current
    return {"err_pct": 100 * ((hit - start) / ideal - 1), "c_node_pf": capacitance * 1e12,
            "c_diff_pf": capacitance_diff * 1e12,
            "hit_us": (hit - start) * 1e6, "ideal_us": ideal * 1e6, "iflux_pa": current * 1e12,
            "eref_pull_pct": eref_pull(table, vdd)}


def eref_pull(table, vdd, settle=10e-6):
    """Fall of the floating eref as a share of the fall of elec, from 10 us after the rst_n edge
    to 1 us before the clock edge that flags the hit, so the reset pedestal stays out of it."""
    start, hit = hit_edge(table, vdd)
    first, end = start + settle, decision_reading(table, vdd, start, hit)
    if end <= first:
        raise MeasureError("no clock edge between the settled integration and the hit")
    check_clear_of_clock(table, vdd, first, end)
    time = column(table, "time")
    elec, eref = column(table, "v(elec)"), column(table, "v(eref)")
    fall = value_at(time, elec, first) - value_at(time, elec, end)
    if fall <= 0:
        raise MeasureError("elec did not fall during the integration")
    return 100 * (value_at(time, eref, first) - value_at(time, eref, end)) / fall


def edge_dips(table, vdd, name, start, falling=True, window=DIP_WINDOW):
    """Largest dip of a high signal below its level just before each clock edge after start,
    within window of the edge, and the lowest level there. Edges at which the signal is low are
    passed over."""
    time, values = column(table, "time"), column(table, name)
    clk = column(table, "v(clk)")
    edges = crossings(time, clk, vdd / 2, not falling, start=start)
    edges = [edge for edge in edges if edge + window <= time[-1] and edge - window >= time[0]]
    dips = []
    for edge in edges:
        level = value_at(time, values, edge - window)
        if level < vdd / 2:
            continue
        inside = [value for instant, value in zip(time, values) if edge <= instant <= edge + window]
        lowest = min(inside + [value_at(time, values, edge), value_at(time, values, edge + window)])
        dips.append((level - lowest, lowest))
    if not dips:
        raise MeasureError(f"{name} is never high at a clock edge after {start * 1e6:.2f} us")
    return max(dip for dip, _ in dips), min(lowest for _, lowest in dips)


def edge_coupling(table, vdd, input_high=0.7):
    """Dips of hit and rst_n at the falling clock edges of the integration, when the logic samples
    hit, with the margin that the lowest hit keeps above the logic's input threshold."""
    start = integration_edge(table, vdd)
    hit_dip, hit_lowest = edge_dips(table, vdd, "v(hit)", start)
    reset_dip, reset_lowest = edge_dips(table, vdd, "v(rst_n)", start)
    return {"hit_dip_mv": hit_dip * 1e3, "hit_margin_v": hit_lowest - input_high * vdd,
            "rst_dip_mv": reset_dip * 1e3, "rst_lowest_v": reset_lowest}


def quiet(table, vdd):
    """Hits and the logic's count in the counting frame, and the drift of both nodes over it, read
    from 1 us after the release to 1 us before the edge that closes the frame."""
    run = frame_run(table, vdd, frames=1)
    start, end = run["release"] + CLOCK_CLEARANCE, run["close"] - CLOCK_CLEARANCE
    if not run["counting"]:
        raise MeasureError("the quiet frame is not in counting mode")
    time = column(table, "time")
    hits = crossings(time, column(table, "v(hit)"), vdd / 2, True, start=run["release"], stop=run["close"])
    check_clear_of_clock(table, vdd, start, end)
    elec, eref = column(table, "v(elec)"), column(table, "v(eref)")
    common = [(value_at(time, elec, instant) + value_at(time, eref, instant)) / 2 for instant in (start, end)]
    return {"hits": len(hits), "cm_drift_mv": (common[1] - common[0]) * 1e3,
            "diff_drift_mv": (differential(table, end) - differential(table, start)) * 1e3,
            "quiet_ms": (end - start) * 1e3}


def frame_edges(table, vdd, expected):
    """Rise and fall of each frame that the deck drives, as pairs."""
    time, frame = column(table, "time"), column(table, "v(frame)")
    rises, falls = crossings(time, frame, vdd / 2, True), crossings(time, frame, vdd / 2, False)
    if len(rises) != expected or len(falls) != expected:
        raise MeasureError(f"{len(rises)} frame rises and {len(falls)} falls, not {expected} of each")
    pairs = list(zip(rises, falls))
    if any(fall <= rise for rise, fall in pairs):
        raise MeasureError("a frame falls before it rises")
    return pairs


def frame_run(table, vdd, frames=2):
    """The last frame of the run: its release, the falling edge that closes it, its clocks, and
    the logic's results once it has closed. count is read before show_last rises, and last at
    the end of the run."""
    time, reset = column(table, "time"), column(table, "v(rst_n)")
    rise, fall = frame_edges(table, vdd, frames)[-1]
    releases = crossings(time, reset, vdd / 2, True, start=rise)
    if not releases:
        raise MeasureError(f"rst_n never rises in the frame from {rise * 1e6:.2f} us")
    release = releases[0]
    falling = crossings(time, column(table, "v(clk)"), vdd / 2, False, start=fall)
    if not falling:
        raise MeasureError("no falling clock edge closes the frame")
    close = falling[0]
    if release >= close:
        raise MeasureError("the frame closes before the channel is released")
    edges = crossings(time, column(table, "v(clk)"), vdd / 2, False, start=release + CLOCK_CLEARANCE, stop=close)
    if column(table, "v(count_valid)")[-1] < 0.5:
        raise MeasureError("count_valid is low once the frame has closed")
    shown = crossings(time, column(table, "v(show_last)"), vdd / 2, True, start=close)
    if not shown:
        raise MeasureError("show_last never rises after the frame has closed")
    results = {}
    for name, instant in (("count", shown[0] - CLOCK_CLEARANCE), ("last", time[-1])):
        level = value_at(time, column(table, "v(result_level)"), instant)
        if abs(level - round(level)) > 0.01:
            raise MeasureError(f"{name} reads {level:.4f}, not a whole number")
        results[name] = round(level)
    check_hit_low(table, vdd, release)
    mode = value_at(time, column(table, "v(mode)"), rise) > vdd / 2
    return {"release": release, "close": close, "clocks": len(edges), "counting": mode, **results}


def flux_current(table, start, stop):
    time, flux = column(table, "time"), column(table, "i(viflux)")
    window = [value for instant, value in zip(time, flux) if start <= instant <= stop]
    current = abs(sum(window) / len(window)) if window else 0.0
    if current == 0:
        raise MeasureError("no flux current")
    return current


def count_cycle(capacitance, current, step, period=CLOCK_PERIOD):
    """Clocks of the first count cycle, N = ceil(tau / T + 1/2) with tau = C * step / I, and the
    fractional part of tau / T + 1/2, which tells how near N lies to the next whole number."""
    if capacitance <= 0 or current <= 0 or step <= 0:
        raise MeasureError(f"no count cycle for C = {capacitance:g} F, I = {current:g} A, step = {step:g} V")
    tau = capacitance * step / current
    periods = tau / period + 0.5
    return {"tau_us": tau * 1e6, "cycle_clocks": math.ceil(periods), "cycle_fraction": periods - math.floor(periods)}


def masked_count(clocks, cycle):
    """Counts in a frame of clocks falling edges when the first count comes at edge cycle. armed
    masks the decision after each count, so at least two periods separate later counts."""
    if clocks < cycle:
        return 0, 0
    spacing = max(cycle, 2)
    count = (clocks - cycle) // spacing + 1
    return count, cycle + (count - 1) * spacing


def bracket_drop(table, vdd, release):
    """Drop of elec - eref from 1 us after the release to the middle of the levels read 1 us
    before the last decision without a hit and before the one that flags it. It depends on the
    slope and the clock phase, so it serves to compare runs, not as the threshold. None when the
    first hit comes at the first decision."""
    time = column(table, "time")
    hits = crossings(time, column(table, "v(hit)"), vdd / 2, True, start=release)
    if not hits:
        raise MeasureError("no hit in the frame")
    decided = decision_reading(table, vdd, release, hits[0]) + CLOCK_CLEARANCE
    before = decided - CLOCK_PERIOD - CLOCK_CLEARANCE
    start = release + CLOCK_CLEARANCE
    if before <= start:
        return None
    after = decided - CLOCK_CLEARANCE
    check_clear_of_clock(table, vdd, start, before, after)
    return differential(table, start) - (differential(table, before) + differential(table, after)) / 2


def reset_recovery(table, vdd, run, capacitance, current, step):
    """elec - eref 1 us before the first decision after each self-reset, against
    step - I * (time since the release) / C."""
    time = column(table, "time")
    releases = crossings(time, column(table, "v(rst_n)"), vdd / 2, True, start=run["release"], stop=run["close"])
    errors = []
    for release in releases:
        decisions = crossings(time, column(table, "v(clk)"), vdd / 2, True, start=release)
        if not decisions:
            raise MeasureError(f"no decision after the release at {release * 1e6:.2f} us")
        reading = decisions[0] - CLOCK_CLEARANCE
        check_clear_of_clock(table, vdd, reading)
        expected = step - current * (reading - release) / capacitance
        errors.append(differential(table, reading) - expected)
    if not errors:
        raise MeasureError("no self-reset in the frame")
    worst = max(errors, key=abs)
    return {"recovery_mv": abs(worst) * 1e3, "recovery_signed_mv": worst * 1e3, "self_resets": len(errors),
            "first_reset": releases[0]}


def reset_pulses(table, vdd, run):
    """rst_n low pulses inside the frame, and the shortest of them."""
    time, reset = column(table, "time"), column(table, "v(rst_n)")
    falls = crossings(time, reset, vdd / 2, False, start=run["release"], stop=run["close"] - CLOCK_CLEARANCE)
    rises = crossings(time, reset, vdd / 2, True, start=run["release"])
    widths = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        widths.append((later[0] if later else time[-1]) - fall)
    return falls, widths


def frames(table, vdd, step):
    """The measured frame. In counting mode: the count against the counts that the first cycle
    allows, N = ceil(C * step / (I * T) + 1/2) with C from the same run's charge step and step the
    threshold step that the deck drives, the clock of the first count against N, the reset
    recovery and the reset pulses. In time to
    threshold: the logic's clock against the transistors' hit time. The deck itself prints count,
    last and saturated."""
    run = frame_run(table, vdd)
    release, close = run["release"], run["close"]
    capacitance, _ = node_capacitance(table, vdd)
    current = flux_current(table, release, close)
    figures = {"frame_clocks": run["clocks"],
               "c_node_pf": capacitance * 1e12, "iflux_pa": current * 1e12}
    if not run["counting"]:
        hits = crossings(column(table, "time"), column(table, "v(hit)"), vdd / 2, True, start=release, stop=close)
        if not hits:
            raise MeasureError("no hit in the frame")
        hit_clocks = (hits[0] - release) / CLOCK_PERIOD
        return {**figures, "hit_clocks": hit_clocks, "ttt_error_clocks": run["count"] - hit_clocks}
    cycle = count_cycle(capacitance, current, step)
    predicted, predicted_last = masked_count(run["clocks"], cycle["cycle_clocks"])
    bracket = bracket_drop(table, vdd, release)
    if bracket is not None:
        figures["repeat_bracket_mv"] = bracket * 1e3
    falls, widths = reset_pulses(table, vdd, run)
    if not widths:
        raise MeasureError("no rst_n pulse in the counting frame")
    hit_dip, hit_lowest = edge_dips(table, vdd, "v(hit)", release)
    recovery = reset_recovery(table, vdd, run, capacitance, current, step)
    first = round((recovery.pop("first_reset") - release) / CLOCK_PERIOD)
    return {**figures, **cycle, "first_count_clock": first, "cycle_error": first - cycle["cycle_clocks"],
            "predicted_count": predicted, "count_error": run["count"] - predicted, "predicted_last": predicted_last,
            **recovery, "uncounted_resets": len(falls) - run["count"], "reset_min_us": min(widths) * 1e6,
            "hit_dip_mv": hit_dip * 1e3, "hit_margin_v": hit_lowest - 0.7 * vdd}


def trip_point(steps, phase, spread=SEARCH_SPREAD):
    """Where the decision flips: between the highest level read as a hit and the lowest read as
    none. Near the trip a level can be read both ways, and the trip is then the middle of the
    levels read both ways, as long as they span no more than spread."""
    levels = [(vd, hit) for name, vd, hit in steps if name == phase]
    if len(levels) < 4:
        raise MeasureError(f"{len(levels)} search steps in phase {phase}")
    low = [vd for vd, hit in levels if hit > 0.5]
    high = [vd for vd, hit in levels if hit <= 0.5]
    if not low or not high:
        raise MeasureError(f"the {phase} search never saw both decisions, so the trip lies outside its range")
    if max(low) - min(high) > spread:
        raise MeasureError(f"the {phase} decisions disagree over {(max(low) - min(high)) * 1e3:.3f} mV of level")
    return (max(low) + min(high)) / 2


def calibration_clocks(table, vdd):
    """Clocks from por_n rising to cal_done rising."""
    time = column(table, "time")
    starts = crossings(time, column(table, "v(por_n)"), vdd / 2, True)
    if not starts:
        raise MeasureError("por_n never rises")
    done = crossings(time, column(table, "v(cal_done)"), vdd / 2, True, start=starts[0])
    if not done:
        raise MeasureError("cal_done never rises")
    return (done[0] - starts[0]) / CLOCK_PERIOD


def final_trim(table, vdd):
    """The trim code on t5..t0 at the end of the run, once cal_done is high."""
    done = column(table, "v(cal_done)")
    if done[-1] < vdd / 2:
        raise MeasureError("cal_done is low at the end of the run")
    code = 0
    for bit in range(6):
        level = column(table, f"v(t{bit})")[-1]
        if abs(level - vdd / 2) < 0.2 * vdd:
            raise MeasureError(f"t{bit} sits at {level:.3f} V, between the levels")
        code |= (level > vdd / 2) << bit
    return code


def offset(table, steps, vdd):
    """Input offset before and after trim, as the trip point of the decision with both nodes reset.
    The search steps 32 uV, so the figures are rounded to 1 uV."""
    untrimmed, residual = trip_point(steps, "untrimmed"), trip_point(steps, "trimmed")
    return {"untrimmed_mv": round(abs(untrimmed) * 1e3, 3), "residual_mv": round(abs(residual) * 1e3, 3),
            "untrimmed_signed_mv": round(-untrimmed * 1e3, 3), "residual_signed_mv": round(-residual * 1e3, 3),
            "cal_clocks": calibration_clocks(table, vdd), "trim_code": final_trim(table, vdd)}


# COMMAND

def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is '{text}'") from None


def figures(bench, folder, vdd):
    folder = Path(folder)
    table = read_table(folder / f"{bench}.dat")
    if bench == "func":
        return {**threshold(table, vdd), **edge_coupling(table, vdd)}
    if bench == "hit":
        return {**hit_error(table, vdd), **threshold(table, vdd)}
    if bench == "quiet":
        return quiet(table, vdd)
    if bench == "frames":
        return frames(table, vdd, deck_parameter(folder / "run.sp", "varm"))
    if bench == "offset":
        return offset(table, read_search(folder / "run.log"), vdd)
    raise MeasureError(f"no measure for bench {bench}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: measure.py BENCH", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        results = figures(arguments[0], folder, supply())
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
