# ==============================================================================
# test_linloop.py       Tests of the linear loop and its responses
# ==============================================================================

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra import linloop


def first_order_errors(pole, cycles=400, step=20e-12):
    """Phase errors of a discrete first-order loop: each cycle keeps pole of it."""
    return [step * pole ** index for index in range(cycles)]


def first_order_bandwidth(pole, period):
    """-3 dB frequency of H(z) = (1 - a) z^-1 / (1 - a z^-1)."""
    cosine = (1 + pole * pole - 2 * (1 - pole) ** 2) / (2 * pole)
    return math.acos(cosine) / (2 * math.pi * period)


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

class FilterTest(unittest.TestCase):

    def test_impedance_ends(self):
        lowpass = linloop.Filter(10e3, 100e-12, 1e-12)
        low = abs(lowpass.impedance(1.0))
        high = abs(lowpass.impedance(10e9))
        self.assertAlmostEqual(low * 2 * math.pi * 101e-12, 1.0, places=3)
        self.assertAlmostEqual(high * 2 * math.pi * 10e9 * 1e-12, 1.0, places=2)

    def test_stiff_gates_add_to_c2(self):
        stiff = linloop.Filter(10e3, 100e-12, 1e-12, c_var=2e-12)
        lumped = linloop.Filter(10e3, 100e-12, 3e-12)
        for frequency in (1e4, 1e6, 1e8):
            self.assertAlmostEqual(abs(stiff.tuning(frequency) / lumped.impedance(frequency)), 1.0, places=9)

    def test_gate_divider_at_high_frequency(self):
        # The gates follow vctrl by c_var / (c_var + c_gate) above the gate corner
        lowpass = linloop.Filter(10e3, 100e-12, 1e-12, c_var=3e-12, c_gate=1e-12, r_gate=1e3)
        ratio = lowpass.tuning(5e9) / lowpass.impedance(5e9)
        self.assertAlmostEqual(abs(ratio), 0.25, places=2)
        ratio = lowpass.tuning(1e3) / lowpass.impedance(1e3)
        self.assertAlmostEqual(abs(ratio), 1.0, places=3)

    def test_bad_values_fail(self):
        with self.assertRaises(linloop.LoopError):
            linloop.Filter(-1, 1e-12, 1e-12)
        with self.assertRaises(linloop.LoopError):
            linloop.Filter(1e3, 1e-12, 1e-12, r_gate=1e3)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class LoopTest(unittest.TestCase):

    def test_first_order_loop(self):
        # With C1 huge and C2 negligible, L = wc / s and the bandwidth is wc / 2 pi
        r1 = 2 * math.pi * 16 * 1e6 / (1e-4 * 1e7)
        loop = linloop.Loop(1e-4, 1e7, linloop.Filter(r1, 1e-6, 1e-18))
        figures = linloop.loop_figures(loop)
        self.assertAlmostEqual(figures["bw_hz"] / 1e6, 1.0, places=2)
        self.assertLess(figures["peaking_db"], 0.01)

    def test_gain_moves_bandwidth(self):
        lowpass = linloop.Filter(19.5e3, 64e-12, 3e-12)
        low = linloop.loop_figures(linloop.Loop(200e-6, 20e6, lowpass))["bw_hz"]
        high = linloop.loop_figures(linloop.Loop(200e-6, 40e6, lowpass))["bw_hz"]
        self.assertGreater(high / low, 1.5)

    def test_error_and_closed_add_to_one(self):
        loop = linloop.Loop(200e-6, 30e6, linloop.Filter(19.5e3, 64e-12, 3e-12))
        for frequency in (1e4, 1e6, 1e8):
            self.assertAlmostEqual(abs(loop.closed(frequency) + loop.error(frequency)), 1.0, places=12)


# ------------------------------------------------------------------------------
# Phase-step runs
# ------------------------------------------------------------------------------

class StepTest(unittest.TestCase):

    def test_first_order_step(self):
        for pole in (0.9, 0.97):
            figures = linloop.step_figures(first_order_errors(pole), 10e-9)
            expected = first_order_bandwidth(pole, 10e-9)
            self.assertAlmostEqual(figures["bw_hz"] / expected, 1.0, places=3)
            self.assertLess(figures["peaking_db"], 0.01)

    def test_ringing_step_peaks(self):
        errors = [20e-12 * math.exp(-0.02 * n) * math.cos(0.1 * n) for n in range(600)]
        self.assertGreater(linloop.step_figures(errors, 10e-9)["peaking_db"], 1.0)

    def test_static_error_is_taken_out(self):
        pole = 0.95
        offset = [error + 3e-12 for error in first_order_errors(pole)]
        figures = linloop.step_figures(offset, 10e-9)
        self.assertAlmostEqual(figures["bw_hz"] / first_order_bandwidth(pole, 10e-9), 1.0, places=3)

    def test_short_run_fails(self):
        with self.assertRaises(linloop.LoopError):
            linloop.step_figures(first_order_errors(0.5, cycles=20), 10e-9)

    def test_zero_step_fails(self):
        with self.assertRaises(linloop.LoopError):
            linloop.step_figures([1e-12] * 100, 10e-9)

    def test_unsettled_run_fails(self):
        with self.assertRaises(linloop.LoopError):
            linloop.step_figures(first_order_errors(0.999, cycles=100), 10e-9)


class WorstTest(unittest.TestCase):

    def test_either_order(self):
        points = [("low", 1.5e6), ("high", 2.5e6)]
        self.assertEqual(linloop.worst_bandwidth(points, 1.4e6, 2.6e6)[0], "high")
        self.assertEqual(linloop.worst_bandwidth(points[::-1], 1.4e6, 2.6e6)[0], "high")
        points = [("low", 1.45e6), ("high", 2.0e6)]
        self.assertEqual(linloop.worst_bandwidth(points, 1.4e6, 2.6e6)[0], "low")
        self.assertEqual(linloop.worst_bandwidth(points[::-1], 1.4e6, 2.6e6)[0], "low")

    def test_outside_is_worst(self):
        points = [("in", 2.0e6), ("out", 1.2e6)]
        self.assertEqual(linloop.worst_bandwidth(points, 1.4e6, 2.6e6)[0], "out")

    def test_empty_fails(self):
        with self.assertRaises(linloop.LoopError):
            linloop.worst_bandwidth([], 1.4e6, 2.6e6)


if __name__ == "__main__":
    unittest.main()
