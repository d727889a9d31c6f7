import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import linearity  # noqa: E402

NOMINAL = {"C_NODE": 0.5e-12, "PULL": 0.0, "VOS_MID": 0.0, "LSB": 0.0, "PEDESTAL": 0.0, "LEAK": 0.0, "trim": 32}
FRAME_LOG = """trim = 32
cal_sat = 0
mode = 1
frame_clocks = 20000
count = 952
last = 19992
releases = 953
overflow = 0
saturated = 0
frames_tb.sv:150: $finish called at 1000858000000 (1ps)
"""


class Counts(unittest.TestCase):
    def test_corrected_count(self):
        # 952 cycles of 21 clocks in 20000: 20 clocks of charge a count, 1000 counts over the frame
        self.assertAlmostEqual(linearity.corrected_count(952, 19992, 20000), 1000.0)
        # 10 cycles of 5 clocks: 4 clocks a count
        self.assertAlmostEqual(linearity.corrected_count(10, 50, 20000), 5000.0)

    def test_corrected_count_without_a_rate_fails(self):
        for count, last in ((0, 0), (-1, 20), (5, 5), (5, 3), (5, 20001)):
            with self.subTest(count=count, last=last):
                with self.assertRaises(linearity.LinearityError):
                    linearity.corrected_count(count, last, 20000)

    def test_rate_and_ideal(self):
        # 10 counts by clock 200 of 50 us are 1000 a second
        self.assertAlmostEqual(linearity.count_rate(10, 200), 1000.0)
        # 10 pA over 1 s on 0.5 pF is 1000 steps of 20 mV
        self.assertAlmostEqual(linearity.ideal_count(10e-12, 0.5e-12, 20000), 1000.0)
        with self.assertRaises(linearity.LinearityError):
            linearity.count_rate(0, 200)
        with self.assertRaises(linearity.LinearityError):
            linearity.ideal_count(0.0, 0.5e-12, 20000)

    def test_cycle(self):
        # tau of 20.4 periods gives 21, 20.6 gives 22, and 20.5 exactly still 21
        self.assertEqual(linearity.cycle_clocks(20.4 * 50e-6), 21)
        self.assertEqual(linearity.cycle_clocks(20.6 * 50e-6), 22)
        self.assertEqual(linearity.cycle_clocks(0.3 * 50e-6), 1)
        with self.assertRaises(linearity.LinearityError):
            linearity.cycle_clocks(-1e-6)


class OwnError(unittest.TestCase):
    def own(self, flux=10e-12, trim=32, **changes):
        return linearity.own_error_pct({**NOMINAL, **changes}, trim, flux)

    def test_ideal_channel(self):
        self.assertAlmostEqual(self.own(), 0.0)

    def test_signs(self):
        # 0.2 mV of pedestal is 1% more to fall, a residual of -0.2 mV is 1% less
        self.assertAlmostEqual(self.own(PEDESTAL=0.2e-3), 1.0)
        self.assertAlmostEqual(self.own(VOS_MID=-0.2e-3), -1.0)
        # the half step: 0.4 mV a code leaves -0.2 mV at code 32
        self.assertAlmostEqual(self.own(LSB=0.4e-3), -1.0)
        self.assertAlmostEqual(self.own(LSB=0.4e-3, trim=31), 1.0)
        # eref following 5% of the fall, and 0.5 pA of extra leakage out of elec at 10 pA
        self.assertAlmostEqual(self.own(PULL=0.05), 100 * (1 / 0.95 - 1))
        self.assertAlmostEqual(self.own(LEAK=0.5e-12), 100 * (10 / 10.5 - 1))
        self.assertAlmostEqual(self.own(LEAK=-0.5e-12), 100 * (10 / 9.5 - 1))

    def test_no_fall_fails(self):
        with self.assertRaises(linearity.LinearityError):
            self.own(LEAK=-20e-12)

    def test_residual(self):
        self.assertAlmostEqual(linearity.residual_mv({**NOMINAL, "VOS_MID": 0.08e-3, "LSB": 0.512e-3}), -0.176)


class Budget(unittest.TestCase):
    def test_known_budget(self):
        # tau = 1000 us: 50 / 1950 plus a 1% own error of either sign
        self.assertAlmostEqual(linearity.budget_pct(10e-12, 0.5e-12, -1.0), 100 * 50 / 1950 + 1.0)
        self.assertAlmostEqual(linearity.budget_pct(10e-12, 0.5e-12, 1.0), 100 * 50 / 1950 + 1.0)
        # tau = 200 us: 50 / 350
        self.assertAlmostEqual(linearity.budget_pct(50e-12, 0.5e-12, 0.0), 100 * 50 / 350)

    def test_tau_under_half_a_period_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.budget_pct(500e-12, 0.5e-12, 0.0)

    def test_envelope(self):
        # T / (2 tau - T) = 10% at tau = 275 us, which is 36.36 pA on 0.5 pF
        self.assertAlmostEqual(linearity.envelope_flux_pa(0.5e-12), 0.5e-12 * 20e-3 / 275e-6 * 1e12)


class Points(unittest.TestCase):
    def figures(self, **changes):
        return {**linearity.read_frame(FRAME_LOG), **changes}

    def test_counting_point(self):
        # 10 pA on 0.5 pF with -0.218 mV left after the trim: tau* = 989.1 us, 21 clocks a cycle
        parameters = {**NOMINAL, "LSB": 0.436e-3}
        point = linearity.counting_point(parameters, 10, self.figures())
        self.assertEqual(point["cycle"], 21)
        self.assertAlmostEqual(point["ideal"], 1000.0)
        self.assertAlmostEqual(point["raw_pct"], -4.8)
        self.assertAlmostEqual(point["corrected_pct"], 0.0)
        self.assertAlmostEqual(point["own_pct"], -1.09)
        self.assertAlmostEqual(point["rate"], 952 / (19992 * 50e-6))

    def test_counting_point_off_its_cycle_fails(self):
        parameters = {**NOMINAL, "LSB": 0.436e-3}
        with self.assertRaises(linearity.LinearityError):
            linearity.counting_point(parameters, 10, self.figures(last=19991))
        with self.assertRaises(linearity.LinearityError):
            linearity.counting_point({**parameters, "C_NODE": 1e-12}, 10, self.figures())

    def test_counting_point_saturated_or_uncounted_fails(self):
        parameters = {**NOMINAL, "LSB": 0.436e-3}
        with self.assertRaises(linearity.LinearityError):
            linearity.counting_point(parameters, 10, self.figures(saturated=1))
        with self.assertRaises(linearity.LinearityError):
            linearity.counting_point(parameters, 10, self.figures(releases=955))

    def test_threshold_point(self):
        parameters = {**NOMINAL, "LSB": 0.436e-3}
        point = linearity.threshold_point(parameters, 10, self.figures(mode=0, count=21, last=21))
        self.assertAlmostEqual(point["tau_clocks"], 20.0)
        self.assertAlmostEqual(point["raw_pct"], 5.0)
        self.assertAlmostEqual(point["corrected_pct"], 0.0)
        with self.assertRaises(linearity.LinearityError):
            linearity.threshold_point(parameters, 10, self.figures(mode=0, count=22, last=22))
        with self.assertRaises(linearity.LinearityError):
            linearity.threshold_point(parameters, 10, self.figures(mode=0, count=0, last=0))


class Reaching(unittest.TestCase):
    def points(self, errors):
        return [{"flux_pa": flux, "corrected_pct": error} for flux, error in errors]

    def test_lowest_flux_in_either_order(self):
        errors = [(30, 5.0), (40, -10.5), (45, 3.0), (50, 12.0)]
        for order in (errors, errors[::-1]):
            with self.subTest(order=order[0][0]):
                self.assertEqual(linearity.first_reaching(self.points(order))["flux_pa"], 40)

    def test_negative_and_positive_alike(self):
        self.assertEqual(linearity.first_reaching(self.points([(20, 1.0), (25, 10.0), (30, -11.0)]))["flux_pa"], 25)
        self.assertEqual(linearity.first_reaching(self.points([(30, 11.0), (20, 1.0), (25, -10.0)]))["flux_pa"], 25)

    def test_no_answer_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.first_reaching(self.points([(20, 1.0), (30, 9.9)]))
        with self.assertRaises(linearity.LinearityError):
            linearity.first_reaching(self.points([(20, 12.0), (30, 1.0)]))
        with self.assertRaises(linearity.LinearityError):
            linearity.first_reaching([])


class FrameLog(unittest.TestCase):
    def test_figures(self):
        figures = linearity.read_frame(FRAME_LOG)
        self.assertEqual((figures["count"], figures["last"], figures["releases"]), (952, 19992, 953))

    def test_missing_garbled_or_twice_fails(self):
        for text in (FRAME_LOG.replace("last = 19992\n", ""), FRAME_LOG.replace("count = 952", "count = x"),
                     FRAME_LOG.replace("count = 952", "count = 9.5e2"), FRAME_LOG + "count = 952\n", ""):
            with self.subTest(text=text[:40]):
                with self.assertRaises(linearity.LinearityError):
                    linearity.read_frame(text)


def write_run(folder, name, log, post):
    run = Path(folder) / "spec" / "frames" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    (run / "post.log").write_text(post)
    return run


RUN_LOG = """Total analysis time (seconds) = 49.4815
count               =  5.000000e+00
count = 5.0000000000e+00
last = 2.5000000000e+01
count_valid = 1.0000000000e+00
overflow = 0.0000000000e+00
saturated = 0.0000000000e+00
"""
POST_LOG = "frame_clocks = 26\nrepeat_bracket_mv = 17.9536\ntau_us = 199.195\ncycle_clocks = 5\npredicted_count = 5\n"


class TransistorFrames(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_count_from_the_run_of_that_flux(self):
        write_run(self.folder, "tt_iflux_5e-11_mode_1.0", RUN_LOG, POST_LOG)
        write_run(self.folder, "tt_iflux_1e-11_mode_1.0", RUN_LOG.replace("5.0", "3.0").replace("2.5000000000e+01", "69"),
                  POST_LOG.replace("= 26", "= 70").replace("cycle_clocks = 5", "cycle_clocks = 23"))
        fifty = linearity.transistor_frame(self.folder, 5e-11)
        ten = linearity.transistor_frame(self.folder, 1e-11)
        self.assertEqual((fifty["count"], fifty["last"], fifty["cycle"], fifty["frame_clocks"]), (5, 25, 5, 26))
        self.assertEqual((ten["count"], ten["last"], ten["cycle"], ten["frame_clocks"]), (3, 69, 23, 70))
        self.assertAlmostEqual(fifty["tau_us"], 199.195)

    def test_missing_run_or_log_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.transistor_frame(self.folder, 5e-11)
        run = write_run(self.folder, "tt_iflux_5e-11_mode_1.0", RUN_LOG, POST_LOG)
        (run / "post.log").unlink()
        with self.assertRaises(linearity.LinearityError):
            linearity.transistor_frame(self.folder, 5e-11)

    def test_flux_must_match_exactly_once(self):
        write_run(self.folder, "tt_iflux_5e-11_mode_1.0", RUN_LOG, POST_LOG)
        with self.assertRaises(linearity.LinearityError):
            linearity.transistor_frame(self.folder, 5e-12)
        write_run(self.folder, "ff_hot_iflux_5e-11_mode_1.0", RUN_LOG, POST_LOG)
        with self.assertRaises(linearity.LinearityError):
            linearity.transistor_frame(self.folder, 5e-11)

    def test_bad_logs_fail(self):
        cases = {
            "no count": (RUN_LOG.replace("count = 5.0000000000e+00\n", "").replace("count               =  5.000000e+00\n", ""),
                         POST_LOG),
            "garbled count": (RUN_LOG.replace("count = 5.0000000000e+00", "count = five"), POST_LOG),
            "two counts": (RUN_LOG.replace("count = 5.0000000000e+00", "count = 6.0000000000e+00"), POST_LOG),
            "fractional count": (RUN_LOG.replace("5.0", "4.5"), POST_LOG),
            "not valid": (RUN_LOG.replace("count_valid = 1.0", "count_valid = 0.0"), POST_LOG),
            "overflow": (RUN_LOG.replace("overflow = 0.0", "overflow = 1.0"), POST_LOG),
            "no cycle": (RUN_LOG, POST_LOG.replace("cycle_clocks = 5\n", "")),
        }
        for name, (log, post) in cases.items():
            with self.subTest(name=name):
                folder = self.folder / name.replace(" ", "_")
                write_run(folder, "tt_iflux_5e-11_mode_1.0", log, post)
                with self.assertRaises(linearity.LinearityError):
                    linearity.transistor_frame(folder, 5e-11)


if __name__ == "__main__":
    unittest.main()
