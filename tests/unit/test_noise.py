import math
import os
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

SCRIPT = ROOT / "benches" / "noise.py"
SPARSE = "Using SPARSE 1.3 as Direct Linear Solver\n"

PREAMP_RESULTS = {"elec_v": 0.95, "eref_v": 0.95, "vpre_v": 0.95, "outp_v": 0.82, "outn_v": 0.82,
                  "preamp_out_v2": 1e-6, "c_elec": 0.5e-12, "c_eref": 0.5e-12, "gain": 10.0,
                  "rout": 3e5}
LATCH_RESULTS = {"pair_vds": 1.4, "pair_vdsat": 0.3, "pairn_vds": 1.4, "pairn_vdsat": 0.3,
                 "pair_gm": 1e-4, "pair_id": 1.7e-5, "vthn": 0.68, "tclk": 2e-9, "tregen": 4e-9,
                 "window": 2e-9}
LATCH_GAIN_SQUARED = 1e-8
LATCH_WHITE = 4e-24   # A^2/Hz


def white_spectrum(density=LATCH_WHITE, gain_squared=LATCH_GAIN_SQUARED, start=100.0, stop=100e9):
    frequency = [start * 10 ** (index / 20) for index in range(int(round(20 * math.log10(stop / start))) + 1)]
    return frequency, [density] * len(frequency), [density / gain_squared] * len(frequency)


def contributions(resistor=1e-13, total=1e-6, extra=None):
    values = {"inoise_total": 1e-14, "onoise_total": total,
              "onoise_total.m.xcore.x0.msky130_fd_pr__nfet_01v8": 5e-8,
              "onoise_total.m.xcore.x0.msky130_fd_pr__nfet_01v8.id": 2e-8,
              "onoise_total_r.xbias.xr1.rbody": resistor,
              "onoise_total_r.xbias.xr1.rbody_thermal": resistor,
              "onoise_total_r.xbias.xr1.rbody_1overf": 0.0,
              "onoise_total_r.xbias.xr2.rbody": resistor,
              "onoise_total_r.xbias.xr2.rbody_thermal": resistor}
    values.update(extra or {})
    return values


def write_contributions(path, values):
    Path(path).write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))


def write_spectrum(path, frequency, output, inputs):
    rows = "".join(f" {f:.9e} {o:.9e} {i:.9e}\n" for f, o, i in zip(frequency, output, inputs))
    Path(path).write_text(" frequency onoise_spectrum inoise_spectrum\n" + rows)


# FAKE SIMULATOR
# Stands in for ngspice on the PATH: it answers each deck with the results above, or with
# what a test spoils.

FAKE = textwrap.dedent("""\
    #!{python}
    import json, sys
    from pathlib import Path
    sys.path.insert(0, {tests!r})
    import test_noise as case
    spoil = json.loads(Path({spoil!r}).read_text())
    deck = sys.argv[-1]
    if spoil.get("status"):
        sys.exit(spoil["status"])
    name = "preamp" if deck.startswith("preamp") else "latch"
    results = dict(case.PREAMP_RESULTS if name == "preamp" else case.LATCH_RESULTS)
    results.update(spoil.get(name, {{}}))
    for key in spoil.get("drop", []):
        results.pop(key, None)
    print(spoil.get("solver", case.SPARSE), end="")
    for key, value in results.items():
        print(f"result {{key}} = {{value}}")
    if name == "preamp":
        values = case.contributions(**spoil.get("contributions", {{}}))
        values["onoise_total"] = float(results.get("preamp_out_v2", 1e-6))
        case.write_contributions("preamp_contributions.txt", values)
    else:
        case.write_contributions("latch_contributions.txt", case.contributions())
        if not spoil.get("no_spectrum"):
            case.write_spectrum("latch_spectrum.txt", *case.white_spectrum())
""")


def run_script(spoil=None, temperature="26.85", environment_changes=None):
    import json
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        tools = folder / "tools"
        run = folder / "run"
        tools.mkdir()
        run.mkdir()
        (folder / "spoil.json").write_text(json.dumps(spoil or {}))
        fake = tools / "ngspice"
        fake.write_text(FAKE.format(python=sys.executable, tests=str(Path(__file__).parent),
                                    spoil=str(folder / "spoil.json")))
        fake.chmod(0o755)
        (folder / "header.spice").write_text("* corner\n")
        (folder / "cells.spice").write_text("* cells\n")
        environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
                           SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(folder / "header.spice"),
                           SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_TEMP=temperature)
        for key, value in (environment_changes or {}).items():
            if value is None:
                environment.pop(key, None)
            else:
                environment[key] = value
        result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=ROOT,
                                capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


class KnownAnswer(unittest.TestCase):

    # KT/C
    def test_half_picofarad_at_300_kelvin(self):
        self.assertAlmostEqual(noise.ktc(0.5e-12, 300 - noise.CELSIUS) * 1e3, 0.091, delta=0.0005)

    def test_colder_is_quieter(self):
        self.assertLess(noise.ktc(0.5e-12, 0.0), noise.ktc(0.5e-12, 70.0))

    def test_larger_capacitor_is_quieter(self):
        self.assertAlmostEqual(noise.ktc(2e-12, 27.0), noise.ktc(0.5e-12, 27.0) / 2, delta=1e-9)

    def test_quadrature(self):
        self.assertAlmostEqual(noise.quadrature(3e-3, 4e-3), 5e-3, delta=1e-12)
        self.assertAlmostEqual(noise.quadrature(4e-3, 3e-3), 5e-3, delta=1e-12)

    # INTEGRATION
    def test_white_density(self):
        frequency = [10 ** (index / 20) for index in range(121)]
        total = noise.integrate_log(frequency, [2.0] * len(frequency))
        self.assertAlmostEqual(total / (2.0 * (1e6 - 1)), 1.0, delta=5e-3)

    def test_flicker_density(self):
        frequency = [100 * 10 ** (index / 20) for index in range(121)]
        total = noise.integrate_log(frequency, [1.0 / f for f in frequency])
        self.assertAlmostEqual(total, math.log(1e6), delta=1e-6)

    def test_window_noise_bandwidth(self):
        # white drain noise over an integration of T has the bandwidth 1/(2T)
        window = 2e-9
        expected = math.sqrt(LATCH_WHITE / LATCH_GAIN_SQUARED / (2 * window))
        value = noise.integrated_input_noise(*white_spectrum(), window)
        self.assertAlmostEqual(value / expected, 1.0, delta=0.01)

    def test_longer_window_is_quieter(self):
        short = noise.integrated_input_noise(*white_spectrum(), 1e-9)
        long = noise.integrated_input_noise(*white_spectrum(), 4e-9)
        self.assertAlmostEqual(short / long, 2.0, delta=0.02)

    def test_gain_refers_to_the_input(self):
        low = noise.integrated_input_noise(*white_spectrum(gain_squared=1e-8), 2e-9)
        high = noise.integrated_input_noise(*white_spectrum(gain_squared=4e-8), 2e-9)
        self.assertAlmostEqual(low / high, 2.0, delta=1e-6)

    def test_rising_input_density_does_not_count(self):
        # the input-referred density rises where the gain falls; only the output is integrated
        frequency, output, inputs = white_spectrum()
        inputs = [value * (1 + (f / 1e9) ** 2) for f, value in zip(frequency, inputs)]
        flat = noise.integrated_input_noise(*white_spectrum(), 2e-9)
        self.assertAlmostEqual(noise.integrated_input_noise(frequency, output, inputs, 2e-9), flat,
                               delta=flat * 1e-9)

    # BIAS RESISTORS
    def test_bias_resistor_sum(self):
        self.assertAlmostEqual(noise.bias_resistor_noise(contributions(resistor=1e-13)), 2e-13, delta=1e-20)

    def test_shorted_dummies_found_in_the_netlist(self):
        netlist = textwrap.dedent("""\
            .subckt kokil_bias vbn vdd vss
            X4 vss vss vss sky130_fd_pr__res_high_po_0p35 l=45.5
            X7 vss mid vss sky130_fd_pr__res_high_po_0p35 l=45.5
            X9 src mid vss sky130_fd_pr__res_high_po_0p35 l=45.5
            X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
            .ends kokil_bias
            .subckt other a b
            X1 a a b sky130_fd_pr__res_high_po_0p35 l=10
            .ends other
            """)
        self.assertEqual(noise.shorted_bias_resistors(netlist), {"x4"})

    def test_silent_shorted_dummy_is_passed_over(self):
        values = contributions(extra={"onoise_total_r.xbias.x4.x0.rbody": 0.0})
        self.assertAlmostEqual(noise.bias_resistor_noise(values, {"x4"}), 2e-13, delta=1e-20)
        with self.assertRaises(noise.NoiseError):
            noise.bias_resistor_noise(values)


class Failures(unittest.TestCase):

    def test_missing_bias_resistors(self):
        values = {key: value for key, value in contributions().items() if "xbias" not in key}
        with self.assertRaises(noise.NoiseError):
            noise.bias_resistor_noise(values)

    def test_silent_bias_resistors(self):
        with self.assertRaises(noise.NoiseError):
            noise.bias_resistor_noise(contributions(resistor=0.0))

    def test_negative_contribution(self):
        values = contributions(extra={"onoise_total.m.xcore.x7.msky130_fd_pr__nfet_01v8.id": -1e-12})
        with self.assertRaises(noise.NoiseError):
            noise.check_contributions(values, "preamp")

    def test_zero_output_noise(self):
        with self.assertRaises(noise.NoiseError):
            noise.check_contributions(contributions(total=0.0), "preamp")

    def test_klu_log(self):
        with self.assertRaises(noise.NoiseError):
            noise.check_log("Using KLU as Direct Linear Solver\n", "preamp")

    def test_log_without_solver(self):
        with self.assertRaises(noise.NoiseError):
            noise.check_log("No. of Data Rows : 1\n", "preamp")

    def test_log_with_error(self):
        with self.assertRaises(noise.NoiseError):
            noise.check_log(SPARSE + "Error: no such vector xcore.outp\n", "preamp")

    def test_results_missing(self):
        with self.assertRaises(noise.NoiseError):
            noise.results("result gain = 8.6\n", ["gain", "rout"], "preamp")

    def test_results_garbled(self):
        for text in ("result gain = \n", "result gain = 8.6,0\n", "result gain = nan\n"):
            with self.subTest(text=text), self.assertRaises(noise.NoiseError):
                noise.results(text, ["gain"], "preamp")

    def test_results_twice(self):
        with self.assertRaises(noise.NoiseError):
            noise.results("result gain = 8.6\nresult gain = 8.7\n", ["gain"], "preamp")

    def test_garbled_contributions(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "preamp_contributions.txt"
            path.write_text("onoise_total = 1e-6\nonoise_total_r.xbias.xr1.rbody = 1.0x-13\n")
            with self.assertRaises(noise.NoiseError):
                noise.read_contributions(path)
            path.write_text("onoise_total_r.xbias.xr1.rbody = 1e-13\n")
            with self.assertRaises(noise.NoiseError):
                noise.read_contributions(path)
            with self.assertRaises(noise.NoiseError):
                noise.read_contributions(Path(folder) / "absent.txt")

    def test_garbled_spectrum(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "latch_spectrum.txt"
            write_spectrum(path, *white_spectrum())
            self.assertEqual(len(noise.read_spectrum(path)[0]), 181)
            lines = path.read_text().splitlines()
            path.write_text("\n".join(lines[:50] + [lines[50][:20]] + lines[51:]) + "\n")
            with self.assertRaises(noise.NoiseError):
                noise.read_spectrum(path)
            path.write_text("\n".join(["frequency onoise"] + lines[1:]) + "\n")
            with self.assertRaises(noise.NoiseError):
                noise.read_spectrum(path)


class Script(unittest.TestCase):

    def test_known_figures(self):
        result, figures = run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("note: estimate from .noise and kT/C", result.stdout)
        ktc = math.sqrt(2 * noise.BOLTZMANN * 300 / 0.5e-12)
        preamp = 1e-3 / 10
        latch = math.sqrt(LATCH_WHITE / LATCH_GAIN_SQUARED / (2 * 2e-9)) / 10
        self.assertAlmostEqual(figures["ktc_mv"], ktc * 1e3, delta=1e-4)
        self.assertAlmostEqual(figures["preamp_mv"], 0.1, delta=1e-6)
        self.assertAlmostEqual(figures["latch_mv"] / (latch * 1e3), 1.0, delta=0.01)
        self.assertAlmostEqual(figures["threshold_noise_mv"],
                               math.sqrt(ktc ** 2 + preamp ** 2 + latch ** 2) * 1e3, delta=0.001)

    def test_simulator_fails(self):
        result, figures = run_script({"status": 1})
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})

    def test_missing_result(self):
        result, figures = run_script({"drop": ["c_eref"]})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("threshold_noise_mv", figures)

    def test_garbled_result(self):
        result, figures = run_script({"preamp": {"gain": "8.6,0"}})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("threshold_noise_mv", figures)

    def test_klu(self):
        result, _ = run_script({"solver": "Using KLU as Direct Linear Solver\n"})
        self.assertNotEqual(result.returncode, 0)

    def test_silent_resistors(self):
        result, _ = run_script({"contributions": {"resistor": 0.0}})
        self.assertNotEqual(result.returncode, 0)

    def test_node_off_its_precharge(self):
        result, _ = run_script({"preamp": {"elec_v": 0.5}})
        self.assertNotEqual(result.returncode, 0)

    def test_no_regeneration(self):
        result, _ = run_script({"latch": {"tregen": -1}})
        self.assertNotEqual(result.returncode, 0)

    def test_missing_spectrum(self):
        result, _ = run_script({"no_spectrum": True})
        self.assertNotEqual(result.returncode, 0)

    def test_missing_environment(self):
        result, _ = run_script(environment_changes={"SIGNOFF_NETLIST": None})
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
