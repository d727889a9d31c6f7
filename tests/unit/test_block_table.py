import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))

import block_table  # noqa: E402

SETTLE_LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
No. of Data Rows : 1811
settle_us = 0.338943
step_mv = 20
Note: Simulation executed from .control section
"""


def write_log(runs, bench, corner, text):
    log = block_table.run_log(runs, bench, corner)
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return log


class ReadFigures(unittest.TestCase):
    def test_reads_named_numbers_only(self):
        with tempfile.TemporaryDirectory() as folder:
            log = write_log(Path(folder), "sense_settle", "ss_cold", SETTLE_LOG)
            figures = block_table.read_figures(log)
        self.assertEqual(figures, {"settle_us": 0.338943, "step_mv": 20.0})

    def test_keeps_the_last_value_of_a_name(self):
        with tempfile.TemporaryDirectory() as folder:
            log = write_log(Path(folder), "latch_decision", "tt", "tclk = 1\ntclk = 2\n")
            self.assertEqual(block_table.read_figures(log)["tclk"], 2.0)


class BenchFigures(unittest.TestCase):
    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(block_table.TableError):
                block_table.bench_figures(Path(folder), "sense_settle", ["ss_cold"])

    def test_figure_without_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(Path(folder), "sense_settle", "ss_cold", "settle_us = \nstep_mv = 20\n")
            with self.assertRaises(block_table.TableError):
                block_table.bench_figures(Path(folder), "sense_settle", ["ss_cold"])

    def test_unknown_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(block_table.TableError):
                block_table.bench_figures(Path(folder), "nobench", ["tt"])


class Document(unittest.TestCase):
    def test_writes_a_table_for_each_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder)
            write_log(runs, "sense_settle", "ss_cold", SETTLE_LOG)
            page = runs / "blocks.md"
            status = block_table.main([str(runs), "sense_settle:ss_cold", "--write", str(page)])
            self.assertEqual(status, 0)
            text = page.read_text()
        self.assertIn("## sense_settle", text)
        self.assertIn("| `settle_us` | settling to 10 uV | us | 0.3389 |", text)
        self.assertIn("signoff sim signoff/kokil.toml sense_settle --corner CORNER", text)

    def test_failed_bench_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder)
            page = runs / "blocks.md"
            status = block_table.main([str(runs), "sense_settle:ss_cold", "--write", str(page)])
            self.assertEqual(status, 1)
            self.assertFalse(page.exists())


if __name__ == "__main__":
    unittest.main()
