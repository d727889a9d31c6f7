import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import cpu_table  # noqa: E402


def write_log(folder, bench, run, text, name="run.log"):
    path = Path(folder) / bench / run / name
    path.parent.mkdir(parents=True)
    path.write_text(text)


class CpuTable(unittest.TestCase):
    def test_known_times_per_run(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "hit", "tt_iflux_2e-12", "noise\nTotal analysis time (seconds) = 117.5\n")
            write_log(folder, "func", "ss_cold", "Total analysis time (seconds) = 42.25\nmore\n")
            rows = cpu_table.table(folder)
        self.assertEqual(rows, [("func", "ss_cold", 42.25), ("hit", "tt_iflux_2e-12", 117.5)])

    def test_log_without_time_is_shown_as_such(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "quiet", "ff_hot", "Error: no such vector\n")
            self.assertEqual(cpu_table.table(folder), [("quiet", "ff_hot", None)])

    def test_command_bench_reports_its_own_time(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "model", "tt", "err_pct = 0.9\ncpu_s = 281.5\n", "command.log")
            write_log(folder, "hit", "tt_iflux_2e-12", "Total analysis time (seconds) = 117.5\n")
            write_log(folder, "logic", "tt", "failures = 0\n", "command.log")
            rows = cpu_table.table(folder)
        self.assertEqual(rows, [("hit", "tt_iflux_2e-12", 117.5), ("logic", "tt", None), ("model", "tt", 281.5)])

    def test_garbled_command_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "flow", "tt", "cpu_s = a while\n", "command.log")
            with self.assertRaises(ValueError):
                cpu_table.table(folder)

    def test_no_logs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(cpu_table.main([folder]), 1)

    def test_garbled_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "func", "tt", "Total analysis time (seconds) = lots\n")
            with self.assertRaises(ValueError):
                cpu_table.table(folder)


if __name__ == "__main__":
    unittest.main()
