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


CELLS = ("* The cells of bench offset\n* kokil_core, extracted by Magic\n.subckt kokil_core elec eref vdd vss\n"
         "X0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=6\n.ends\n"
         "* kokil_bias\n.subckt kokil_bias vbn vdd vss\n.ends\n")


def write_runs(folder, logs, corner="tt", netlist="schematic", cells=CELLS):
    """A signoff sim --out folder with one run a seed, seeds counted from 1."""
    bench = Path(folder) / "spec" / "offset"
    bench.mkdir(parents=True)
    for seed, text in enumerate(logs, 1):
        run = bench / f"{corner}_sample_{seed}"
        run.mkdir()
        (run / "run.sp").write_text(f"* run at {corner}\n.option seed={seed} gmin=1e-15\n")
        (run / "cells.spice").write_text(cells)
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

    def test_folder_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(mismatch_record.RecordError, "no runs"):
                mismatch_record.run_folders(write_runs(folder, []), 3)

    def test_deck_of_another_seed_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = write_runs(folder, [post_log(1, 0.1)] * 2)
            (runs / "spec" / "offset" / "tt_sample_2" / "run.sp").write_text(".option seed=1\n")
            with self.assertRaises(mismatch_record.RecordError):
                mismatch_record.run_folders(runs, 2)

    def test_runs_of_two_corners_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = write_runs(folder, [post_log(1, 0.1)] * 2)
            bench = runs / "spec" / "offset"
            (bench / "tt_sample_2").rename(bench / "ff_hot_sample_2")
            with self.assertRaisesRegex(mismatch_record.RecordError, "not at one corner"):
                mismatch_record.run_folders(runs, 2)

    def test_netlist_kind(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(mismatch_record.netlist_kind(write_runs(folder, [None], netlist="layout")), "extracted")
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(mismatch_record.netlist_kind(write_runs(folder, [None], netlist="configured")), "extracted")
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(mismatch_record.netlist_kind(write_runs(folder, [None])), "schematic")

    def test_missing_values_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(mismatch_record.RecordError):
                mismatch_record.netlist_kind(Path(folder))


class RunCells(unittest.TestCase):
    def test_extracted_and_schematic_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            _, folders = mismatch_record.run_folders(write_runs(folder, [None] * 2), 2)
            self.assertEqual(mismatch_record.run_cells(folders), (("kokil_bias", None), ("kokil_core", "Magic")))

    def test_cards_between_header_and_subcircuit(self):
        cells = ("* The cells of bench offset\n* kokil_bias, extracted by the project\n.global vdd\n"
                 ".subckt kokil_bias vbn vdd vss\n.ends\n* sky130_fd_sc_hd__buf_2\n.SUBCKT sky130_fd_sc_hd__buf_2 A X\n.ends\n"
                 "* unused note\n")
        with tempfile.TemporaryDirectory() as folder:
            _, folders = mismatch_record.run_folders(write_runs(folder, [None] * 2, cells=cells), 2)
            self.assertEqual(mismatch_record.run_cells(folders),
                             (("kokil_bias", "the project"), ("sky130_fd_sc_hd__buf_2", None)))

    def test_seeds_on_other_netlists_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = write_runs(folder, [None] * 2)
            (runs / "spec" / "offset" / "tt_sample_2" / "cells.spice").write_text(CELLS.replace(", extracted by Magic", ""))
            _, folders = mismatch_record.run_folders(runs, 2)
            with self.assertRaises(mismatch_record.RecordError):
                mismatch_record.run_cells(folders)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = write_runs(folder, [None] * 2)
            (runs / "spec" / "offset" / "tt_sample_1" / "cells.spice").unlink()
            _, folders = mismatch_record.run_folders(runs, 2)
            with self.assertRaises(mismatch_record.RecordError):
                mismatch_record.run_cells(folders)


class Figures(unittest.TestCase):
    def test_summary_of_signed_offsets(self):
        numbers = mismatch_record.summary([0.2, -0.4, 0.6, -0.2])
        self.assertEqual(numbers["count"], 4)
        self.assertAlmostEqual(numbers["mean"], 0.05, places=9)
        self.assertAlmostEqual(numbers["sigma"], 0.443471, places=5)
        self.assertEqual(numbers["worst"], 0.6)

    def test_worst_keeps_its_sign(self):
        self.assertEqual(mismatch_record.summary([0.1, -0.7, 0.5])["worst"], -0.7)

    def test_known_figures_in_both_orders(self):
        values = [0.3, -0.9, 0.5, 0.2]
        for order in (values, values[::-1]):
            numbers = mismatch_record.summary(order)
            self.assertAlmostEqual(numbers["mean"], 0.025, places=12)
            self.assertAlmostEqual(numbers["sigma"], 0.629153, places=6)
            self.assertEqual(numbers["worst"], -0.9)

    def test_tie_of_magnitude_in_both_orders(self):
        self.assertEqual(mismatch_record.summary([-0.6, 0.2, 0.6])["worst"], 0.6)
        self.assertEqual(mismatch_record.summary([0.6, 0.2, -0.6])["worst"], 0.6)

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

    def test_corners_of_the_specification(self):
        self.assertEqual(mismatch_record.corner_order(ROOT / "signoff/kokil.limits.toml"), ["tt", "ss_cold", "ff_hot"])


def corner(name, figures, unread=None, netlist="schematic"):
    return mismatch_record.Corner(name, Path(f"build/mismatch/{name}"), netlist,
                                  (("kokil_bias", None), ("kokil_core", "Magic")), figures, unread or {})


class Document(unittest.TestCase):
    def test_record_lists_failing_and_unread_seeds(self):
        figures = {1: {"untrimmed_signed_mv": -3.0, "untrimmed_mv": 3.0, "residual_signed_mv": 0.2, "residual_mv": 0.2, "cal_clocks": 7.8},
                   2: {"untrimmed_signed_mv": 5.0, "untrimmed_mv": 5.0, "residual_signed_mv": -0.6, "residual_mv": 0.6, "cal_clocks": 7.8}}
        text = mismatch_record.document([corner("tt", figures, {3: "no such file"})], 3, LIMITS, "offset_histogram.png", 4)
        lines = text.splitlines()
        self.assertIn("Generated by `make mismatch MISMATCH_CORNERS=tt MISMATCH_SEEDS=3`", lines[0])
        self.assertIn("offset bench at tt, seeds 1 to 3", lines[0])
        self.assertIn("| tt | schematic | kokil_core (Magic) | "
                      "`signoff sim signoff/kokil.toml offset --corner tt --samples 3 -j 4 --out build/mismatch/tt` |", lines)
        self.assertTrue(any("as kokil_bias is here" in line for line in lines))
        self.assertIn("| untrimmed offset | 2 | +1.000 mV | 5.657 mV | +5.000 mV | reported |", lines)
        self.assertIn("| residual offset | 2 | -0.200 mV | 0.566 mV | -0.600 mV | 1 mV, 0.5 mV (stretch) |", lines)
        self.assertIn("| 2 | +5.000 mV | -0.600 mV | 7.80 | residual_offset_fine (0.5 mV, stretch) |", lines)
        self.assertIn("| 3 | | | | no figures: no such file |", lines)
        self.assertIn("Every seed that misses a row or printed no figures is listed (2 of 3).", lines)
        self.assertFalse(any(line.startswith("| 1 |") for line in lines))

    def test_extracted_record_has_no_schematic_note(self):
        figures = {seed: {"untrimmed_signed_mv": 1.0 * seed, "untrimmed_mv": 1.0 * seed, "residual_signed_mv": 0.1,
                          "residual_mv": 0.1, "cal_clocks": 7.8} for seed in (1, 2)}
        text = mismatch_record.document([corner("tt", figures, netlist="extracted")], 2, LIMITS, "offset_histogram.png")
        self.assertIn("`signoff sim signoff/kokil.toml offset --corner tt --samples 2 --out build/mismatch/tt`", text)
        self.assertNotIn("values.csv as soon as", text)
        self.assertIn("No seed misses a row.", text)


class Command(unittest.TestCase):
    def record(self, folder, runs, seeds):
        """main on the run folders; the status, the record and the histogram's bytes, None where not written."""
        record, histogram = Path(folder) / "mismatch.md", Path(folder) / "histogram.png"
        status = mismatch_record.main([*map(str, runs), "--seeds", str(seeds), "--jobs", "4",
                                       "--limits", str(ROOT / "signoff/kokil.limits.toml"),
                                       "--write", str(record), "--plot", str(histogram)])
        return (status, record.read_text() if record.is_file() else None,
                histogram.read_bytes() if histogram.is_file() else None)

    def test_unread_seed_fails_the_record(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = write_runs(Path(folder) / "runs", [post_log(1, 0.1), post_log(-2, 0.3), None])
            status, text, _ = self.record(folder, [runs], 3)
        self.assertEqual(status, 1)
        self.assertIn("| 3 | | | | no figures: ", text)

    def test_no_runs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status = mismatch_record.main([folder, "--seeds", "3", "--write", str(Path(folder) / "m.md"),
                                           "--plot", str(Path(folder) / "h.png")])
            self.assertEqual(status, 1)

    def test_folder_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            tt = write_runs(Path(folder) / "tt", [post_log(1, 0.1)] * 2)
            empty = write_runs(Path(folder) / "ff_hot", [], corner="ff_hot")
            self.assertEqual(self.record(folder, [tt, empty], 2)[0], 1)

    def test_repeated_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            first = write_runs(Path(folder) / "first", [post_log(1, 0.1)] * 2)
            second = write_runs(Path(folder) / "second", [post_log(2, 0.2)] * 2)
            self.assertEqual(self.record(folder, [first, second], 2)[0], 1)
            with self.assertRaisesRegex(mismatch_record.RecordError, "both hold runs at tt"):
                mismatch_record.sorted_corners([mismatch_record.read_corner(runs, 2) for runs in (first, second)], ["tt"])

    def test_known_figures_through_the_record(self):
        logs = [post_log(untrimmed, residual) for untrimmed, residual in [(-3.0, 0.3), (2.5, -0.9), (-1.0, 0.5), (2.0, 0.2)]]
        for order, failing in ((logs, 2), (logs[::-1], 3)):
            with tempfile.TemporaryDirectory() as folder:
                status, text, _ = self.record(folder, [write_runs(Path(folder) / "tt", order)], 4)
            self.assertEqual(status, 0)
            lines = text.splitlines()
            self.assertIn("| untrimmed offset | 4 | +0.125 mV | 2.594 mV | -3.000 mV | reported |", lines)
            self.assertIn("| residual offset | 4 | +0.025 mV | 0.629 mV | -0.900 mV | 1 mV, 0.5 mV (stretch) |", lines)
            self.assertIn("| calibration | 4 | 7.800 clocks | 0.000 clocks | 7.800 clocks | 16 clocks |", lines)
            self.assertIn(f"| {failing} | +2.500 mV | -0.900 mV | 7.80 | residual_offset_fine (0.5 mV, stretch) |", lines)

    def test_two_corners_in_both_orders_give_one_record(self):
        with tempfile.TemporaryDirectory() as folder:
            tt = write_runs(Path(folder) / "tt", [post_log(1.5, 0.1), post_log(-2.0, -0.3), post_log(0.5, 0.2)])
            ff_hot = write_runs(Path(folder) / "ff_hot", [post_log(-1.0, 0.4), post_log(3.0, -0.1), post_log(0.2, 0.0)],
                                corner="ff_hot", netlist="layout")
            first = self.record(folder, [tt, ff_hot], 3)
            second = self.record(folder, [ff_hot, tt], 3)
        self.assertEqual(first[0], 0)
        self.assertEqual(first, second)
        text = first[1]
        self.assertIn("MISMATCH_CORNERS='tt ff_hot'", text.splitlines()[0])
        self.assertLess(text.index("## tt"), text.index("## ff_hot"))
        self.assertIn("| residual offset | 3 | +0.100 mV | 0.265 mV | +0.400 mV | 1 mV, 0.5 mV (stretch) |", text)
        self.assertIn("| ff_hot | extracted | kokil_core (Magic) |", text)


if __name__ == "__main__":
    unittest.main()
