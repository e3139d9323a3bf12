# ==============================================================================
# test_loopmeas.py      Tests of the lock and power figures
# ==============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra.loopmeas import lock_figures, power_mw
from aldra.waveform import WaveformError

PERIOD = 10e-9


def edges(count, offsets=None):
    ref = [index * PERIOD for index in range(count)]
    offsets = offsets or {}
    fb = [time + offsets.get(index, 30e-12) for index, time in enumerate(ref)]
    return ref, fb


class Lock(unittest.TestCase):

    def test_steady_offset_inside(self):
        ref, fb = edges(40)
        figures = lock_figures(ref, fb, PERIOD)
        self.assertEqual(figures["locked"], 1)
        self.assertAlmostEqual(figures["worst_error_ps"], 30.0, places=6)

    def test_steady_offset_outside(self):
        ref, fb = edges(40, {index: 60e-12 for index in range(40)})
        self.assertEqual(lock_figures(ref, fb, PERIOD)["locked"], 0)

    def test_late_and_early_keep_their_sign(self):
        ref, fb = edges(40, {30: 70e-12})
        figures = lock_figures(ref, fb, PERIOD)
        self.assertEqual(figures["locked"], 0)
        self.assertAlmostEqual(figures["worst_error_ps"], 70.0, places=6)
        ref, fb = edges(40, {30: -70e-12})
        self.assertAlmostEqual(lock_figures(ref, fb, PERIOD)["worst_error_ps"], -70.0, places=6)

    def test_worst_in_either_order(self):
        ref, fb = edges(40, {25: 40e-12, 35: -45e-12})
        self.assertAlmostEqual(lock_figures(ref, fb, PERIOD)["worst_error_ps"], -45.0, places=6)
        ref, fb = edges(40, {25: -45e-12, 35: 40e-12})
        self.assertAlmostEqual(lock_figures(ref, fb, PERIOD)["worst_error_ps"], -45.0, places=6)

    def test_error_before_the_window_is_ignored(self):
        ref, fb = edges(40, {5: 900e-12})
        self.assertEqual(lock_figures(ref, fb, PERIOD)["locked"], 1)

    def test_missing_fb_edge_is_a_slip(self):
        ref, fb = edges(40)
        del fb[30]
        self.assertEqual(lock_figures(ref, fb, PERIOD)["locked"], 0)

    def test_extra_fb_edge_is_a_slip(self):
        ref, fb = edges(40)
        fb.insert(31, ref[30] + 0.2 * PERIOD)
        self.assertEqual(lock_figures(ref, fb, PERIOD)["locked"], 0)

    def test_too_few_cycles_fail(self):
        ref, fb = edges(15)
        with self.assertRaises(WaveformError):
            lock_figures(ref, fb, PERIOD)

    def test_no_fb_fails(self):
        ref, _ = edges(40)
        with self.assertRaises(WaveformError):
            lock_figures(ref, [], PERIOD)


class Power(unittest.TestCase):

    def test_known_current(self):
        time = [0.0, 1e-9, 2e-9]
        self.assertAlmostEqual(power_mw(time, [10e-3, 10e-3, 10e-3], 1.8, 0, 2e-9), 18.0)
        self.assertAlmostEqual(power_mw(time, [0.0, 20e-3, 20e-3], 1.8, 1e-9, 2e-9), 36.0)

    def test_bad_supply_fails(self):
        with self.assertRaises(WaveformError):
            power_mw([0.0, 1.0], [1.0, 1.0], 0.0, 0.0, 1.0)


if __name__ == "__main__":
    unittest.main()
