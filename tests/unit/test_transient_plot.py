import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import transient_plot  # noqa: E402


class Transient(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, names):
        rows = [[instant] + [0.95] * (len(names) - 1) for instant in (0.0, 1e-3, 2e-3)]
        path = self.folder / "func.dat"
        path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))
        return path

    def test_difference_is_elec_less_eref(self):
        table = {"v(elec)": [0.95, 0.93], "v(eref)": [0.93, 0.95]}
        self.assertEqual([round(v, 6) for v in transient_plot.differential_mv(table)], [20.0, -20.0])

    def test_whole_table_plots(self):
        data = self.write(["time", "v(elec)", "v(eref)", "v(por_n)", "v(cal_done)", "v(rst_n)", "v(hit)"])
        self.assertEqual(transient_plot.main([str(data), str(self.folder / "out.png")]), 0)
        self.assertTrue((self.folder / "out.png").exists())

    def test_missing_vector_fails(self):
        data = self.write(["time", "v(elec)", "v(eref)", "v(hit)"])
        self.assertEqual(transient_plot.main([str(data), str(self.folder / "out.png")]), 1)
        self.assertFalse((self.folder / "out.png").exists())

    def test_frame_window_starts_one_clock_before_the_last_rise(self):
        time = [0.0, 100e-6, 200e-6, 300e-6, 400e-6, 500e-6, 600e-6, 700e-6]
        frame = [0.0, 1.8, 0.0, 0.0, 0.0, 1.8, 1.8, 0.0]
        shown = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.8]
        table = {"time": time, "v(frame)": frame, "v(show_last)": shown}
        window = transient_plot.last_frame(table, 1.8)
        self.assertEqual(window["time"], [400e-6, 500e-6, 600e-6])
        self.assertEqual(window["v(frame)"], [0.0, 1.8, 1.8])

    def test_frame_window_needs_show_last(self):
        table = {"time": [0.0, 1e-4, 2e-4], "v(frame)": [0.0, 1.8, 1.8], "v(show_last)": [0.0, 0.0, 0.0]}
        with self.assertRaises(transient_plot.measure.MeasureError):
            transient_plot.last_frame(table, 1.8)

    def test_frames_layout_plots(self):
        names = ["time", "v(elec)", "v(eref)", "v(frame)", "v(rst_n)", "v(hit)", "v(result_level)", "v(show_last)"]
        rows = [[0.0, 0.95, 0.93, 0.0, 0.0, 0.0, 0.0, 0.0], [1e-4, 0.95, 0.93, 1.8, 1.8, 0.0, 0.0, 0.0],
                [2e-4, 0.93, 0.93, 1.8, 1.8, 1.8, 1.0, 0.0], [3e-4, 0.93, 0.93, 0.0, 0.0, 0.0, 1.0, 1.8]]
        data = self.folder / "frames.dat"
        data.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))
        self.assertEqual(transient_plot.main([str(data), str(self.folder / "frame.png"), "--deck", "frames"]), 0)
        self.assertTrue((self.folder / "frame.png").exists())

    def test_frames_layout_without_a_frame_fails(self):
        data = self.write(["time", "v(elec)", "v(eref)", "v(frame)", "v(rst_n)", "v(hit)", "v(result_level)",
                           "v(show_last)"])
        self.assertEqual(transient_plot.main([str(data), str(self.folder / "frame.png"), "--deck", "frames"]), 1)
        self.assertFalse((self.folder / "frame.png").exists())


if __name__ == "__main__":
    unittest.main()
