import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402

VDD = 1.8
CASES = Path(__file__).resolve().parents[1] / "cases"


def write_table(folder, name, columns):
    names = list(columns)
    rows = zip(*(columns[key] for key in names))
    text = " ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    path = Path(folder) / name
    path.write_text(text)
    return path


def clock(instant):
    """20 kHz, rising at 25 us and every 50 us after it, high for 25 us."""
    # whole picoseconds, so that sampled edges keep their place
    phase = (round(instant * 1e12) - 25_000_000) % 50_000_000
    return VDD if round(instant * 1e12) >= 25_000_000 and phase < 25_000_000 else 0.0


def channel_run(drop_rate=20.0, threshold=20e-3, start=210e-6, calibration_edge=True,
                pulse=None, end=3e-3, step=0.5e-6, capacitance=0.5e-12, pull=0.0, window_pull=0.0):
    """A channel as the benches see it: a falling electrode, a latch that flags at the clock edge.

    pulse = (first, last, charge) adds a trapezoidal charge step while the node floats before
    the integration, with rst_n high from 2 us before it until 150 us. eref follows the fall of
    elec by window_pull there, and by pull during the integration."""
    time, elec, eref, reset, clk, hit, flux, qtest = [], [], [], [], [], [], [], []
    decided, level, charge, previous = False, 0.0, 0.0, 0.0
    instant = 0.0
    while instant <= end + 1e-12:
        integrating = instant >= start
        current = 0.0
        if pulse and pulse[0] <= instant <= pulse[1]:
            flat = pulse[2] / (pulse[1] - pulse[0] - step)
            current = flat * min(1.0, (instant - pulse[0]) / step, (pulse[1] - instant) / step)
        charge += (current + previous) / 2 * step if time else 0.0
        previous = current
        window = bool(pulse) and pulse[0] - 2e-6 <= instant < 150e-6
        if integrating:
            node = 1.0 - drop_rate * (instant - start)
        elif window:
            node = 1.0 - charge / capacitance
        else:
            node = 1.0
        reference = 1.0 - 20e-3 - (pull * drop_rate * (instant - start) if integrating else 0.0)
        if window and not integrating:
            reference -= window_pull * charge / capacitance
        if clock(instant) > 0 and clock(instant - step) == 0:
            if calibration_edge and 50e-6 < instant < 130e-6:
                level = VDD - level
            elif integrating:
                decided = decided or (node - reference) < 20e-3 - threshold
                level = VDD if decided else 0.0
            else:
                level = 0.0
        time.append(instant)
        elec.append(node)
        eref.append(reference)
        reset.append(VDD if integrating or window else 0.0)
        clk.append(clock(instant))
        hit.append(level)
        flux.append(drop_rate * capacitance)
        qtest.append(current)
        instant += step
    return {"time": time, "v(elec)": elec, "v(eref)": eref, "v(rst_n)": reset, "v(clk)": clk,
            "v(hit)": hit, "i(viflux)": flux, "i(vqtest)": qtest}


class Reading(unittest.TestCase):
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                measure.read_table(Path(folder) / "func.dat")

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "func.dat"
            path.write_text("time v(hit)\n0 0\n1e-6 0.5\n2e-6 nonsense\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_table(path)

    def test_short_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "func.dat"
            path.write_text("time v(hit) v(clk)\n0 0 0\n1e-6 0.5\n2e-6 1 1\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_table(path)

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            table = channel_run(end=1e-3)
            del table["v(eref)"]
            write_table(folder, "func.dat", table)
            with self.assertRaises(measure.MeasureError):
                measure.figures("func", folder, VDD)

    def test_operating_point_line_is_not_a_search_step(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text("search                               -0.016384\n"
                            "search phase=trimmed vd=1e-3 hit=1\n")
            self.assertEqual(measure.read_search(path), [("trimmed", 1e-3, 1.0)])

    def test_garbled_search_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text("search phase=trimmed vd=1e-3 hit=1\nsearch phase=trimmed vd=oops hit=0\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_search(path)


class Edges(unittest.TestCase):
    def test_rising_and_falling_are_told_apart(self):
        time = [0, 1, 2, 3, 4]
        values = [0, 1, 0, 1, 0]
        self.assertEqual(measure.crossings(time, values, 0.5, True), [0.5, 2.5])
        self.assertEqual(measure.crossings(time, values, 0.5, False), [1.5, 3.5])

    def test_value_outside_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.value_at([0, 1], [0, 1], 2)


class Threshold(unittest.TestCase):
    def test_known_threshold(self):
        # 20 V/s from 210 us: the drop passes 20 mV at 1.21 ms, the next clock edge is 1.225 ms,
        # and the drop is read 1 us before it
        figures = measure.threshold(channel_run(), VDD)
        self.assertAlmostEqual(figures["threshold_mv"], 20.28, delta=0.005)
        self.assertAlmostEqual(figures["hit_us"], 1015, delta=1)

    def test_lower_threshold_is_seen(self):
        figures = measure.threshold(channel_run(threshold=10e-3), VDD)
        self.assertAlmostEqual(figures["threshold_mv"], 10.28, delta=0.01)

    def test_integration_opening_on_a_clock_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.threshold(channel_run(start=225e-6), VDD)

    def test_calibration_edges_before_reset_are_ignored(self):
        with_edges = measure.threshold(channel_run(calibration_edge=True), VDD)
        without = measure.threshold(channel_run(calibration_edge=False), VDD)
        self.assertEqual(with_edges, without)

    def test_recorded_case_with_calibration_edge(self):
        # rst_n crosses 0.9 V at 665.0 us and hit at 1875.0 us, read off the trace. The hit edge
        # at 25 us belongs to the calibration and must not count. The drop is read at 1874 us.
        table = measure.read_table(CASES / "hit_after_calibration.dat")
        figures = measure.threshold(table, 1.8)
        self.assertAlmostEqual(figures["hit_us"], 1210.0, delta=0.5)
        self.assertAlmostEqual(figures["threshold_mv"], 20.73, delta=0.05)

    def test_hit_high_at_reset_edge_fails(self):
        table = channel_run()
        table["v(hit)"] = [VDD] * len(table["time"])
        with self.assertRaises(measure.MeasureError):
            measure.threshold(table, VDD)

    def test_no_hit_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.threshold(channel_run(drop_rate=1.0, end=1e-3), VDD)


class HitTime(unittest.TestCase):
    def test_known_error(self):
        # a 50 fC step over 0.5 pF, then 10 pA (20 V/s): ideal 1000 us, flagged 1015 us after reset
        table = channel_run(pulse=(105e-6, 107e-6, 50e-15))
        figures = measure.hit_error(table, VDD)
        self.assertAlmostEqual(figures["c_node_pf"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures["c_diff_pf"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures["err_pct"], 1.5, delta=0.2)

    def test_capacitance_from_elec_alone(self):
        # eref follows 5% of the step: C from elec stays 0.5 pF, the charge over the change of
        # elec - eref reads 0.5 / 0.95 pF
        figures = measure.hit_error(channel_run(pulse=(105e-6, 107e-6, 50e-15), window_pull=0.05), VDD)
        self.assertAlmostEqual(figures["c_node_pf"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures["c_diff_pf"], 0.5263, delta=0.005)

    def test_charge_step_on_a_clock_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.hit_error(channel_run(pulse=(100e-6, 102e-6, 50e-15)), VDD)

    def test_known_pull_of_eref(self):
        table = channel_run(pulse=(105e-6, 107e-6, 50e-15), pull=0.04)
        self.assertAlmostEqual(measure.hit_error(table, VDD)["eref_pull_pct"], 4.0, delta=0.01)
        table = channel_run(pulse=(105e-6, 107e-6, 50e-15))
        self.assertAlmostEqual(measure.hit_error(table, VDD)["eref_pull_pct"], 0.0, delta=0.01)

    def test_no_charge_pulse_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.hit_error(channel_run(), VDD)


def dip_run(hit_dips, reset_dip=0.2, rising_dip=0.0, step=10e-9):
    """clk, hit and rst_n around the edges of a few periods. rst_n rises at 30 us and hit at the
    rising edge at 125 us. hit dips by hit_dips[k] at the k-th falling edge after that and by
    rising_dip at each later rising edge, and rst_n dips by reset_dip at every falling edge after
    30 us, each dip a triangle of 40 ns from the edge."""
    time, clk, hit, reset = [], [], [], []
    falling = [150e-6 + 50e-6 * k for k in range(len(hit_dips))]
    rising = [175e-6 + 50e-6 * k for k in range(len(hit_dips))]
    end = falling[-1] + 20e-6

    def triangle(instant, edges, depths):
        for edge, depth in zip(edges, depths):
            if edge <= instant <= edge + 40e-9:
                return depth * (1 - abs(instant - edge - 20e-9) / 20e-9)
        return 0.0

    instant = 0.0
    while instant <= end:
        time.append(instant)
        clk.append(clock(instant))
        high = VDD if instant >= 125e-6 else 0.0
        hit.append(high - triangle(instant, falling, hit_dips) - triangle(instant, rising, [rising_dip] * len(rising)))
        all_falling = [50e-6 * k for k in range(1, int(end / 50e-6) + 1)]
        reset.append((VDD if instant >= 30e-6 else 0.0) - triangle(instant, all_falling, [reset_dip] * len(all_falling)))
        # fine steps near the edges only
        instant += step if (instant % 25e-6) < 0.3e-6 or (instant % 25e-6) > 24.7e-6 else 0.1e-6
    return {"time": time, "v(clk)": clk, "v(hit)": hit, "v(rst_n)": reset}


class EdgeCoupling(unittest.TestCase):
    def test_known_dips(self):
        figures = measure.edge_coupling(dip_run([0.2, 0.4, 0.3], reset_dip=0.2), VDD)
        self.assertAlmostEqual(figures["hit_dip_mv"], 400, delta=5)
        self.assertAlmostEqual(figures["hit_margin_v"], VDD - 0.4 - 0.7 * VDD, delta=0.005)
        self.assertAlmostEqual(figures["rst_dip_mv"], 200, delta=5)
        self.assertAlmostEqual(figures["rst_lowest_v"], VDD - 0.2, delta=0.005)

    def test_largest_dip_in_both_orders(self):
        for dips in ([0.1, 0.35], [0.35, 0.1]):
            self.assertAlmostEqual(measure.edge_coupling(dip_run(dips), VDD)["hit_dip_mv"], 350, delta=5)

    def test_lowest_level_taken_apart_from_the_largest_dip(self):
        # the second high level sits 0.3 V lower, so its smaller dip reaches the lowest level
        table = dip_run([0.4, 0.2])
        table["v(hit)"] = [value - 0.3 if instant > 190e-6 and value > 0.9 else value
                           for instant, value in zip(table["time"], table["v(hit)"])]
        figures = measure.edge_coupling(table, VDD)
        self.assertAlmostEqual(figures["hit_dip_mv"], 400, delta=5)
        self.assertAlmostEqual(figures["hit_margin_v"], VDD - 0.5 - 0.7 * VDD, delta=0.005)

    def test_dip_at_rising_edge_is_not_counted(self):
        figures = measure.edge_coupling(dip_run([0.1, 0.1], rising_dip=0.8), VDD)
        self.assertAlmostEqual(figures["hit_dip_mv"], 100, delta=5)

    def test_hit_never_high_fails(self):
        table = dip_run([0.1, 0.1])
        table["v(hit)"] = [0.0] * len(table["time"])
        with self.assertRaises(measure.MeasureError):
            measure.edge_coupling(table, VDD)

    def test_missing_clock_fails(self):
        table = dip_run([0.1, 0.1])
        del table["v(clk)"]
        with self.assertRaises(measure.MeasureError):
            measure.edge_coupling(table, VDD)


class Quiet(unittest.TestCase):
    def test_counts_hits_in_the_frame_only(self):
        figures = measure.quiet(frame_table(window=False, drop_rate=2.0, clocks=100), VDD)
        self.assertEqual(figures["hits"], 0)
        self.assertAlmostEqual(figures["quiet_ms"], 4.998, places=3)
        self.assertAlmostEqual(figures["diff_drift_mv"], -9.996, delta=0.01)
        figures = measure.quiet(frame_table(window=False, drop_rate=20.0, clocks=100), VDD)
        self.assertEqual(figures["hits"], 4)

    def test_time_to_threshold_frame_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.quiet(frame_table(window=False, counting=False, clocks=100), VDD)


class TripPoint(unittest.TestCase):
    def bisect(self, trip, order=1):
        steps, low, high = [], -16e-3, 16e-3
        for _ in range(11):
            level = (low + high) / 2
            hit = 1.0 if level < trip else 0.0
            steps.append(("trimmed", level, hit))
            if hit:
                low = level
            else:
                high = level
        return steps[::order]

    def test_known_trip_in_both_orders(self):
        for order in (1, -1):
            self.assertAlmostEqual(measure.trip_point(self.bisect(0.6e-3, order), "trimmed"), 0.6e-3, delta=20e-6)
            self.assertAlmostEqual(measure.trip_point(self.bisect(-3.1e-3, order), "trimmed"), -3.1e-3, delta=20e-6)

    def test_trip_outside_range_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.trip_point(self.bisect(20e-3), "trimmed")

    def test_levels_read_both_ways_near_the_trip(self):
        # -128 uV read as a hit and later as none, -192 uV as none: the trip is the middle of
        # the levels read both ways, -160 uV
        steps = [("trimmed", level, hit) for level, hit in
                 [(0.0, 0), (-8.192e-3, 1), (-4.096e-3, 1), (-128e-6, 1), (-192e-6, 0), (-128e-6, 0)]]
        self.assertAlmostEqual(measure.trip_point(steps, "trimmed"), -160e-6, delta=1e-9)
        self.assertAlmostEqual(measure.trip_point(steps[::-1], "trimmed"), -160e-6, delta=1e-9)

    def test_non_monotonic_decisions_fail(self):
        steps = self.bisect(0.6e-3) + [("trimmed", 5e-3, 1.0)]
        with self.assertRaises(measure.MeasureError):
            measure.trip_point(steps, "trimmed")

    def test_calibration_clocks(self):
        time = [index * 1e-6 for index in range(800)]
        por = [VDD if instant >= 100e-6 else 0.0 for instant in time]
        done = [VDD if instant >= 525e-6 else 0.0 for instant in time]
        table = {"time": time, "v(por_n)": por, "v(cal_done)": done}
        self.assertAlmostEqual(measure.calibration_clocks(table, VDD), 8.5, delta=0.05)

    def trim_table(self, code, done=VDD, level=VDD):
        table = {"time": [0.0, 1e-3], "v(cal_done)": [0.0, done]}
        for bit in range(6):
            table[f"v(t{bit})"] = [0.0, level if code >> bit & 1 else 0.0]
        return table

    def test_final_trim(self):
        self.assertEqual(measure.final_trim(self.trim_table(37), VDD), 37)
        self.assertEqual(measure.final_trim(self.trim_table(26), VDD), 26)

    def test_final_trim_before_cal_done_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.final_trim(self.trim_table(37, done=0.0), VDD)

    def test_final_trim_between_levels_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.final_trim(self.trim_table(37, level=0.9), VDD)

    def test_final_trim_missing_bit_fails(self):
        table = self.trim_table(37)
        del table["v(t3)"]
        with self.assertRaises(measure.MeasureError):
            measure.final_trim(table, VDD)


class Command(unittest.TestCase):
    def test_unset_supply_fails(self):
        saved = os.environ.pop("SIGNOFF_VDD", None)
        try:
            with self.assertRaises(measure.MeasureError):
                measure.supply()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_VDD"] = saved


if __name__ == "__main__":
    unittest.main()


def frame_table(counting=True, drop_rate=100.0, threshold=20e-3, clocks=26, capacitance=0.5e-12,
                recovery=0.0, first_recovery=None, count_slip=0, glitch=None, window=True, masked=True,
                dips=(), step=0.5e-6):
    """Two frames as the frames deck drives them: a C window in time to threshold at zero flux,
    then the measured frame, or the measured frame alone without window. The logic is modelled
    after kokil_pixel_logic, and recovery is added to elec - eref at each release after a self-reset
    (first_recovery at the first one, when given). masked=False leaves armed high, as a logic
    without the mask would. glitch = instant of a 1 us rst_n pulse. dips[k] is taken off hit at the
    sample after the k-th falling edge at which hit is high."""
    charge, pulse = 10e-15, (255e-6, 265e-6) if window else (0.0, 0.0)
    frames = ((160e-6, 260e-6), (310e-6, 400e-6 + (clocks - 1) * 50e-6 + 10e-6))[0 if window else 1:]
    columns = {name: [] for name in ("time", "v(elec)", "v(eref)", "v(rst_n)", "v(clk)", "v(hit)", "v(frame)",
                                     "v(mode)", "v(show_last)", "i(viflux)", "i(vqtest)", "v(result_level)",
                                     "v(count_valid)")}
    state, node, hit, armed, count, last, edges, valid, moved = "idle", 20e-3, 0.0, True, 0, 0, 0, 0.0, 0.0
    frame_index, mode_taken, result, resets, dipped = -1, False, (0, 0), 0, 0
    index, instant, previous = 0, 0.0, 0.0
    while instant <= frames[-1][1] + 80e-6:
        level = clock(instant)
        rising, falling, previous = level > previous, level < previous, level
        frame = any(rise <= instant < fall for rise, fall in frames)
        mode = counting and instant >= 305e-6
        flux = drop_rate * capacitance if instant >= 305e-6 else 0.0
        if rising and state == "run":
            hit = VDD if node < 20e-3 - threshold else 0.0
        if falling:
            if state == "idle" and frame:
                state, mode_taken, count, last, valid = "precharge", mode, 0, 0, 0.0
            elif state in ("precharge", "run", "held"):
                if state == "precharge":
                    edges, armed = 0, True
                    next_state = "run"
                else:
                    next_state = state
                if state == "run":
                    edges += 1
                    counts = hit > 0 and (armed or not mode_taken)
                    if counts:
                        count = count + 1 if mode_taken else edges
                        last = edges
                        next_state = "run" if mode_taken else "held"
                        if mode_taken:
                            moved = first_recovery if resets == 0 and first_recovery is not None else recovery
                            resets += 1
                    armed = not (mode_taken and counts and masked)
                if not frame:
                    result, valid, next_state = (count + count_slip, last), 1.0, "idle"
                state = next_state
        gated = mode_taken and hit > 0 and level > 0 and armed
        released = state == "run" and not gated
        if glitch is not None and glitch <= instant < glitch + 1e-6:
            released = False
        if not released:
            node, hit = 20e-3 + (moved if state == "run" else 0.0), hit if state == "run" else 0.0
        else:
            node -= drop_rate * step * (flux > 0)
        current = charge / (pulse[1] - pulse[0]) if pulse[0] <= instant < pulse[1] else 0.0
        if current and released:
            node -= current * step / capacitance
        columns["time"].append(instant)
        columns["v(elec)"].append(1.0 - 20e-3 + node)
        columns["v(eref)"].append(1.0 - 20e-3)
        columns["v(rst_n)"].append(VDD if released else 0.0)
        columns["v(clk)"].append(level)
        dip = 0.0
        if falling and hit > 0 and dipped < len(dips):
            dip, dipped = dips[dipped], dipped + 1
        columns["v(hit)"].append(hit - dip)
        columns["v(frame)"].append(VDD if frame else 0.0)
        columns["v(mode)"].append(VDD if mode else 0.0)
        columns["i(viflux)"].append(flux)
        columns["i(vqtest)"].append(current)
        shown = instant >= frames[-1][1] + 60e-6
        columns["v(show_last)"].append(VDD if shown else 0.0)
        columns["v(result_level)"].append(float(result[1] if shown else result[0]))
        columns["v(count_valid)"].append(valid)
        index += 1
        instant = index * step
    return columns


class Frames(unittest.TestCase):
    def test_count_of_known_cycle(self):
        # tau = 0.5 pF * 20 mV / 50 pA = 200 us, so N = ceil(4 + 1/2) = 5 and 26 clocks hold 5
        figures = measure.frames(frame_table(), VDD, 20e-3)
        self.assertAlmostEqual(figures["tau_us"], 200.0, delta=1.0)
        self.assertEqual(figures["cycle_clocks"], 5)
        self.assertAlmostEqual(figures["cycle_fraction"], 0.5, delta=0.01)
        self.assertEqual(figures["frame_clocks"], 26)
        self.assertEqual(figures["predicted_count"], 5)
        self.assertEqual(figures["count_error"], 0)
        self.assertEqual(figures["predicted_last"], 25)
        self.assertAlmostEqual(figures["c_node_pf"], 0.5, places=2)
        self.assertEqual(figures["uncounted_resets"], 0)
        self.assertAlmostEqual(figures["reset_min_us"], 25.0, delta=0.1)
        self.assertNotIn("threshold_mv", figures)

    def test_longer_cycle_at_lower_flux(self):
        # 10 pA: tau = 1 ms, N = 21, and 70 clocks hold 3
        figures = measure.frames(frame_table(drop_rate=20.0, clocks=70), VDD, 20e-3)
        self.assertEqual(figures["cycle_clocks"], 21)
        self.assertEqual(figures["first_count_clock"], 21)
        self.assertEqual(figures["cycle_error"], 0)
        self.assertEqual(figures["predicted_count"], 3)
        self.assertEqual(figures["predicted_last"], 63)
        self.assertEqual(figures["count_error"], 0)

    def test_cycle_follows_the_driven_step(self):
        # the same run against a 10 mV step: tau = 100 us, N = 3, 26 clocks hold 8
        figures = measure.frames(frame_table(), VDD, 10e-3)
        self.assertEqual(figures["cycle_clocks"], 3)
        self.assertEqual(figures["predicted_count"], 8)

    def test_late_threshold_leaves_the_window(self):
        # a channel like tt at 50 pA: C = 0.552 pF, tau = 220.8 us, N = 5 and 5 counts. Tripping
        # at 21 mV it counts every 6 clocks (4 counts), at 25 mV every 7 (3 counts).
        rate = 50e-12 / 0.552e-12
        cases = ((20e-3, 0, 0), (21e-3, -1, 1), (25e-3, -2, 2))
        for threshold, error, late in cases:
            figures = measure.frames(frame_table(drop_rate=rate, capacitance=0.552e-12, threshold=threshold),
                                     VDD, 20e-3)
            self.assertEqual(figures["cycle_clocks"], 5)
            self.assertAlmostEqual(figures["cycle_fraction"], 0.916, delta=0.01)
            self.assertEqual(figures["count_error"], error, f"threshold {threshold * 1e3:g} mV")
            self.assertEqual(figures["cycle_error"], late, f"threshold {threshold * 1e3:g} mV")
        self.assertGreater(abs(error), 1)

    def test_late_threshold_at_low_flux_shows_in_the_cycle(self):
        # 10 pA on 0.5 pF: N = 21. Tripping at 25 mV the cycle is 26 clocks, and 70 clocks still
        # hold two counts against three, within one, while the first count comes 5 clocks late.
        figures = measure.frames(frame_table(drop_rate=20.0, clocks=70, threshold=25e-3), VDD, 20e-3)
        self.assertEqual(figures["count_error"], -1)
        self.assertEqual(figures["first_count_clock"], 26)
        self.assertEqual(figures["cycle_error"], 5)
        early = measure.frames(frame_table(drop_rate=20.0, clocks=70, threshold=15e-3), VDD, 20e-3)
        self.assertEqual(early["first_count_clock"], 16)
        self.assertEqual(early["cycle_error"], -5)

    def test_bracket_is_kept_apart_from_the_threshold(self):
        # 100 V/s from the release at 400 us: the hit is flagged at 625 us, and the readings at
        # 574 and 624 us lie 17.3 and 22.3 mV below the one at 401 us
        figures = measure.frames(frame_table(), VDD, 20e-3)
        self.assertAlmostEqual(figures["repeat_bracket_mv"], 19.8, delta=0.1)

    def test_lost_and_extra_counts_have_their_sign(self):
        self.assertEqual(measure.frames(frame_table(count_slip=-1), VDD, 20e-3)["count_error"], -1)
        self.assertEqual(measure.frames(frame_table(count_slip=1), VDD, 20e-3)["count_error"], 1)
        self.assertEqual(measure.frames(frame_table(count_slip=-2), VDD, 20e-3)["count_error"], -2)

    def test_reset_recovery_in_both_signs(self):
        # the release reads a quarter of a sample early, 0.025 mV at this flux
        self.assertAlmostEqual(measure.frames(frame_table(), VDD, 20e-3)["recovery_mv"], 0.0, delta=0.03)
        high = measure.frames(frame_table(recovery=0.3e-3), VDD, 20e-3)
        self.assertAlmostEqual(high["recovery_signed_mv"], 0.3, delta=0.03)
        low = measure.frames(frame_table(recovery=-0.7e-3), VDD, 20e-3)
        self.assertAlmostEqual(low["recovery_signed_mv"], -0.7, delta=0.03)
        self.assertAlmostEqual(low["recovery_mv"], 0.7, delta=0.03)

    def test_every_self_reset_is_checked(self):
        # counts at clocks 5, 10, 15, 20 and 25, each followed by a release and a decision
        self.assertEqual(measure.frames(frame_table(), VDD, 20e-3)["self_resets"], 5)
        for first, later in ((0.7e-3, 0.1e-3), (0.1e-3, 0.7e-3)):
            figures = measure.frames(frame_table(first_recovery=first, recovery=later), VDD, 20e-3)
            self.assertAlmostEqual(figures["recovery_mv"], 0.7, delta=0.03)

    def test_error_on_the_first_reset_alone_is_seen(self):
        figures = measure.frames(frame_table(first_recovery=0.7e-3), VDD, 20e-3)
        self.assertAlmostEqual(figures["recovery_signed_mv"], 0.7, delta=0.03)

    def test_short_reset_pulse_is_found(self):
        figures = measure.frames(frame_table(glitch=520.2e-6), VDD, 20e-3)
        self.assertEqual(figures["uncounted_resets"], 1)
        self.assertLess(figures["reset_min_us"], 1.5)

    def test_time_to_threshold_against_hit_time(self):
        # the hit decided 200 us after the release comes at the rising edge at 225 us, clock 5
        figures = measure.frames(frame_table(counting=False, clocks=10), VDD, 20e-3)
        self.assertAlmostEqual(figures["hit_clocks"], 4.5, delta=0.02)
        self.assertAlmostEqual(figures["ttt_error_clocks"], 0.5, delta=0.02)

    def test_saturated_frame_counts_every_second_period(self):
        # 1 nA: tau = 10 us, so the first decision flags the hit and armed masks every second one;
        # 26 clocks hold counts at 1, 3, ..., 25
        figures = measure.frames(frame_table(drop_rate=2000.0), VDD, 20e-3)
        self.assertEqual(figures["cycle_clocks"], 1)
        self.assertEqual(figures["cycle_error"], 0)
        self.assertEqual(figures["predicted_count"], 13)
        self.assertEqual(figures["predicted_last"], 25)
        self.assertEqual(figures["count_error"], 0)
        self.assertEqual(figures["uncounted_resets"], 0)
        self.assertNotIn("repeat_bracket_mv", figures)

    def test_saturated_frame_without_the_mask_fails(self):
        figures = measure.frames(frame_table(drop_rate=2000.0, masked=False), VDD, 20e-3)
        self.assertEqual(figures["count_error"], 13)

    def test_lowest_hit_at_a_counting_edge(self):
        # a dip of 0.3 V on the sample after the edge reads 0.27 V at 0.2 us, 0.9 of the sample
        # step, so the margin is 1.8 - 0.27 - 1.26 V. The level before it is read 0.2 us before
        # the edge, already 0.03 V down, so the dip itself reads 0.24 V.
        for dips in ((0.1, 0.3), (0.3, 0.1)):
            figures = measure.frames(frame_table(dips=dips), VDD, 20e-3)
            self.assertAlmostEqual(figures["hit_margin_v"], 0.27, delta=0.005)
            self.assertAlmostEqual(figures["hit_dip_mv"], 240, delta=5)
        self.assertAlmostEqual(measure.frames(frame_table(), VDD, 20e-3)["hit_margin_v"], 0.54, delta=0.005)

    def test_masked_count(self):
        self.assertEqual(measure.masked_count(26, 5), (5, 25))
        self.assertEqual(measure.masked_count(70, 21), (3, 63))
        self.assertEqual(measure.masked_count(26, 1), (13, 25))
        self.assertEqual(measure.masked_count(26, 2), (13, 26))
        self.assertEqual(measure.masked_count(25, 1), (13, 25))
        self.assertEqual(measure.masked_count(4, 5), (0, 0))

    def test_count_cycle_without_flux_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.count_cycle(0.5e-12, 0.0, 20e-3)
        with self.assertRaises(measure.MeasureError):
            measure.count_cycle(0.5e-12, 50e-12, -20e-3)

    def test_missing_frame_fails(self):
        table = frame_table()
        table["v(frame)"] = [0.0] * len(table["time"])
        with self.assertRaises(measure.MeasureError):
            measure.frames(table, VDD, 20e-3)

    def test_count_not_valid_fails(self):
        table = frame_table()
        table["v(count_valid)"] = [0.0] * len(table["time"])
        with self.assertRaises(measure.MeasureError):
            measure.frames(table, VDD, 20e-3)

    def test_frame_without_a_count_fails(self):
        # N = 21 in a frame of 20 clocks
        with self.assertRaises(measure.MeasureError):
            measure.frames(frame_table(drop_rate=20.0, clocks=20), VDD, 20e-3)

    def test_missing_vector_fails(self):
        table = frame_table()
        del table["v(show_last)"]
        with self.assertRaises(measure.MeasureError):
            measure.frames(table, VDD, 20e-3)


class DeckParameter(unittest.TestCase):
    def deck(self, folder, text):
        path = Path(folder) / "run.sp"
        path.write_text(text)
        return path

    def test_last_definition_is_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.deck(folder, "title\n.param varm = 20m\n.param tvarm = 5\n.param mode=1 varm=0.025\n")
            self.assertAlmostEqual(measure.deck_parameter(path, "varm"), 0.025)
            path = self.deck(folder, "title\n.param varm=0.025\n.PARAM varm = 20mV\n")
            self.assertAlmostEqual(measure.deck_parameter(path, "varm"), 0.02)

    def test_scale_suffixes(self):
        for text, value in (("20m", 20e-3), ("10p", 10e-12), ("1.5u", 1.5e-6), ("2meg", 2e6), ("-3e-2", -0.03)):
            self.assertAlmostEqual(measure.spice_number(text), value, delta=abs(value) * 1e-9)

    def test_missing_or_garbled_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("title\n.param tvarm = 20m\n", "title\n.param varm = {vdd / 90}\n",
                         "title\n.param varm = m20\n"):
                with self.assertRaises(measure.MeasureError):
                    measure.deck_parameter(self.deck(folder, text), "varm")
            with self.assertRaises(measure.MeasureError):
                measure.deck_parameter(Path(folder) / "none.sp", "varm")

    def test_frames_bench_reads_the_step_from_its_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "frames.dat", frame_table())
            with self.assertRaises(measure.MeasureError):
                measure.figures("frames", folder, VDD)
            self.deck(folder, "title\n.param varm = 20m\n.param varm=10m\n")
            self.assertEqual(measure.figures("frames", folder, VDD)["cycle_clocks"], 3)
