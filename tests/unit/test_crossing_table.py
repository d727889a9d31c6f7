import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "crossings"))

import crossing_table  # noqa: E402
from block_table import TableError  # noqa: E402

ROWS = [
    ("startup/tramp_1e-06", "settle_us", "start-up, 1 us ramp", "us"),
    ("startup/tramp_0.001", "settle_us", "start-up, 1 ms ramp", "us"),
]


def write_run(runs, run, corner, log, post=None):
    folder = crossing_table.run_folder(runs, run, corner)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)


class RunFolder(unittest.TestCase):
    def test_swept_run_takes_the_suffix(self):
        folder = crossing_table.run_folder(Path("runs"), "startup/tramp_1e-06", "ss_rc_low")
        self.assertEqual(folder, Path("runs/startup/ss_rc_low/spec/startup/ss_rc_low_tramp_1e-06"))

    def test_plain_run(self):
        folder = crossing_table.run_folder(Path("runs"), "latch_decision", "tt")
        self.assertEqual(folder, Path("runs/latch_decision/tt/spec/latch_decision/tt"))


class BlockValues(unittest.TestCase):
    def test_reads_post_log_of_each_ramp(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder)
            write_run(runs, ROWS[0][0], "tt", "iref_ua = 1.0\n", "settle_us = 1.079\n")
            write_run(runs, ROWS[1][0], "tt", "iref_ua = 1.0\n", "settle_us = 0.5\n")
            values = crossing_table.block_values(runs, ROWS, ["tt"])
        self.assertEqual(values[ROWS[0][0], "settle_us", "tt"], 1.079)
        self.assertEqual(values[ROWS[1][0], "settle_us", "tt"], 0.5)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder)
            write_run(runs, ROWS[0][0], "tt", "iref_ua = 1.0\n", "settle_us = 1.079\n")
            write_run(runs, ROWS[1][0], "tt", "iref_ua = 1.0\n", "")
            with self.assertRaises(TableError):
                crossing_table.block_values(runs, ROWS, ["tt"])

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(TableError):
                crossing_table.block_values(Path(folder), ROWS, ["tt"])

    def test_main_fails_on_an_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            with redirect_stdout(io.StringIO()) as shown:
                status = crossing_table.main([folder])
        self.assertEqual(status, 1)
        self.assertEqual(shown.getvalue(), "")


class Table(unittest.TestCase):
    def test_one_row_a_figure_one_column_a_corner(self):
        values = {(ROWS[0][0], "settle_us", "tt"): 1.079, (ROWS[0][0], "settle_us", "ss_rc_low"): 0.95}
        lines = crossing_table.block_table("bias", ROWS[:1], ["tt", "ss_rc_low"], values)
        self.assertIn("| figure | unit | tt | ss_rc_low |", lines)
        self.assertIn("| start-up, 1 us ramp (`settle_us`) | us | 1.079 | 0.95 |", lines)


if __name__ == "__main__":
    unittest.main()
