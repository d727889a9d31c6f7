import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import linearity  # noqa: E402

NOMINAL = {"C_NODE": 0.5e-12, "PULL": 0.0, "VOS_MID": 0.0, "LSB": 0.436e-3, "PEDESTAL": 0.0, "LEAK": 0.0, "trim": 32}


class Frames(unittest.TestCase):
    """The model with its whole logic through the frames deck's sequence. With 0.5 pF and -0.218 mV
    left after the trim, 10 pA crosses 989.1 us after each release, so a count cycle lasts
    ceil(19.78 + 0.5) = 21 clocks; 50 pA crosses after 197.8 us, 5 clocks."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def frame(self, flux, mode=1, clocks=70, **changes):
        return linearity.run_frame({**NOMINAL, **changes}, flux, mode, clocks, self.folder)

    def test_short_counting_frames(self):
        ten = self.frame(10e-12)
        self.assertEqual((ten["count"], ten["last"], ten["releases"], ten["saturated"]), (3, 63, 4, 0))
        fifty = self.frame(50e-12, clocks=26)
        self.assertEqual((fifty["count"], fifty["last"], fifty["releases"]), (5, 25, 6))

    def test_capacitance_doubled(self):
        # 1978 us, 41 clocks a cycle
        self.assertEqual(self.frame(10e-12, C_NODE=1e-12)["last"], 41)

    def test_leakage_and_pull_signs(self):
        # 1 pA more out of elec: 899 us, 19 clocks; eref following 10% of the fall: 1099 us, 23 clocks
        self.assertEqual(self.frame(10e-12, LEAK=1e-12)["last"], 3 * 19)
        self.assertEqual(self.frame(10e-12, PULL=0.1)["last"], 3 * 23)
        self.assertEqual(self.frame(10e-12, PULL=-0.1)["last"], 3 * 19)

    def test_time_to_threshold(self):
        figures = self.frame(10e-12, mode=0)
        self.assertEqual((figures["count"], figures["last"], figures["releases"]), (21, 21, 1))

    def test_long_frame_corrected_to_the_charge(self):
        figures = self.frame(10e-12, clocks=linearity.FRAME_CLOCKS)
        self.assertEqual((figures["count"], figures["last"]), (952, 19992))
        point = linearity.counting_point(NOMINAL, 10, figures)
        self.assertAlmostEqual(point["corrected_pct"], 0.0, places=9)
        self.assertAlmostEqual(point["raw_pct"], -4.8, places=9)

    def test_above_half_a_period_every_second_period_counts(self):
        # 600 pA crosses in 16.5 us, before the first decision, so armed masks every second one
        figures = self.frame(600e-12, clocks=26)
        self.assertEqual((figures["count"], figures["last"], figures["saturated"]), (13, 25, 1))
        with self.assertRaises(linearity.LinearityError):
            linearity.counting_point(NOMINAL, 600, figures)

    def test_search_end_code_differing_from_the_parameters_fails(self):
        with self.assertRaises(linearity.LinearityError):
            self.frame(10e-12, trim=31)


if __name__ == "__main__":
    unittest.main()
