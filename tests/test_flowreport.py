# ==============================================================================
# test_flowreport.py    Tests of the flow's figure reading
# ==============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra.flowreport import (FlowReportError, antenna_violations, cell_count, clock_period,
                              corner_timing, derate_pct, design_area, route_violations,
                              section, sections)

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

class CornerTiming(unittest.TestCase):

    def test_known_slacks(self):
        timing = corner_timing(read("timing_slow.rpt"))
        self.assertEqual(timing["corner"], "slow")
        self.assertAlmostEqual(timing["setup"], -0.412, places=6)
        self.assertAlmostEqual(timing["hold"], 0.263, places=6)

    def test_worse_path_first(self):
        timing = corner_timing(read("timing_worse_first.rpt"))
        self.assertAlmostEqual(timing["setup"], 1.205, places=6)
        self.assertAlmostEqual(timing["hold"], 0.087, places=6)

    def test_worse_path_last(self):
        timing = corner_timing(read("timing_worse_last.rpt"))
        self.assertAlmostEqual(timing["setup"], 1.205, places=6)
        self.assertAlmostEqual(timing["hold"], 0.087, places=6)

    def test_missing_hold(self):
        with self.assertRaisesRegex(FlowReportError, "hold"):
            corner_timing(read("timing_no_hold.rpt"))

    def test_garbled_slack(self):
        with self.assertRaisesRegex(FlowReportError, "unreadable"):
            corner_timing(read("timing_garbled.rpt"))

    def test_session_cut_short(self):
        with self.assertRaisesRegex(FlowReportError, "end"):
            corner_timing(read("timing_cut_short.rpt"))

    def test_worst_line_disagrees(self):
        text = read("timing_worse_first.rpt").replace("worst slack max 1.205", "worst slack max 3.410")
        with self.assertRaisesRegex(FlowReportError, "least path slack"):
            corner_timing(text)

    def test_sign_against_verdict(self):
        text = read("timing_worse_first.rpt").replace("1.205   slack (MET)", "1.205   slack (VIOLATED)")
        with self.assertRaisesRegex(FlowReportError, "VIOLATED"):
            corner_timing(text)

    def test_no_paths(self):
        text = "==== corner fast\n==== setup\nworst slack max 1.0\nNo paths found.\n==== hold\n==== end\n"
        with self.assertRaises(FlowReportError):
            corner_timing(text)

    def test_empty(self):
        with self.assertRaises(FlowReportError):
            corner_timing("")


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

class Constraints(unittest.TestCase):

    def test_period_of_named_clock(self):
        self.assertAlmostEqual(clock_period(read("used.sdc"), "clk"), 10.0)
        self.assertAlmostEqual(clock_period(read("used.sdc"), "fb"), 8.6)
        self.assertAlmostEqual(clock_period(read("derate_split.sdc"), "clk"), 12.5)

    def test_missing_clock(self):
        with self.assertRaises(FlowReportError):
            clock_period(read("used.sdc"), "ref")

    def test_derate(self):
        self.assertAlmostEqual(derate_pct(read("used.sdc")), 5.0)

    def test_weaker_net_derate_wins(self):
        self.assertAlmostEqual(derate_pct(read("derate_split.sdc")), 3.0)

    def test_one_side_only(self):
        with self.assertRaisesRegex(FlowReportError, "early"):
            derate_pct(read("derate_late_only.sdc"))

    def test_garbled_derate(self):
        with self.assertRaises(FlowReportError):
            derate_pct("set_timing_derate -early O.95\nset_timing_derate -late 1.05\n")


# ------------------------------------------------------------------------------
# Routing and layout
# ------------------------------------------------------------------------------

class Layout(unittest.TestCase):

    def test_last_route_pass(self):
        self.assertEqual(route_violations(read("route.log")), 2)

    def test_garbled_route_count(self):
        with self.assertRaises(FlowReportError):
            route_violations(read("route_garbled.log"))

    def test_route_log_without_count(self):
        with self.assertRaises(FlowReportError):
            route_violations("[INFO DRT-0198] Complete detail routing.\n")

    def test_layout_figures(self):
        found = sections(read("layout.rpt"))
        self.assertEqual(antenna_violations(section(found, "antennas")), 2)
        self.assertAlmostEqual(design_area(section(found, "area")), 24041.0)
        self.assertEqual(cell_count(section(found, "cells")), 2813)

    def test_garbled_antenna_count(self):
        found = sections(read("layout_garbled.rpt"))
        with self.assertRaises(FlowReportError):
            antenna_violations(section(found, "antennas"))

    def test_cell_rows_must_add_up(self):
        found = sections(read("layout_garbled.rpt"))
        with self.assertRaisesRegex(FlowReportError, "add up"):
            cell_count(section(found, "cells"))

    def test_missing_section(self):
        found = sections(read("layout.rpt").replace("==== area\nDesign area 24041 um^2 53% utilization.\n", ""))
        with self.assertRaisesRegex(FlowReportError, "area"):
            section(found, "area")

    def test_empty_antenna_section(self):
        found = sections("==== antennas\n==== end\n")
        with self.assertRaisesRegex(FlowReportError, "empty"):
            section(found, "antennas")


if __name__ == "__main__":
    unittest.main()
