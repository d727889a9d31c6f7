import os
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

SCRIPT = ROOT / "benches" / "logic.py"

SEARCH_LOG = """\
FAIL case 881 (lsb 0.489 mV, vos -15.647999 mV, flipped hit), search 1, edge 8: cal_sat 0, expected 1
FAIL case 903 (lsb 0.489 mV, vos +15.158999 mV, flipped hit), search 4, edge 9: cal_sat 1, expected 0
failures = 2
checks = 157854
benches/logic/cal_tb.sv:297: $finish called at 2101001000 (1ps)
"""

MODES_LOG = """\
FAIL saturating (mode 1, 5000.0 pA, 40 clocks) at 75750.001 us: count 1, expected 20
failures = 1
checks = 2105303
benches/logic/modes_tb.sv:428: $finish called at 19752101000000 (1ps)
"""

RESET_LOG = """\
unknown outputs at 25.001 us (clk rose): trim xxxxxx, cal_done x, cal_sat x, arm 0, rst_ch_n 0, \
count 0000000000000000, last 0000000000000000, count_valid 0, overflow 0, saturated 0
sampled_bits = 344
unknown_outputs = 8
"""


def fake_vvp(folder, search_log, reset_log, status=0, modes_log=MODES_LOG):
    """A stand-in for vvp that prints a stored log for each bench and exits with status."""
    logs = {"cal_tb.vvp": search_log, "modes_tb.vvp": modes_log, "logic_reset_tb.vvp": reset_log}
    path = Path(folder) / "fake_vvp.py"
    path.write_text(textwrap.dedent(f"""\
        import os
        import sys
        sys.stdout.write({logs!r}[os.path.basename(sys.argv[-1])])
        sys.exit({status})
        """))
    wrapper = Path(folder) / "fake_vvp"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {path} \"$@\"\n")
    wrapper.chmod(0o755)
    return str(wrapper)


def fake_compiler(folder, status=0):
    path = Path(folder) / "fake_iverilog"
    path.write_text(f"#!/bin/sh\nexit {status}\n")
    path.chmod(0o755)
    return str(path)


def run_script(folder, vvp, compiler_status=0):
    environment = dict(os.environ, SIGNOFF_DIR=folder, VVP=vvp, IVERILOG=fake_compiler(folder, compiler_status))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=ROOT,
                          capture_output=True, text=True)


class Figures(unittest.TestCase):

    # KNOWN OUTPUT
    def test_counts(self):
        found = logic.figures(SEARCH_LOG, ("failures", "checks"))
        self.assertEqual(found, {"failures": 2, "checks": 157854})

    def test_reset_counts(self):
        found = logic.figures(RESET_LOG, ("sampled_bits", "unknown_outputs"))
        self.assertEqual(found["unknown_outputs"], 8)
        self.assertEqual(found["sampled_bits"], 344)

    def test_report_lines(self):
        lines = logic.reports(SEARCH_LOG, "FAIL ")
        self.assertEqual(len(lines), 2)
        self.assertIn("case 903", lines[1])

    # MISSING OR GARBLED
    def test_missing_line(self):
        text = SEARCH_LOG.replace("failures = 2\n", "")
        with self.assertRaises(logic.LogicError):
            logic.figures(text, ("failures", "checks"))

    def test_empty_output(self):
        with self.assertRaises(logic.LogicError):
            logic.figures("", ("unknown_outputs",))

    def test_garbled_lines(self):
        for value in ("x", "-1", "2.5", "", "2 failures"):
            with self.subTest(value=value):
                text = SEARCH_LOG.replace("failures = 2", f"failures = {value}")
                with self.assertRaises(logic.LogicError):
                    logic.figures(text, ("failures", "checks"))

    def test_printed_twice(self):
        with self.assertRaises(logic.LogicError):
            logic.figures(SEARCH_LOG + "failures = 0\n", ("failures", "checks"))


class Script(unittest.TestCase):

    def test_simulator_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.LogicError):
                logic.run([sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(3)"],
                          Path(folder) / "run.log")

    def test_relayed_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder, fake_vvp(folder, SEARCH_LOG, RESET_LOG))
            self.assertEqual(result.returncode, 0, result.stderr)
            lines = result.stdout.splitlines()
            self.assertIn("failures = 3", lines)
            self.assertIn("checks = 2263157", lines)
            self.assertIn("unknown_outputs = 8", lines)
            self.assertNotIn("sampled_bits = 344", lines)
            self.assertEqual(sum(line.startswith("FAIL ") for line in lines), 3)

    def test_simulator_exit_fails_the_script(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder, fake_vvp(folder, SEARCH_LOG, RESET_LOG, status=1))
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("failures = ", result.stdout)

    def test_compiler_failure_fails_the_script(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder, fake_vvp(folder, SEARCH_LOG, RESET_LOG), compiler_status=1)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("failures = ", result.stdout)

    def test_bench_that_stopped_early(self):
        cut = SEARCH_LOG.split("failures")[0]
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder, fake_vvp(folder, cut, RESET_LOG))
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("failures = ", result.stdout)

    def test_uncounted_failure_lines(self):
        text = SEARCH_LOG.replace("failures = 2", "failures = 0")
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder, fake_vvp(folder, text, RESET_LOG))
            self.assertNotEqual(result.returncode, 0)

    def test_modes_bench_that_stopped_early(self):
        cut = MODES_LOG.split("checks")[0]
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder, fake_vvp(folder, SEARCH_LOG, RESET_LOG, modes_log=cut))
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("failures = ", result.stdout)

    def test_garbled_modes_figure(self):
        text = MODES_LOG.replace("failures = 1", "failures = one")
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder, fake_vvp(folder, SEARCH_LOG, RESET_LOG, modes_log=text))
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("failures = ", result.stdout)

    def test_modes_bench_without_checks(self):
        text = "failures = 0\nchecks = 0\n"
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder, fake_vvp(folder, SEARCH_LOG, RESET_LOG, modes_log=text))
            self.assertNotEqual(result.returncode, 0)

    def test_uncounted_modes_failure(self):
        text = MODES_LOG.replace("failures = 1", "failures = 0")
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder, fake_vvp(folder, SEARCH_LOG, RESET_LOG, modes_log=text))
            self.assertNotEqual(result.returncode, 0)

    def test_missing_reset_figure(self):
        text = RESET_LOG.replace("unknown_outputs = 8\n", "")
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(folder, fake_vvp(folder, SEARCH_LOG, text))
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("unknown_outputs = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
