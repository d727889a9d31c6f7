#!/usr/bin/env python3
"""The channel model against the transistors at 2 pA, with the model's parameters taken from
block simulations of the same netlists at the same corner, in the same command."""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path.cwd()
MODEL_SOURCES = ["benches/model/hit_tb.sv", "model/kokil_model.sv", "rtl/kokil_column_logic.sv",
                 "rtl/kokil_pixel_logic.sv", "rtl/kokil_logic.sv"]
INCLUDE = re.compile(r'^\.include\s+"([^"]+)"\s*$', re.IGNORECASE)
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# RUNS
# Each run is a bench deck with its parameters set, on the cells of $SIGNOFF_NETLIST.
PARAMETER_FLUX = 50e-12   # A, for C and the pull; a fall of 20 mV in about 0.22 ms
MODEL_FLUX = 2e-12        # A, the row's flux
PEDESTAL_SETTLE = 10e-6   # s, as in the pedestal deck
LEAK_WINDOW = 500e-6      # s at zero flux, for the differential leakage
# The leakage window opens 1 ms after the release, a whole number of clock periods after the
# pedestal reading. At a few fA the slope follows the charge that the solver leaves on the
# floating nodes at the latch's kicks, which at ss_cold came in steps during the first
# millisecond and none after it.
LEAK_START = 1e-3 + PEDESTAL_SETTLE

RUNS = {
    "offset": ("benches/offset.sp", {}),
    "pedestal": ("benches/pedestal.sp", {"tstop": f"{{tint + {LEAK_START + LEAK_WINDOW + PEDESTAL_SETTLE / 2:g}}}"}),
    "charge": ("benches/hit.sp", {"iflux": f"{PARAMETER_FLUX:g}"}),
    "hit": ("benches/hit.sp", {"iflux": f"{MODEL_FLUX:g}"}),
}


class ModelError(Exception):
    pass


# DECKS

def expand(path, seen=()):
    """Lines of a deck with its includes inlined, less the project's cell files, which the
    netlist of the corner replaces."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    if path in seen:
        raise ModelError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match and match[1].startswith("spice/"):
            continue
        if match:
            lines += expand(ROOT / match[1], seen + (path,))
        else:
            lines.append(line)
    return lines


def set_parameters(lines, values):
    lines = list(lines)
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=", re.IGNORECASE)
        places = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(places) != 1:
            raise ModelError(f".param {name} is set {len(places)} times in the deck, not once")
        lines[places[0]] = f".param {name} = {value}"
    return lines


def deck(source, values, header, netlist):
    lines = expand(ROOT / source)
    body = set_parameters(lines[1:], values)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    return text.replace("$ROOT", str(ROOT))


def start(name, source, values, folder, header, netlist):
    """Starts one deck with one ngspice thread in a folder of its own."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    (run / "run.sp").write_text(deck(source, values, header, netlist))
    with open(run / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    return name, run, process


def finish(started):
    """Waits for a deck started by start() and returns its folder."""
    name, run, process = started
    status = process.wait()
    if status != 0:
        raise ModelError(f"ngspice ended with status {status} on the {name} run, see {run / 'run.log'}")
    text = (run / "run.log").read_text(errors="replace")
    for line in text.splitlines():
        if line.lower().startswith("error") or "simulation(s) aborted" in line.lower():
            raise ModelError(f"the {name} run reports '{line.strip()}', see {run / 'run.log'}")
    return run


def simulate_all(folder, header, netlist):
    """The 2 pA hit takes longer than the three parameter runs together, so it runs beside them,
    two ngspice runs of one thread each at a time."""
    runs = {}
    beside = start("hit", *RUNS["hit"], folder, header, netlist)
    try:
        for name, (source, values) in RUNS.items():
            if name != "hit":
                runs[name] = finish(start(name, source, values, folder, header, netlist))
    except BaseException:
        beside[2].kill()
        beside[2].wait()
        raise
    runs["hit"] = finish(beside)
    return runs


def printed(log, name):
    """A figure that a deck printed as 'name = number'."""
    for line in Path(log).read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if match and match[1] == name:
            try:
                return float(match[2])
            except ValueError:
                raise ModelError(f"{log}: '{line.strip()}' is not a number") from None
    raise ModelError(f"{log}: no line '{name} = number'")


# PARAMETERS

def leakage(table, vdd, capacitance, delay=LEAK_START, window=LEAK_WINDOW):
    """Differential leakage out of elec, from the slope of elec - eref at zero flux over window,
    starting delay after the release. Both readings lie a whole number of clock periods apart, so the
    latch's kicks come alike into both."""
    start = measure.integration_edge(table, vdd) + delay
    time, diff = measure.column(table, "time"), measure.column(table, "v(diff)")
    end = start + window
    if end > time[-1]:
        raise MeasureError(f"the zero-flux window is only {(time[-1] - start) * 1e6:.1f} us, not {window * 1e6:.0f} us")
    measure.check_clear_of_clock(table, vdd, start, end)
    slope = (measure.value_at(time, diff, end) - measure.value_at(time, diff, start)) / (end - start)
    return -capacitance * slope


def dac_step(untrimmed, residual, code):
    """Offset fall per trim code, through the untrimmed offset at code 32 and the residual at the
    code that the search chose, with the half step that follows cal_done taken as half a code.
    A DAC that steers the wrong way gives a negative step, and the model's search then runs to an
    end code as the transistors' does."""
    return (untrimmed - residual) / (code - 31.5)


def block_parameters(runs, vdd):
    offset = measure.offset(measure.read_table(runs["offset"] / "offset.dat"),
                            measure.read_search(runs["offset"] / "run.log"), vdd)
    charge = measure.hit_error(measure.read_table(runs["charge"] / "hit.dat"), vdd)
    capacitance = charge["c_node_pf"] * 1e-12
    pedestal = printed(runs["pedestal"] / "run.log", "pedestal_signed_mv") * 1e-3
    leak = leakage(measure.read_table(runs["pedestal"] / "pedestal.dat"), vdd, capacitance)
    untrimmed = offset["untrimmed_signed_mv"] * 1e-3
    residual = offset["residual_signed_mv"] * 1e-3
    code = int(offset["trim_code"])
    return {
        "C_NODE": capacitance,
        "PULL": charge["eref_pull_pct"] / 100,
        "VOS_MID": untrimmed,
        "LSB": dac_step(untrimmed, residual, code),
        "PEDESTAL": pedestal,
        "LEAK": leak,
        "trim": code,
        "residual": residual,
    }


# MODEL

def simulate_testbench(top, sources, settings, folder, name):
    """Compile one testbench of the model with its parameters set, run it in Icarus and keep its
    log in folder. Returns the log's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    overrides = [f"-P{top}.{key}={value:.9g}" for key, value in settings.items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + overrides
                              + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "$finish called" not in ran.stdout + ran.stderr:
        raise ModelError(f"the model run {name} did not finish, see {log}")
    return log


def run_model(parameters, flux, folder):
    """Hit time of the model in microseconds, with the trim code it chose."""
    settings = {name: parameters[name] for name in ("C_NODE", "PULL", "VOS_MID", "LSB", "PEDESTAL", "LEAK")}
    settings["IFLUX"] = flux
    log = simulate_testbench("hit_tb", MODEL_SOURCES, settings, folder, f"hit_{flux:g}")
    return {"hit_us": printed(log, "hit_us"), "trim": int(printed(log, "trim"))}


# COMMAND

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        folder, header, netlist, vdd_text = environment()
        vdd = float(vdd_text)
        runs = simulate_all(folder, header, netlist)
        parameters = block_parameters(runs, vdd)
        transistors = measure.hit_error(measure.read_table(runs["hit"] / "hit.dat"), vdd)
        transistor_trim = printed(runs["hit"] / "run.log", "trim_code")
        model = run_model(parameters, MODEL_FLUX, Path(folder) / "model")
        if model["trim"] != parameters["trim"]:
            raise ModelError(f"the model's search ended on {model['trim']}, the block simulation's on {parameters['trim']}")
        Path(folder, "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    except (ModelError, MeasureError, ValueError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    print("note: model_* figures come from the real-number model, with parameters from block"
          " simulations of the same netlists at this corner; transistor_* from the whole channel")
    figures = {
        "c_node_pf": parameters["C_NODE"] * 1e12,
        "eref_pull_pct": parameters["PULL"] * 100,
        "untrimmed_signed_mv": parameters["VOS_MID"] * 1e3,
        "residual_signed_mv": parameters["residual"] * 1e3,
        "trim_code": parameters["trim"],
        "lsb_mv": parameters["LSB"] * 1e3,
        "pedestal_signed_mv": parameters["PEDESTAL"] * 1e3,
        "leak_fa": parameters["LEAK"] * 1e15,
        "model_hit_us": model["hit_us"],
        "transistor_hit_us": transistors["hit_us"],
        "transistor_err_pct": transistors["err_pct"],
        "transistor_trim_code": transistor_trim,
        "err_pct": 100 * (model["hit_us"] / transistors["hit_us"] - 1),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
