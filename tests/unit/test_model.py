import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
os.chdir(ROOT)
import model  # noqa: E402
import measure  # noqa: E402

NOMINAL = {"C_NODE": 0.5e-12, "PULL": 0.0, "VOS_MID": 0.0, "LSB": 0.436e-3, "PEDESTAL": 0.0, "LEAK": 0.0}


class Decks(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_includes_inlined_and_cells_dropped(self):
        inner = self.folder / "inner.inc"
        inner.write_text('.include "spice/kokil_core.spice"\nrpull a 0 1k\n')
        outer = self.folder / "outer.sp"
        outer.write_text(f'title\n.param iflux = 10p\n.include "{inner}"\n.end\n')
        lines = model.expand(outer)
        self.assertEqual(lines, ["title", ".param iflux = 10p", "rpull a 0 1k", ".end"])

    def test_missing_include_fails(self):
        outer = self.folder / "outer.sp"
        outer.write_text(f'title\n.include "{self.folder / "absent.inc"}"\n')
        with self.assertRaises(model.ModelError):
            model.expand(outer)

    def test_parameter_set_once(self):
        lines = model.set_parameters(["* c", ".param iflux = 10p", ".param tpre = 100u"], {"iflux": "2e-12"})
        self.assertEqual(lines[1], ".param iflux = 2e-12")
        self.assertEqual(lines[2], ".param tpre = 100u")

    def test_parameter_absent_or_twice_fails(self):
        with self.assertRaises(model.ModelError):
            model.set_parameters([".param tpre = 100u"], {"iflux": "2e-12"})
        with self.assertRaises(model.ModelError):
            model.set_parameters([".param iflux = 1p", ".param iflux = 2p"], {"iflux": "2e-12"})

    def test_printed_figure(self):
        log = self.folder / "run.log"
        log.write_text("Total analysis time (seconds) = 3\npedestal_signed_mv = -2.300000e-02\n")
        self.assertAlmostEqual(model.printed(log, "pedestal_signed_mv"), -0.023)

    def test_printed_missing_or_garbled_fails(self):
        log = self.folder / "run.log"
        log.write_text("pedestal_mv = 2.3e-02\n")
        with self.assertRaises(model.ModelError):
            model.printed(log, "pedestal_signed_mv")
        log.write_text("pedestal_signed_mv = nan_x\n")
        with self.assertRaises(model.ModelError):
            model.printed(log, "pedestal_signed_mv")


class Parameters(unittest.TestCase):
    def table(self, slope, tail=0.0, end=1700e-6):
        """elec - eref from a release at 100 us: a slope, and a tail that settles with 150 us."""
        time = [index * 1e-6 for index in range(round(end / 1e-6))]
        reset = [1.8 if instant >= 100e-6 else 0.0 for instant in time]
        diff = [20e-3 + (slope * (instant - 100e-6) + tail * (1 - math.exp(-(instant - 100e-6) / 150e-6))
                         if instant >= 100e-6 else 0.0) for instant in time]
        clk = [1.8 if instant >= 25e-6 and (round(instant * 1e9) - 25000) % 50000 < 25000 else 0.0 for instant in time]
        return {"time": time, "v(rst_n)": reset, "v(diff)": diff, "v(clk)": clk}

    def test_leakage_sign_and_size(self):
        # elec - eref falling by 1 mV/ms on 0.5 pF is 0.5 pA out of elec
        self.assertAlmostEqual(model.leakage(self.table(-1.0), 1.8, 0.5e-12), 0.5e-12, delta=1e-15)
        self.assertAlmostEqual(model.leakage(self.table(2.0), 1.8, 0.5e-12), -1e-12, delta=1e-15)

    def test_settling_after_the_release_stays_out(self):
        # 16 uV settling with 150 us reads as about -15 fA from 10 us on; from 1 ms on it is gone
        early = model.leakage(self.table(0.0, tail=16e-6), 1.8, 0.5e-12, delay=10e-6)
        self.assertAlmostEqual(early, -15e-15, delta=1e-15)
        late = model.leakage(self.table(0.0, tail=16e-6), 1.8, 0.5e-12)
        self.assertAlmostEqual(late, 0.0, delta=0.1e-15)
        late = model.leakage(self.table(-0.1, tail=16e-6), 1.8, 0.5e-12)
        self.assertAlmostEqual(late, 50e-15, delta=0.1e-15)

    def test_window_opens_a_millisecond_after_the_release(self):
        self.assertGreaterEqual(model.LEAK_START, 1e-3)
        with self.assertRaises(measure.MeasureError):
            model.leakage(self.table(-1.0, end=1500e-6), 1.8, 0.5e-12)

    def test_leakage_short_window_fails(self):
        table = self.table(-1.0)
        cut = {name: values[:150] for name, values in table.items()}
        with self.assertRaises(measure.MeasureError):
            model.leakage(cut, 1.8, 0.5e-12)

    def test_leakage_without_a_release_fails(self):
        table = self.table(-1.0)
        table["v(rst_n)"] = [0.0] * len(table["time"])
        with self.assertRaises(measure.MeasureError):
            model.leakage(table, 1.8, 0.5e-12)

    def test_dac_step(self):
        # +0.08 mV at code 32 and -0.176 mV once the half step is on: 0.512 mV a code
        self.assertAlmostEqual(model.dac_step(0.08e-3, -0.176e-3, 32), 0.512e-3)
        # 3 mV at code 32 trimmed to +0.128 mV at code 38 with the half step: 6.5 codes
        self.assertAlmostEqual(model.dac_step(3e-3, 0.128e-3, 38), 0.44185e-3, delta=1e-8)
        self.assertAlmostEqual(model.dac_step(-3e-3, -0.1e-3, 25), 0.44615e-3, delta=1e-8)

    def test_dac_steering_the_wrong_way(self):
        # -2 mV at code 32 driven to -5 mV at code 28
        self.assertAlmostEqual(model.dac_step(-2e-3, -5e-3, 28), -0.857143e-3, delta=1e-8)


class Model(unittest.TestCase):
    """The model's hit falls on the first clock edge after elec - eref + offset goes negative.
    With 10 pA on 0.5 pF, 20 mV takes 1000 us, and edges fall 20 us after rst_n rises and every
    50 us after."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def hit(self, flux=10e-12, **changes):
        return model.run_model({**NOMINAL, **changes}, flux, self.folder)

    def test_nominal(self):
        result = self.hit()
        self.assertAlmostEqual(result["hit_us"], 1020.006, delta=0.01)
        self.assertEqual(result["trim"], 32)

    def test_capacitance_doubled(self):
        self.assertAlmostEqual(self.hit(C_NODE=1e-12)["hit_us"], 2020.006, delta=0.01)

    def test_pedestal_and_offset_raise_the_threshold(self):
        self.assertAlmostEqual(self.hit(PEDESTAL=1e-3)["hit_us"], 1070.006, delta=0.01)
        # -3 mV at code 32 trims to code 25, leaving +0.052 mV, and -0.166 mV with the half step
        result = self.hit(VOS_MID=-3e-3)
        self.assertEqual(result["trim"], 25)
        self.assertAlmostEqual(result["hit_us"], 1020.006, delta=0.01)
        # with 0.5 mV of pedestal the crossing moves to 1016.7 us, still before the edge at 1020 us
        self.assertAlmostEqual(self.hit(VOS_MID=-3e-3, PEDESTAL=0.5e-3)["hit_us"], 1020.006, delta=0.01)
        self.assertAlmostEqual(self.hit(VOS_MID=-3e-3, PEDESTAL=0.8e-3)["hit_us"], 1070.006, delta=0.01)

    def test_half_step_after_the_search(self):
        # 1 pA on 0.5 pF falls 0.1 mV a clock. The half step leaves -0.218 mV at code 32, so
        # 19.782 mV take 9891 us; without it the hit would come at 10020 us, and reversed at 10120.
        result = self.hit(flux=1e-12)
        self.assertEqual(result["trim"], 32)
        self.assertAlmostEqual(result["hit_us"], 9920.006, delta=0.01)

    def test_pull_and_leakage(self):
        # eref following 5% of the fall leaves 20 mV / 0.95 = 1052.6 us
        self.assertAlmostEqual(self.hit(PULL=0.05)["hit_us"], 1070.006, delta=0.01)
        self.assertAlmostEqual(self.hit(PULL=-0.05)["hit_us"], 970.006, delta=0.01)
        # 0.5 pA more out of elec: 952 us
        self.assertAlmostEqual(self.hit(LEAK=0.5e-12)["hit_us"], 970.006, delta=0.01)

    def test_offset_beyond_range_saturates(self):
        self.assertEqual(self.hit(VOS_MID=20e-3)["trim"], 63)
        self.assertEqual(self.hit(VOS_MID=-20e-3)["trim"], 0)

    def test_dac_steering_the_wrong_way_runs_to_an_end_code(self):
        self.assertEqual(self.hit(VOS_MID=0.1e-3, LSB=-0.436e-3)["trim"], 63)
        self.assertEqual(self.hit(VOS_MID=-0.1e-3, LSB=-0.436e-3)["trim"], 0)


if __name__ == "__main__":
    unittest.main()
