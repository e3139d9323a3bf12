# ==============================================================================
# test_service.py       Tests of the lock points in service
# ==============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra import service


HEADER = """* tt
.include models.spice
.option seed=1
.temp 27
.param vdd=1.8
"""


# ------------------------------------------------------------------------------
# Targets and the worst lock point
# ------------------------------------------------------------------------------

class TargetTest(unittest.TestCase):

    def test_targets_half_a_step_either_side(self):
        found = service.targets(1.6e9, 10e6)
        self.assertEqual(found, {"below": 1.595e9, "hold": 1.6e9, "above": 1.605e9})

    def test_step_must_be_positive(self):
        with self.assertRaises(service.ServiceError):
            service.targets(1.6e9, 0.0)

    def test_worst_window_in_both_orders(self):
        points = [("a", 0.50), ("b", 1.32), ("c", 0.90)]
        self.assertEqual(service.worst_window(points, 0.45, 1.35), ("b", 1.32))
        self.assertEqual(service.worst_window(list(reversed(points)), 0.45, 1.35), ("b", 1.32))
        points = [("a", 0.46), ("b", 1.32)]
        self.assertEqual(service.worst_window(points, 0.45, 1.35), ("a", 0.46))
        self.assertEqual(service.worst_window(list(reversed(points)), 0.45, 1.35), ("a", 0.46))

    def test_railed_point_is_the_worst(self):
        points = [("a", 0.2), ("b", None)]
        self.assertEqual(service.worst_window(points, 0.45, 1.35), ("b", None))

    def test_no_points_fails(self):
        with self.assertRaises(service.ServiceError):
            service.worst_window([], 0.45, 1.35)


# ------------------------------------------------------------------------------
# Tracking path
# ------------------------------------------------------------------------------

CASES = os.path.join(os.path.dirname(__file__), "cases", "service")


def case_lines(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.readlines()


class TrackTest(unittest.TestCase):

    def test_levels_read_from_the_log(self):
        vmid, reset, settled = service.track_levels(case_lines("track.log"))
        self.assertEqual((vmid, reset), (0.858481, 0.883053))
        self.assertEqual(len(settled), 9)
        self.assertEqual(settled[0], (0.20, None))
        self.assertEqual(settled[1], (0.30, 0.861862))

    def test_garbled_level_fails(self):
        with self.assertRaises(service.ServiceError):
            service.track_levels(case_lines("track_garbled.log"))

    def test_missing_levels_line_fails(self):
        lines = [line for line in case_lines("track.log") if not line.startswith("levels")]
        with self.assertRaises(service.ServiceError):
            service.track_levels(lines)

    def test_falling_levels_fail(self):
        lines = ["levels 0.86 0.88\n", "settled 0.5 0.861\n", "settled 0.4 0.862\n",
                 "settled 0.6 0.863\n"]
        with self.assertRaises(service.ServiceError):
            service.track_levels(lines)

    def test_reach_stops_at_the_first_gap_either_side(self):
        _, reset, settled = service.track_levels(case_lines("track.log"))
        self.assertEqual(service.reach(settled, reset), (0.30, 1.55))

    def test_reach_none_where_the_reset_is_not_held(self):
        settled = [(0.4, 0.86), (0.8, None), (1.2, 0.87)]
        self.assertIsNone(service.reach(settled, 0.9))
        self.assertIsNone(service.reach(settled, 1.5))

    def test_settled_input_straight_between_levels(self):
        settled = [(0.4, 0.860), (0.8, 0.868), (1.2, None)]
        self.assertAlmostEqual(service.settled_at(settled, 0.5), 0.862, places=9)
        with self.assertRaises(service.ServiceError):
            service.settled_at(settled, 1.0)

    def test_chf_for_a_target_on_a_line(self):
        grid = [(0.3 + 0.3 * index, 3.1e9 + 40e6 * index) for index in range(5)]
        self.assertAlmostEqual(service.chf_for(grid, 3.15e9), 0.675, places=9)
        self.assertAlmostEqual(service.chf_for(list(reversed(grid)), 3.15e9), 0.675, places=9)
        self.assertIsNone(service.chf_for(grid, 3.3e9))
        self.assertIsNone(service.chf_for(grid, 3.0e9))

    def test_chf_for_stops_where_the_grid_falls(self):
        grid = [(0.3, 3.10e9), (0.6, 3.14e9), (0.9, 3.13e9), (1.2, 3.20e9)]
        self.assertIsNone(service.chf_for(grid, 3.17e9))

    def test_chf_for_a_flat_grid_fails(self):
        with self.assertRaises(service.ServiceError):
            service.chf_for([(0.3, 3.1e9), (0.6, 3.1e9)], 3.1e9)


class SearchTest(unittest.TestCase):

    def test_secant_meets_a_line_in_one_step(self):
        points = [(0.8, 1.600e9), (0.9, 1.604e9)]
        vctrl, slope = service.secant(points, 1.606e9)
        self.assertAlmostEqual(vctrl, 0.95, places=9)
        self.assertAlmostEqual(slope, 40e6, delta=1.0)
        vctrl, _ = service.secant(points, 1.598e9)
        self.assertAlmostEqual(vctrl, 0.75, places=9)

    def test_secant_uses_the_last_two_points_in_either_order(self):
        points = [(0.5, 1.0e9), (0.8, 1.600e9), (0.9, 1.604e9)]
        self.assertAlmostEqual(service.secant(points, 1.606e9)[0], 0.95, places=9)
        self.assertAlmostEqual(service.secant([(0.9, 1.604e9), (0.8, 1.600e9)], 1.606e9)[0],
                               0.95, places=9)

    def test_secant_on_a_falling_tank_gives_none(self):
        vctrl, slope = service.secant([(1.3, 1.6088e9), (1.4, 1.6087e9)], 1.609e9)
        self.assertIsNone(vctrl)
        self.assertLess(slope, 0)

    def test_secant_needs_two_distinct_points(self):
        with self.assertRaises(service.ServiceError):
            service.secant([(0.9, 1.6e9)], 1.6e9)
        with self.assertRaises(service.ServiceError):
            service.secant([(0.9, 1.6e9), (0.9, 1.61e9)], 1.6e9)

    def test_grid_slope_of_the_segment_that_holds_chf(self):
        grid = [(0.2, 1.582e9), (0.5, 1.585e9), (0.9, 1.597e9), (1.3, 1.610e9)]
        self.assertAlmostEqual(service.grid_slope(grid, 0.3), 10e6, delta=1.0)
        self.assertAlmostEqual(service.grid_slope(grid, 0.7), 30e6, delta=1.0)
        self.assertAlmostEqual(service.grid_slope(list(reversed(grid)), 1.1), 32.5e6, delta=1.0)
        self.assertAlmostEqual(service.grid_slope(grid, 1.5), 32.5e6, delta=1.0)

    def test_grid_slope_needs_two_points(self):
        with self.assertRaises(service.ServiceError):
            service.grid_slope([(0.2, 1.582e9)], 0.2)


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

class HeaderTest(unittest.TestCase):

    def test_temperature_and_supply_replaced(self):
        text = service.rewrite_header(HEADER, -40, 1.89)
        self.assertIn(".temp -40\n", text)
        self.assertIn(".param vdd=1.89\n", text)
        self.assertNotIn("27", text)
        self.assertNotIn("1.8\n", text)

    def test_missing_temperature_fails(self):
        with self.assertRaises(service.ServiceError):
            service.rewrite_header(HEADER.replace(".temp 27\n", ""), -40, 1.89)

    def test_two_supplies_fail(self):
        with self.assertRaises(service.ServiceError):
            service.rewrite_header(HEADER + ".param vdd=1.71\n", -40, 1.89)

    def test_supply_beside_another_parameter_fails(self):
        for text in (HEADER + ".param vddio=3.0 vdd=1.8\n",
                     HEADER.replace(".param vdd=1.8", ".param vdd=1.8 vddio=3.0")):
            with self.assertRaises(service.ServiceError):
                service.rewrite_header(text, -40, 1.89)


if __name__ == "__main__":
    unittest.main()
