#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

DECKS = Path(__file__).resolve().parent / "noise"
BOLTZMANN = 1.380649e-23   # J/K
CELSIUS = 273.15

NOTE = "note: estimate from .noise and kT/C; ngspice has no periodic noise analysis"
BAND_NOTE = ("note: preamp output noise over 100 Hz to 100 MHz and latch pair noise over its integration "
             "window, both divided by the preamp gain")

# LIMITS OF A SANE RUN
PRECHARGE_TOLERANCE = 10e-3   # V, a floating node that settled further from vpre voids the run

RESULT = re.compile(r"^result (\w+) = (\S*)\s*$")
PRINTED = re.compile(r"^(\S+) = (\S+)\s*$")
BIAS_RESISTOR = re.compile(r"^onoise_total[._](r\.xbias\.\S+?)(_thermal|_1overf)?$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|internal error", re.IGNORECASE)


class NoiseError(Exception):
    pass


# READING

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{what}: {text} is not finite")
    return value


def check_log(log, name):
    """The simulator ran each analysis on Sparse and reported no error."""
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise NoiseError(f"{name}: {line.strip()}")
    if "Using KLU" in log:
        raise NoiseError(f"{name}: ngspice ran on KLU, which breaks .noise")
    if "Using SPARSE" not in log:
        raise NoiseError(f"{name}: the log does not name the Sparse solver")


def results(log, names, deck):
    """The 'result NAME = VALUE' lines that a deck echoes, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        if match[1] in found:
            raise NoiseError(f"{deck}: {match[1]} is printed twice")
        found[match[1]] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{deck}: no result for {', '.join(missing)}")
    return {name: number(found[name], f"{deck} {name}") for name in names}


def read_contributions(path):
    """Integrated noise of every device, from 'print all' of the noise2 plot (V^2, sqrnoise)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path.name}: no such file")
    values = {}
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED.match(line.strip())
        if not match:
            raise NoiseError(f"{path.name}:{index}: garbled line '{line.strip()}'")
        values[match[1]] = number(match[2], f"{path.name}:{index}")
    if "onoise_total" not in values:
        raise NoiseError(f"{path.name}: no onoise_total")
    return values


def check_contributions(values, name):
    """Fails on any negative contribution, as a kit model that goes wrong in .noise gives."""
    negative = sorted(key for key, value in values.items() if value < 0)
    if negative:
        raise NoiseError(f"{name}: negative noise from {', '.join(negative[:5])}")
    if values["onoise_total"] <= 0:
        raise NoiseError(f"{name}: the output noise is zero")


def shorted_bias_resistors(netlist_text):
    """Resistors of kokil_bias with both ends on one net. The drawn bias has dummy strips so tied,
    and they can make no noise."""
    inside, found = False, set()
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "kokil_bias"
        elif head == ".ends":
            inside = False
        elif inside and len(words) >= 4 and words[1] == words[2] \
                and any(word.lower().startswith("sky130_fd_pr__res_") for word in words[3:]):
            found.add(head)
    return found


def bias_resistor_noise(values, shorted=frozenset()):
    """Output noise power of the poly resistors in kokil_bias, which must not be silent, less the
    shorted dummies."""
    devices = {}
    for key, value in values.items():
        match = BIAS_RESISTOR.match(key)
        if match and match[2] is None and match[1].split(".")[2] not in shorted:
            devices[match[1]] = value
    if not devices:
        raise NoiseError("no noise contribution of the bias resistors in the .noise output")
    silent = sorted(device for device, value in devices.items() if value <= 0)
    if silent:
        raise NoiseError(f"bias resistors without noise: {', '.join(silent)}")
    return sum(devices.values())


def read_spectrum(path):
    """Columns frequency, output and input noise density (V^2/Hz) written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path.name}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
        raise NoiseError(f"{path.name}: unexpected columns")
    if len(lines) < 3:
        raise NoiseError(f"{path.name}: fewer than two rows")
    rows = []
    for index, words in enumerate(lines[1:], 2):
        if len(words) != 3:
            raise NoiseError(f"{path.name}:{index}: {len(words)} values for 3 columns")
        rows.append([number(word, f"{path.name}:{index}") for word in words])
    frequency = [row[0] for row in rows]
    if frequency[0] <= 0 or any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise NoiseError(f"{path.name}: frequencies are not positive and rising")
    if any(row[1] < 0 or row[2] <= 0 for row in rows):
        raise NoiseError(f"{path.name}: negative or zero noise density")
    return frequency, [row[1] for row in rows], [row[2] for row in rows]


# ARITHMETIC

def ktc(capacitance, temperature_c):
    """rms voltage of the charge frozen on a capacitance."""
    if capacitance <= 0:
        raise NoiseError(f"capacitance {capacitance:.3g} F is not positive")
    return math.sqrt(BOLTZMANN * (temperature_c + CELSIUS) / capacitance)


def quadrature(*terms):
    return math.sqrt(sum(term * term for term in terms))


def integrate_log(frequency, density):
    """Integral of a density over frequency, trapezoids in log frequency."""
    total = 0.0
    for index in range(1, len(frequency)):
        low, high = frequency[index - 1], frequency[index]
        total += 0.5 * (density[index - 1] * low + density[index] * high) * math.log(high / low)
    return total


def window_weight(frequency, window):
    """A single pole at 1/(pi T) has the noise bandwidth 1/(2T) of an integration over T."""
    return 1.0 / (1.0 + (math.pi * frequency * window) ** 2)


def integrated_input_noise(frequency, output_density, input_density, window):
    """rms input noise of a transconductor that integrates its output current over window.

    The output noise is weighted and integrated, then divided by the low-frequency gain, so the
    gain's roll-off near the devices' transit frequency does not inflate the figure."""
    if window <= 0:
        raise NoiseError(f"integration window {window:.3g} s is not positive")
    gain_squared = output_density[0] / input_density[0]
    if gain_squared <= 0:
        raise NoiseError("the latch pair has no gain at the lowest frequency")
    weighted = [value * window_weight(f, window) for f, value in zip(frequency, output_density)]
    return math.sqrt(integrate_log(frequency, weighted) / gain_squared)


# SIMULATION

def write_deck(template, header, netlist, parameters=None):
    lines = Path(DECKS / template).read_text().splitlines()
    head = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for name, value in (parameters or {}).items():
        head.append(f".param {name} = {value:.9g}")
    return "\n".join(head + lines[1:]) + "\n"


def simulate(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise NoiseError(f"{name}: ngspice ended with status {run.returncode}")
    check_log(log, name)
    return log


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise NoiseError(f"{key} is not set")
        values[key] = os.environ[key]
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise NoiseError(f"{key}: {values[key]} is not a file")
    values["SIGNOFF_TEMP"] = number(values["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    return values


def estimate(settings):
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]

    # One thread a run, and no model checks or reference values in the logs.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")

    # PREAMP AND NODES
    log = simulate(folder, "preamp", write_deck("preamp.sp", header, netlist))
    preamp = results(log, ["elec_v", "eref_v", "vpre_v", "outp_v", "outn_v", "preamp_out_v2",
                           "c_elec", "c_eref", "gain", "rout"], "preamp")
    for node in ("elec_v", "eref_v"):
        if abs(preamp[node] - preamp["vpre_v"]) > PRECHARGE_TOLERANCE:
            raise NoiseError(f"preamp: {node} settled at {preamp[node]:.4f} V, away from vpre "
                             f"{preamp['vpre_v']:.4f} V")
    if preamp["gain"] <= 1 or preamp["rout"] <= 0:
        raise NoiseError(f"preamp: gain {preamp['gain']:.3g}, output resistance {preamp['rout']:.3g} Ohm")
    contributions = read_contributions(folder / "preamp_contributions.txt")
    check_contributions(contributions, "preamp")
    if not math.isclose(contributions["onoise_total"], preamp["preamp_out_v2"], rel_tol=1e-3):
        raise NoiseError("preamp: the contributions file and the log disagree on onoise_total")
    resistors_v2 = bias_resistor_noise(contributions, shorted_bias_resistors(Path(netlist).read_text(errors="replace")))

    # LATCH
    log = simulate(folder, "latch", write_deck("latch.sp", header, netlist, {
        "cmp": preamp["outp_v"], "cmn": preamp["outn_v"], "rout": preamp["rout"]}))
    latch = results(log, ["pair_vds", "pair_vdsat", "pairn_vds", "pairn_vdsat", "pair_gm", "pair_id",
                          "vthn", "tclk", "tregen", "window"], "latch")
    for side in ("pair", "pairn"):
        if latch[f"{side}_vds"] <= latch[f"{side}_vdsat"]:
            raise NoiseError(f"latch: the held input device ({side}) is not saturated")
    if latch["tclk"] <= 0 or latch["tregen"] <= latch["tclk"]:
        raise NoiseError(f"latch: no integration window (clk {latch['tclk']:.3g} s, "
                         f"regeneration {latch['tregen']:.3g} s)")
    check_contributions(read_contributions(folder / "latch_contributions.txt"), "latch")
    frequency, output_density, input_density = read_spectrum(folder / "latch_spectrum.txt")
    latch_input = integrated_input_noise(frequency, output_density, input_density, latch["window"])

    # FIGURES
    ktc_v = quadrature(ktc(preamp["c_elec"], settings["SIGNOFF_TEMP"]),
                       ktc(preamp["c_eref"], settings["SIGNOFF_TEMP"]))
    preamp_v = math.sqrt(preamp["preamp_out_v2"]) / preamp["gain"]
    latch_v = latch_input / preamp["gain"]
    return {
        "c_elec_pf": preamp["c_elec"] * 1e12,
        "c_eref_pf": preamp["c_eref"] * 1e12,
        "ktc_mv": ktc_v * 1e3,
        "preamp_gain": preamp["gain"],
        "preamp_mv": preamp_v * 1e3,
        "bias_resistors_uv": math.sqrt(resistors_v2) / preamp["gain"] * 1e6,
        "latch_window_ns": latch["window"] * 1e9,
        "latch_pair_gm_us": latch["pair_gm"] * 1e6,
        "latch_input_mv": latch_input * 1e3,
        "latch_mv": latch_v * 1e3,
        "threshold_noise_mv": quadrature(ktc_v, preamp_v, latch_v) * 1e3,
    }


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        figures = estimate(environment())
    except (OSError, NoiseError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    print(NOTE)
    print(BAND_NOTE)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
