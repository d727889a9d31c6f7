import json
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import run_flow  # noqa: E402

DESIGN = run_flow.BLOCKS["pixel"]
TAIL = os.path.join(run_flow.PLATFORM, DESIGN, "base")

ROUTE_METRICS = {
    "detailedroute__route__drc_errors__iter:0": 9,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 2,
    "detailedroute__antenna__violating__pins": 5,
}
FINISH_METRICS = {
    "finish__design__instance__count": 113,
    "finish__design__instance__area": 854.57,
    "finish__design__die__area": 3180,
    "finish__design__instance__utilization": 0.6125,
    "finish__timing__setup__ws": 7.0,
    "finish__timing__drv__max_slew": 1,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout": 4,
    "finish__timing__drv__setup_violation_count": 0,
    "finish__timing__drv__hold_violation_count": 6,
}
DRC_ITEM = """  <item>
   <tags/>
   <category>'m1.2'</category>
   <cell>kokil_pixel_logic</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (1,2;3,2)/(1,2.1;3,2.1)</value>
   </values>
  </item>
"""
SDC = """create_clock -name clk -period 50000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""
CORNERS = {
    "slow": {"setup_slack_ns": 999.5, "hold_slack_ns": 0.85, "power_uw": 0.507},
    "fast": {"setup_slack_ns": 999.7, "hold_slack_ns": 0.26, "power_uw": 0.024},
    "typical": {"setup_slack_ns": 5.0, "hold_slack_ns": 0.01, "power_uw": 0.061},
}


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def corner_text(figures):
    return "".join(f"{name} = {value!r}\n" for name, value in figures.items())


def make_tree(work, corners=CORNERS, route=ROUTE_METRICS, finish=FINISH_METRICS, markers=2, sdc=SDC):
    logs = os.path.join(work, "logs", TAIL)
    reports = os.path.join(work, "reports", TAIL)
    results = os.path.join(work, "results", TAIL)
    write(os.path.join(logs, "5_2_route.json"), json.dumps(route))
    write(os.path.join(logs, "6_report.json"), json.dumps(finish))
    write(os.path.join(reports, "6_drc.lyrdb"), '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
          " <cells>\n </cells>\n <items>\n" + DRC_ITEM * markers + " </items>\n</report-database>\n")
    write(os.path.join(results, "6_final.sdc"), sdc)
    for name, figures in corners.items():
        write(os.path.join(reports, f"corner_{name}.rpt"), corner_text(figures))
    return reports


class KnownAnswer(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def test_figures(self):
        make_tree(self.work)
        figures = run_flow.figures(self.work, DESIGN)
        self.assertEqual(figures["setup_slack_ns"], 999.5)
        self.assertEqual(figures["hold_slack_ns"], 0.26)
        # route 3 + antenna nets 2 + slew 1 + fanout 4 + hold 6 + KLayout 2
        self.assertEqual(figures["violations"], 18)
        self.assertEqual(figures["cells"], 113)
        self.assertAlmostEqual(figures["area_um2"], 854.57)
        self.assertAlmostEqual(figures["die_um2"], 3180)
        self.assertAlmostEqual(figures["utilization"], 0.6125)
        self.assertAlmostEqual(figures["power_typical_uw"], 0.061)
        self.assertAlmostEqual(figures["power_slow_uw"], 0.507)

    def test_typical_not_judged(self):
        make_tree(self.work)
        figures = run_flow.figures(self.work, DESIGN)
        self.assertGreater(figures["setup_slack_ns"], CORNERS["typical"]["setup_slack_ns"])

    def test_clean_run(self):
        clean_route = dict(ROUTE_METRICS, **{key: 0 for key in run_flow.ROUTE_COUNTS})
        clean_finish = dict(FINISH_METRICS, **{key: 0 for key in run_flow.FINISH_COUNTS})
        make_tree(self.work, route=clean_route, finish=clean_finish, markers=0)
        self.assertEqual(run_flow.figures(self.work, DESIGN)["violations"], 0)


class WorstCorner(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def worst(self, slow, fast):
        corners = dict(CORNERS)
        corners["slow"] = dict(CORNERS["slow"], setup_slack_ns=slow[0], hold_slack_ns=slow[1])
        corners["fast"] = dict(CORNERS["fast"], setup_slack_ns=fast[0], hold_slack_ns=fast[1])
        make_tree(self.work, corners=corners)
        figures = run_flow.figures(self.work, DESIGN)
        return figures["setup_slack_ns"], figures["hold_slack_ns"]

    def test_slow_worse(self):
        self.assertEqual(self.worst((1.5, -0.2), (3.0, 0.4)), (1.5, -0.2))

    def test_fast_worse(self):
        self.assertEqual(self.worst((3.0, 0.4), (1.5, -0.2)), (1.5, -0.2))

    def test_split(self):
        self.assertEqual(self.worst((-2.0, 0.4), (3.0, -0.1)), (-2.0, -0.1))
        self.assertEqual(self.worst((3.0, -0.1), (-2.0, 0.4)), (-2.0, -0.1))


class WorstBlock(unittest.TestCase):

    PIXEL = {"setup_slack_ns": 16.9, "hold_slack_ns": 0.25, "violations": 0, "cells": 232}
    COLUMN = {"setup_slack_ns": 4.2, "hold_slack_ns": 0.31, "violations": 3, "cells": 150}

    def test_each_block_named(self):
        figures = run_flow.combined({"pixel": self.PIXEL, "column": self.COLUMN})
        self.assertEqual(figures["pixel_cells"], 232)
        self.assertEqual(figures["column_cells"], 150)
        self.assertEqual(figures["pixel_setup_slack_ns"], 16.9)
        self.assertEqual(figures["column_hold_slack_ns"], 0.31)

    def test_worst_in_either_block(self):
        for order in (("pixel", "column"), ("column", "pixel")):
            with self.subTest(order=order):
                blocks = {name: {"pixel": self.PIXEL, "column": self.COLUMN}[name] for name in order}
                figures = run_flow.combined(blocks)
                self.assertEqual(figures["setup_slack_ns"], 4.2)    # column's
                self.assertEqual(figures["hold_slack_ns"], 0.25)    # pixel's
                self.assertEqual(figures["violations"], 3)

    def test_swapped_blocks(self):
        figures = run_flow.combined({"pixel": self.COLUMN, "column": self.PIXEL})
        self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (4.2, 0.25))

    def test_negative_slack_wins(self):
        pixel = dict(self.PIXEL, setup_slack_ns=-0.5, hold_slack_ns=2.0)
        column = dict(self.COLUMN, setup_slack_ns=3.0, hold_slack_ns=-0.02)
        for blocks in ({"pixel": pixel, "column": column}, {"column": column, "pixel": pixel}):
            figures = run_flow.combined(blocks)
            self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (-0.5, -0.02))

    def test_violations_of_both_add(self):
        figures = run_flow.combined({"pixel": dict(self.PIXEL, violations=2), "column": self.COLUMN})
        self.assertEqual(figures["violations"], 5)

    def test_no_block(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.combined({})


class BadInput(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def assertFails(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.figures(self.work, DESIGN)

    def test_empty_folder(self):
        self.assertFails()

    def test_missing_corner(self):
        reports = make_tree(self.work)
        os.remove(os.path.join(reports, "corner_fast.rpt"))
        self.assertFails()

    def test_missing_corner_figure(self):
        corners = dict(CORNERS, slow={"setup_slack_ns": 999.5, "power_uw": 0.5})
        make_tree(self.work, corners=corners)
        self.assertFails()

    def test_garbled_corner(self):
        reports = make_tree(self.work)
        write(os.path.join(reports, "corner_slow.rpt"), "setup_slack_ns = 9.9.9\nhold_slack_ns = 0.8\npower_uw = 0.5\n")
        self.assertFails()

    def test_stray_line(self):
        reports = make_tree(self.work)
        write(os.path.join(reports, "corner_slow.rpt"), corner_text(CORNERS["slow"]) + "Error: STA-0001\n")
        self.assertFails()

    def test_untimed(self):
        corners = dict(CORNERS, fast=dict(CORNERS["fast"], hold_slack_ns=1e30))
        make_tree(self.work, corners=corners)
        self.assertFails()

    def test_missing_metric(self):
        for key in run_flow.ROUTE_COUNTS:
            with self.subTest(key=key):
                route = {name: value for name, value in ROUTE_METRICS.items() if name != key}
                make_tree(self.work, route=route)
                self.assertFails()
        for key in run_flow.FINISH_COUNTS:
            with self.subTest(key=key):
                finish = {name: value for name, value in FINISH_METRICS.items() if name != key}
                make_tree(self.work, finish=finish)
                self.assertFails()

    def test_missing_size(self):
        for key in ("finish__design__die__area", "finish__design__instance__utilization"):
            with self.subTest(key=key):
                finish = {name: value for name, value in FINISH_METRICS.items() if name != key}
                make_tree(self.work, finish=finish)
                self.assertFails()

    def test_garbled_metric(self):
        for value in ("0", None, -1, 2.5, float("nan"), True):
            with self.subTest(value=value):
                make_tree(self.work, route=dict(ROUTE_METRICS, detailedroute__route__drc_errors=value))
                self.assertFails()

    def test_metrics_not_json(self):
        make_tree(self.work)
        write(os.path.join(self.work, "logs", TAIL, "6_report.json"), '{"finish__design__instance__count": 11')
        self.assertFails()

    def test_drc_report_garbled(self):
        reports = make_tree(self.work)
        write(os.path.join(reports, "6_drc.lyrdb"), "<report-database><items><item></items>")
        self.assertFails()

    def test_drc_report_without_items(self):
        reports = make_tree(self.work)
        write(os.path.join(reports, "6_drc.lyrdb"), "<report-database><cells/></report-database>")
        self.assertFails()

    def test_drc_report_missing(self):
        reports = make_tree(self.work)
        os.remove(os.path.join(reports, "6_drc.lyrdb"))
        self.assertFails()

    def test_no_derate(self):
        make_tree(self.work, sdc=SDC.replace("set_timing_derate -late 1.0500\n", ""))
        self.assertFails()

    def test_garbled_derate(self):
        make_tree(self.work, sdc=SDC.replace("-late 1.0500", "-late 1.05.00"))
        self.assertFails()

    def test_small_derate(self):
        make_tree(self.work, sdc=SDC.replace("-early 0.9500", "-early 0.9800"))
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
