# ==============================================================================
# test_service.py       Tests of the lock points in service
# ==============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra import service


def parabola(a, b, c, vctrls):
    return [(v, a + b * v + c * v * v) for v in vctrls]


VCTRLS = [0.4 + 0.15 * index for index in range(8)]

HEADER = """* tt
.include models.spice
.option seed=1
.temp 27
.param vdd=1.8
"""


# ------------------------------------------------------------------------------
# Curve
# ------------------------------------------------------------------------------

class CurveTest(unittest.TestCase):

    def test_gain_of_a_parabola_is_exact(self):
        curve = parabola(1.6e9, 60e6, -20e6, VCTRLS)
        for vctrl in (0.5, 0.9, 1.3):
            self.assertAlmostEqual(service.gain(curve, vctrl), 60e6 - 40e6 * vctrl, delta=1.0)

    def test_gain_ignores_point_order(self):
        curve = parabola(1.6e9, 60e6, -20e6, VCTRLS)
        self.assertAlmostEqual(service.gain(list(reversed(curve)), 0.9),
                               service.gain(curve, 0.9), delta=1e-6)

    def test_lock_point_of_a_line(self):
        curve = parabola(1.58e9, 40e6, 0.0, VCTRLS)
        vctrl, gain = service.lock_point(curve, 1.6e9)
        self.assertAlmostEqual(vctrl, 0.5, places=9)
        self.assertAlmostEqual(gain, 40e6, delta=1.0)

    def test_lock_point_outside_the_curve_rails(self):
        curve = parabola(1.58e9, 40e6, 0.0, VCTRLS)
        self.assertEqual(service.lock_point(curve, 1.7e9), (None, None))
        self.assertEqual(service.lock_point(curve, 1.5e9), (None, None))

    def test_falling_curve_fails(self):
        with self.assertRaises(service.ServiceError):
            service.lock_point(parabola(1.6e9, -40e6, 0.0, VCTRLS), 1.59e9)

    def test_curve_ends_at_its_first_fall(self):
        # rises to 1.5 V, where the parabola turns over
        curve = parabola(1.6e9, 60e6, -20e6, [0.4 + 0.3 * index for index in range(6)])
        self.assertEqual(service.ordered(curve)[-1][0], 1.6)
        self.assertEqual(service.lock_point(curve, 1.645e9), (None, None))
        self.assertAlmostEqual(service.lock_point(curve, 1.6448e9)[0], 1.6, places=6)

    def test_short_curve_fails(self):
        with self.assertRaises(service.ServiceError):
            service.gain([(0.4, 1.59e9), (0.6, 1.6e9)], 0.5)

    def test_repeated_vctrl_fails(self):
        with self.assertRaises(service.ServiceError):
            service.value([(0.4, 1.59e9), (0.4, 1.6e9), (0.6, 1.61e9)], 0.5)

    def test_value_outside_the_curve_fails(self):
        with self.assertRaises(service.ServiceError):
            service.value(parabola(1.58e9, 40e6, 0.0, VCTRLS), 1.6)


# ------------------------------------------------------------------------------
# Targets, span and worst point
# ------------------------------------------------------------------------------

class TargetTest(unittest.TestCase):

    def test_targets_half_a_step_either_side(self):
        found = service.targets(1.6e9, 10e6)
        self.assertEqual(found, {"below": 1.595e9, "hold": 1.6e9, "above": 1.605e9})

    def test_step_must_be_positive(self):
        with self.assertRaises(service.ServiceError):
            service.targets(1.6e9, 0.0)

    def test_usable_span_of_a_gain_window(self):
        # gain 60 - 40 v MHz/V, kept above 30 MHz/V below v = 0.75 V
        curve = parabola(1.6e9, 60e6, -20e6, VCTRLS)
        keeps = lambda vctrl: service.gain(curve, vctrl) >= 30e6
        low, high, f_low, f_high = service.usable_span(curve, keeps, 0.45, 1.35, points=900)
        self.assertAlmostEqual(low, 0.45, places=6)
        self.assertAlmostEqual(high, 0.75, delta=0.002)
        self.assertAlmostEqual(f_high - f_low, 60e6 * 0.3 - 20e6 * (0.75 ** 2 - 0.45 ** 2),
                               delta=0.2e6)

    def test_usable_span_takes_the_stretch_at_the_steepest_point(self):
        curve = parabola(1.6e9, 60e6, -20e6, VCTRLS)
        keeps = lambda vctrl: not 0.8 < vctrl < 0.9
        low, high, _, _ = service.usable_span(curve, keeps, 0.45, 1.35, points=900)
        self.assertAlmostEqual(low, 0.45, places=6)
        self.assertLess(high, 0.81)

    def test_usable_span_ends_with_the_rising_curve(self):
        curve = parabola(1.6e9, 60e6, -20e6, [0.4 + 0.3 * index for index in range(6)])
        low, high, _, _ = service.usable_span(curve, lambda vctrl: True, 0.45, 1.9)
        self.assertEqual((low, high), (0.45, 1.6))

    def test_usable_span_none(self):
        curve = parabola(1.6e9, 60e6, -20e6, VCTRLS)
        self.assertIsNone(service.usable_span(curve, lambda vctrl: False, 0.45, 1.35))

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
