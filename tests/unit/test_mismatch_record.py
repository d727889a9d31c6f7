import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import mismatch_record  # noqa: E402

LIMITS = [("residual_offset", "residual_mv", 1.0, "mV", False),
          ("residual_offset_fine", "residual_mv", 0.5, "mV", True),
          ("cal_clocks", "cal_clocks", 16, "clocks", False)]


def post_log(untrimmed, residual, clocks=7.80006):
    return (f"untrimmed_mv = {abs(untrimmed):g}\nresidual_mv = {abs(residual):g}\n"
            f"untrimmed_signed_mv = {untrimmed:g}\nresidual_signed_mv = {residual:g}\ncal_clocks = {clocks:g}\n")


def write_runs(folder, logs, corner="tt", netlist="schematic"):
    """A signoff sim --out folder with one run a seed, seeds counted from 1."""
    bench = Path(folder) / "spec" / "offset"
    for seed, text in enumerate(logs, 1):
        run = bench / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* run at {corner}\n.option seed={seed} gmin=1e-15\n")
        if text is not None:
            (run / "post.log").write_text(text)
    rows = "".join(f"residual_offset,{corner} sample {seed},0.1,mV,{netlist}\n" for seed in range(1, len(logs) + 1))
    (Path(folder) / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    return Path(folder)


class ReadFigures(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "post.log"
            path.write_text(text)
            return mismatch_record.read_figures(path)

    def test_reads_signed_figures(self):
        figures = self.read(post_log(-4.464, 0.432, 7.8))
        self.assertEqual(figures["untrimmed_signed_mv"], -4.464)
        self.assertEqual(figures["residual_mv"], 0.432)
        self.assertEqual(figures["cal_clocks"], 7.8)

    def test_missing_file_fails(self):
        with self.assertRaises(mismatch_record.RecordError):
            mismatch_record.read_figures(Path("/nonexistent/post.log"))

    def test_measure_error_fails(self):
        with self.assertRaises(mismatch_record.RecordError):
            self.read("measure.py offset: the trimmed search never saw both decisions\n")

    def test_missing_figure_fails(self):
        text = "".join(line + "\n" for line in post_log(1.0, 0.2).splitlines() if not line.startswith("cal_clocks"))
        with self.assertRaises(mismatch_record.RecordError):
            self.read(text)

    def test_garbled_value_fails(self):
        with self.assertRaises(mismatch_record.RecordError):
            self.read(post_log(1.0, 0.2).replace("residual_mv = 0.2", "residual_mv = 0.2.1"))

    def test_signed_and_absolute_disagreeing_fails(self):
        with self.assertRaises(mismatch_record.RecordError):
            self.read(post_log(1.0, 0.2).replace("residual_mv = 0.2", "residual_mv = 0.4"))


class RunFolders(unittest.TestCase):
    def test_finds_every_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            corner, folders = mismatch_record.run_folders(write_runs(folder, [post_log(1, 0.1)] * 3), 3)
        self.assertEqual(corner, "tt")
        self.assertEqual(sorted(folders), [1, 2, 3])

    def test_missing_seed_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(mismatch_record.RecordError):
                mismatch_record.run_folders(write_runs(folder, [post_log(1, 0.1)] * 3), 4)

    def test_deck_of_another_seed_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = write_runs(folder, [post_log(1, 0.1)] * 2)
            (runs / "spec" / "offset" / "tt_sample_2" / "run.sp").write_text(".option seed=1\n")
            with self.assertRaises(mismatch_record.RecordError):
                mismatch_record.run_folders(runs, 2)

    def test_netlist_kind(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(mismatch_record.netlist_kind(write_runs(folder, [None], netlist="layout")), "extracted")

    def test_missing_values_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(mismatch_record.RecordError):
                mismatch_record.netlist_kind(Path(folder))


class Figures(unittest.TestCase):
    def test_summary_of_signed_offsets(self):
        numbers = mismatch_record.summary([0.2, -0.4, 0.6, -0.2])
        self.assertEqual(numbers["count"], 4)
        self.assertAlmostEqual(numbers["mean"], 0.05, places=9)
        self.assertAlmostEqual(numbers["sigma"], 0.443471, places=5)
        self.assertEqual(numbers["worst"], 0.6)

    def test_worst_keeps_its_sign(self):
        self.assertEqual(mismatch_record.summary([0.1, -0.7, 0.5])["worst"], -0.7)

    def test_one_seed_fails(self):
        with self.assertRaises(mismatch_record.RecordError):
            mismatch_record.summary([0.3])

    def test_misses(self):
        figures = {"residual_mv": 0.7, "cal_clocks": 7.8}
        self.assertEqual([row for row, *_ in mismatch_record.misses(figures, LIMITS)], ["residual_offset_fine"])
        figures = {"residual_mv": 1.0, "cal_clocks": 17}
        self.assertEqual([row for row, *_ in mismatch_record.misses(figures, LIMITS)],
                         ["residual_offset_fine", "cal_clocks"])

    def test_bin_edges_on_multiples_of_the_width(self):
        edges = mismatch_record.bin_edges([-0.03, 0.1], 0.064)
        self.assertEqual(len(edges), 4)
        for edge, expected in zip(edges, [-0.064, 0.0, 0.064, 0.128]):
            self.assertAlmostEqual(edge, expected, places=12)

    def test_limits_of_the_specification(self):
        limits = {(row, bound, stretch) for row, _, bound, _, stretch in mismatch_record.offset_limits(ROOT / "signoff/kokil.limits.toml")}
        self.assertEqual(limits, {("residual_offset", 1.0, False), ("residual_offset_fine", 0.5, True), ("cal_clocks", 16, False)})


class Document(unittest.TestCase):
    def test_record_lists_failing_and_unread_seeds(self):
        figures = {1: {"untrimmed_signed_mv": -3.0, "untrimmed_mv": 3.0, "residual_signed_mv": 0.2, "residual_mv": 0.2, "cal_clocks": 7.8},
                   2: {"untrimmed_signed_mv": 5.0, "untrimmed_mv": 5.0, "residual_signed_mv": -0.6, "residual_mv": 0.6, "cal_clocks": 7.8}}
        text = mismatch_record.document("tt", "schematic", 3, figures, {3: "no such file"}, LIMITS, "offset_histogram.png")
        lines = text.splitlines()
        self.assertIn("Generated by `make mismatch`", lines[0])
        self.assertIn("offset bench, schematic, tt, seeds 1 to 3", lines[0])
        self.assertIn("| untrimmed offset | 2 | +1.000 mV | 5.657 mV | +5.000 mV | reported |", lines)
        self.assertIn("| residual offset | 2 | -0.200 mV | 0.566 mV | -0.600 mV | 1 mV, 0.5 mV (stretch) |", lines)
        self.assertIn("| 2 | +5.000 mV | -0.600 mV | 7.80 | residual_offset_fine (0.5 mV, stretch) |", lines)
        self.assertIn("| 3 | | | | no figures: no such file |", lines)
        self.assertIn("Every seed that misses a row or printed no figures is listed (2 of 3).", lines)
        self.assertFalse(any(line.startswith("| 1 |") for line in lines))


class Command(unittest.TestCase):
    def test_unread_seed_fails_the_record(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = write_runs(Path(folder) / "runs", [post_log(1, 0.1), post_log(-2, 0.3), None])
            record = Path(folder) / "mismatch.md"
            status = mismatch_record.main([str(runs), "--seeds", "3", "--write", str(record),
                                           "--plot", str(Path(folder) / "histogram.png")])
            self.assertEqual(status, 1)

    def test_no_runs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status = mismatch_record.main([folder, "--seeds", "3", "--write", str(Path(folder) / "m.md"),
                                           "--plot", str(Path(folder) / "h.png")])
            self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
