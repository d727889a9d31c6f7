import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import startup_post  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "startup_post.py")
VDD = 1.8
IFINAL = 1e-6


def supply(time, ramp):
    return VDD * min(time / ramp, 1.0)


def write_trace(folder, rows, header=True):
    path = os.path.join(folder, startup_post.TRACE_NAME)
    with open(path, "w") as handle:
        if header:
            handle.write(" time              v(vdd)            iref             \n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + " \n")
    return path


def exponential_rows(ramp, start, tau, stop, step):
    rows = []
    count = int(round(stop / step))
    for index in range(count + 1):
        time = index * step
        current = 0.0 if time < start else IFINAL * (1.0 - math.exp(-(time - start) / tau))
        rows.append((time, supply(time, ramp), current))
    return rows


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, SCRIPT], env=environment,
                          capture_output=True, text=True)


class KnownAnswer(unittest.TestCase):

    # EXPONENTIAL SETTLING
    def test_exponential(self):
        ramp, start, tau = 10e-6, 12e-6, 5e-6
        rows = exponential_rows(ramp, start, tau, stop=500e-6, step=0.02e-6)
        expected = start + tau * math.log(1 / startup_post.BAND) - startup_post.SUPPLY_FRACTION * ramp
        self.assertAlmostEqual(startup_post.settle_time(rows), expected, delta=0.05e-6)

    def test_exponential_through_script(self):
        ramp, start, tau = 10e-6, 12e-6, 5e-6
        rows = exponential_rows(ramp, start, tau, stop=500e-6, step=0.02e-6)
        expected = (start + tau * math.log(1 / startup_post.BAND) - startup_post.SUPPLY_FRACTION * ramp) * 1e6
        with tempfile.TemporaryDirectory() as folder:
            write_trace(folder, rows)
            result = run_script(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        name, value = result.stdout.strip().split(" = ")
        self.assertEqual(name, "settle_us")
        self.assertAlmostEqual(float(value), expected, delta=0.05)

    # SLOW RAMP
    def test_settled_before_supply(self):
        rows = exponential_rows(ramp=1e-3, start=0.5e-3, tau=5e-6, stop=1.4e-3, step=0.5e-6)
        self.assertEqual(startup_post.settle_time(rows), 0.0)

    # LEAVES AND RE-ENTERS
    def test_last_entry_counts(self):
        rows = []
        for index in range(5001):
            time = index * 0.1e-6
            current = IFINAL if time >= 20e-6 else 0.0
            if 200e-6 <= time < 250e-6:
                current = 1.05 * IFINAL
            rows.append((time, supply(time, 1e-6), current))
        expected = 250e-6 - 0.9e-6
        self.assertAlmostEqual(startup_post.settle_time(rows), expected, delta=0.15e-6)


class Failures(unittest.TestCase):

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("settle_us", result.stdout)

    def test_missing_folder_variable(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_number(self):
        rows = exponential_rows(10e-6, 12e-6, 5e-6, stop=500e-6, step=1e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = write_trace(folder, rows)
            with open(path) as handle:
                lines = handle.readlines()
            lines[100] = lines[100].replace("e-0", "x-0", 1)
            with open(path, "w") as handle:
                handle.writelines(lines)
            result = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("settle_us", result.stdout)

    def test_short_line(self):
        rows = exponential_rows(10e-6, 12e-6, 5e-6, stop=500e-6, step=1e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = write_trace(folder, rows)
            with open(path, "a") as handle:
                handle.write(" 5.01e-04  1.8\n")
            result = run_script(folder)
        self.assertNotEqual(result.returncode, 0)

    def test_oscillation_never_settles(self):
        rows = []
        for index in range(4001):
            time = index * 0.1e-6
            current = IFINAL * (1.0 + 0.1 * math.sin(2 * math.pi * time / 10e-6))
            rows.append((time, supply(time, 1e-6), current))
        with self.assertRaises(startup_post.SettleError):
            startup_post.settle_time(rows)

    def test_dead_bias(self):
        rows = [(index * 1e-6, supply(index * 1e-6, 1e-6), 1e-13) for index in range(401)]
        with self.assertRaises(startup_post.SettleError):
            startup_post.settle_time(rows)


if __name__ == "__main__":
    unittest.main()
