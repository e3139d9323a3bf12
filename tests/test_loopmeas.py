# ==============================================================================
# test_loopmeas.py      Tests of the lock and power figures
# ==============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

import math

from aldra.loopmeas import (clock_figures, disturbance_figures, fit_quadratic, lock_figures, power_mw,
                            standin_fit,
                            step_error_pct, step_figures, ten_cycle_checks, value_at)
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



# ------------------------------------------------------------------------------
# Oscillator fit and ten-cycle check
# ------------------------------------------------------------------------------


class Fit(unittest.TestCase):

    def test_known_curve(self):
        curve = lambda v: 1.6e9 + 40e6 * (v - 0.8) + 5e6 * (v - 0.8) ** 2
        points = [(v, curve(v)) for v in (0.65, 0.8, 0.95, 0.9)]
        f0, k1, k2 = fit_quadratic(points, 0.8)
        self.assertAlmostEqual(f0 / 1.6e9, 1.0, places=9)
        self.assertAlmostEqual(k1 / 40e6, 1.0, places=6)
        self.assertAlmostEqual(k2 / 5e6, 1.0, places=5)

    def test_centre_shifts_the_constant(self):
        points = [(v, 1e9 + 2e7 * v) for v in (0.5, 0.7, 0.9)]
        f0, k1, _ = fit_quadratic(points, 0.7)
        self.assertAlmostEqual(f0, 1e9 + 1.4e7, delta=1.0)
        self.assertAlmostEqual(k1, 2e7, delta=1.0)

    def test_two_values_fail(self):
        with self.assertRaises(WaveformError):
            fit_quadratic([(0.5, 1e9), (0.5, 1.1e9), (0.7, 1.2e9)], 0.6)


class StandIn(unittest.TestCase):
    """Slope and curvature from the nearest three points, placed on the start run."""

    curve = staticmethod(lambda v: 1.6e9 + 40e6 * (v + 0.55) + 8e6 * (v + 0.55) ** 2)

    def test_nearest_three_give_the_slope(self):
        # A far point off the curve must not enter the fit
        points = [(v, self.curve(v)) for v in (-0.95, -0.75, -0.55, -0.35)] + [(-0.15, 1.5e9)]
        fit = standin_fit(points, -0.6, 1.601e9)
        self.assertEqual((fit["f0"], fit["vcg0"]), (1.601e9, -0.6))
        self.assertAlmostEqual(fit["k1"] / (40e6 - 0.8e6), 1.0, places=6)
        self.assertAlmostEqual(fit["k2"] / 8e6, 1.0, places=5)

    def test_order_of_points(self):
        points = [(v, self.curve(v)) for v in (-0.35, -0.75, -0.55, -0.95)]
        self.assertEqual(standin_fit(points, -0.5, 1.6e9),
                         standin_fit(points[::-1], -0.5, 1.6e9))

    def test_falling_curve_keeps_its_sign(self):
        points = [(v, 1.6e9 - 30e6 * v) for v in (-0.7, -0.5, -0.3)]
        self.assertLess(standin_fit(points, -0.5, 1.6e9)["k1"], 0)

    def test_outside_the_points_fails(self):
        points = [(v, self.curve(v)) for v in (-0.75, -0.55, -0.35)]
        with self.assertRaises(WaveformError):
            standin_fit(points, -0.2, 1.6e9)

    def test_two_points_fail(self):
        with self.assertRaises(WaveformError):
            standin_fit([(-0.6, 1.59e9), (-0.5, 1.6e9)], -0.55, 1.6e9)


class Interpolation(unittest.TestCase):

    def test_linear(self):
        self.assertAlmostEqual(value_at([0, 1, 3], [0, 2, 0], 2), 1.0)

    def test_outside_fails(self):
        with self.assertRaises(WaveformError):
            value_at([0, 1], [0, 1], 1.5)


def check_case(first_error, last_error, vctrl_slope, tank_counts=None, drop_fb=None):
    """Ten cycles from fb_start = 100 ns with a linearly shrinking phase error."""
    fb_start = 100e-9
    cycles = 10
    errors = [first_error + (last_error - first_error) * k / cycles for k in range(cycles + 1)]
    refs = [fb_start + k * PERIOD - errors[k] for k in range(cycles + 1)]
    fbs = [fb_start + k * PERIOD for k in range(cycles + 1)]
    tank = []
    for k in range(cycles):
        count = (tank_counts or {}).get(k, 16)
        tank += [fbs[k] + (n + 0.5) * PERIOD / count for n in range(count)]
    if drop_fb is not None:
        del fbs[drop_fb]
    time = [index * 1e-9 for index in range(260)]
    vctrl = [0.7 + vctrl_slope * max(0.0, t - fb_start) for t in time]
    return ten_cycle_checks(refs, fbs, tank, time, vctrl, fb_start, PERIOD, cycles, 16)


class TenCycles(unittest.TestCase):

    def test_early_fb_and_falling_vctrl(self):
        result = check_case(-100e-12, -40e-12, -1e5)
        self.assertEqual((result["count_ok"], result["correction_ok"]), (1, 1))
        self.assertAlmostEqual(result["vctrl_step_mv"], -10.0, delta=0.6)
        self.assertAlmostEqual(result["first_error_ps"], -100.0, places=3)

    def test_late_fb_and_rising_vctrl(self):
        result = check_case(100e-12, 40e-12, 1e5)
        self.assertEqual(result["correction_ok"], 1)
        self.assertAlmostEqual(result["first_error_ps"], 100.0, places=3)

    def test_wrong_sign_of_vctrl(self):
        self.assertEqual(check_case(-100e-12, -40e-12, 1e5)["correction_ok"], 0)
        self.assertEqual(check_case(100e-12, 40e-12, -1e5)["correction_ok"], 0)

    def test_growing_error(self):
        self.assertEqual(check_case(-40e-12, -100e-12, -1e5)["correction_ok"], 0)

    def test_wrong_count(self):
        self.assertEqual(check_case(-100e-12, -40e-12, -1e5, tank_counts={4: 15})["count_ok"], 0)
        self.assertEqual(check_case(-100e-12, -40e-12, -1e5, tank_counts={4: 32})["count_ok"], 0)

    def test_missing_fb_edge(self):
        result = check_case(-100e-12, -40e-12, -1e5, drop_fb=6)
        self.assertEqual((result["count_ok"], result["correction_ok"]), (0, 0))

    def test_no_edges_fail(self):
        with self.assertRaises(WaveformError):
            ten_cycle_checks([], [], [], [0, 1], [0, 0], 0.5, PERIOD, 10, 16)


# ------------------------------------------------------------------------------
# Clock output
# ------------------------------------------------------------------------------

STEP = 5e-12


def sampled(function, stop, step=STEP):
    count = int(round(stop / step))
    time = [index * step for index in range(count + 1)]
    return time, [function(t) for t in time]


def square(frequency, low, high, duty=0.5):
    def level(t):
        phase = (t * frequency) % 1.0
        return high if 0.1 < phase <= 0.1 + duty else low
    return level


class Clock(unittest.TestCase):

    def test_rail_to_rail_clock(self):
        time, values = sampled(square(3.2e9, 0.0, 1.8), 10e-9)
        figures = clock_figures(time, values, 1.8, 1e-9, 9e-9)
        self.assertAlmostEqual(figures["frequency"] / 3.2e9, 1.0, delta=2e-3)
        self.assertAlmostEqual(figures["swing_v"], 1.8, places=9)
        self.assertEqual(figures["full_swing"], 1)

    def test_half_frequency_is_seen(self):
        time, values = sampled(square(1.6e9, 0.0, 1.8), 10e-9)
        figures = clock_figures(time, values, 1.8, 1e-9, 9e-9)
        self.assertAlmostEqual(figures["frequency"] / 1.6e9, 1.0, delta=2e-3)

    def test_small_swing_about_mid_supply(self):
        time, values = sampled(lambda t: 0.9 + 0.15 * math.sin(2 * math.pi * 3.2e9 * t), 10e-9)
        figures = clock_figures(time, values, 1.8, 1e-9, 9e-9)
        self.assertAlmostEqual(figures["swing_v"], 0.3, delta=2e-3)
        self.assertEqual(figures["full_swing"], 0)

    def test_one_short_cycle_in_either_place(self):
        for weak in (6, 22):
            def level(t, weak=weak):
                high = 1.2 if int(t * 3.2e9) == weak else 1.8
                return square(3.2e9, 0.0, high)(t)
            time, values = sampled(level, 10e-9)
            figures = clock_figures(time, values, 1.8, 1e-9, 9e-9)
            self.assertEqual(figures["full_swing"], 0)
            self.assertAlmostEqual(figures["swing_v"], 1.2, places=9)

    def test_flat_output_fails(self):
        time, values = sampled(lambda t: 0.9, 10e-9)
        with self.assertRaises(WaveformError):
            clock_figures(time, values, 1.8, 1e-9, 9e-9)


# ------------------------------------------------------------------------------
# Phase step
# ------------------------------------------------------------------------------

def decaying(first, ratio, count):
    return [first * ratio ** index for index in range(count)]


class Step(unittest.TestCase):

    def test_no_overshoot_settles(self):
        errors = decaying(-1e-9, 0.5, 12)
        figures = step_figures(errors, PERIOD)
        self.assertEqual(figures["overshoot_ps"], 0.0)
        # -1000, -500, -250, -125, -62.5, then inside 50 ps
        self.assertAlmostEqual(figures["settle_ns"], 50.0, places=9)

    def test_overshoot_of_either_sign(self):
        errors = [-1e-9, -0.4e-9, 0.2e-9, 0.1e-9, 0.03e-9, 0.0, 0.0]
        figures = step_figures(errors, PERIOD)
        self.assertAlmostEqual(figures["overshoot_ps"], 200.0, places=6)
        self.assertAlmostEqual(figures["overshoot_pct"], 20.0, places=6)
        self.assertAlmostEqual(figures["settle_ns"], 40.0, places=9)
        flipped = step_figures([-error for error in errors], PERIOD)
        self.assertAlmostEqual(flipped["overshoot_ps"], 200.0, places=6)

    def test_unsettled_is_nan(self):
        errors = [-1e-9, -0.5e-9, 0.2e-9, 0.06e-9]
        self.assertTrue(math.isnan(step_figures(errors, PERIOD)["settle_ns"]))

    def test_slip_fails(self):
        with self.assertRaises(WaveformError):
            step_figures([-1e-9, None, 0.0], PERIOD)

    def test_no_step_fails(self):
        with self.assertRaises(WaveformError):
            step_figures([0.0, 0.0, 0.0], PERIOD)


class ModelMatch(unittest.TestCase):

    def test_equal_responses(self):
        errors = decaying(-100e-12, 0.9, 20)
        self.assertEqual(step_error_pct(errors, list(errors), 100e-12), 0.0)

    def test_known_difference(self):
        measured = [-100e-12, -80e-12, -60e-12]
        modelled = [-100e-12, -70e-12, -60e-12]
        self.assertAlmostEqual(step_error_pct(measured, modelled, 100e-12), 10.0, places=9)

    def test_worst_in_either_place(self):
        measured = [-100e-12, -80e-12, -60e-12, -40e-12]
        early = [-100e-12, -65e-12, -60e-12, -35e-12]
        late = [-100e-12, -75e-12, -60e-12, -25e-12]
        self.assertAlmostEqual(step_error_pct(measured, early, 100e-12), 15.0, places=9)
        self.assertAlmostEqual(step_error_pct(measured, late, 100e-12), 15.0, places=9)

    def test_smaller_of_step_and_handover(self):
        measured = [-50e-12, -40e-12]
        modelled = [-50e-12, -30e-12]
        self.assertAlmostEqual(step_error_pct(measured, modelled, 1e-9), 20.0, places=9)
        self.assertAlmostEqual(step_error_pct(measured, modelled, 40e-12), 25.0, places=9)

    def test_loop_gain_twice_fails(self):
        # First-order loops that take 20 % and 40 % of the error each cycle
        measured = decaying(-100e-12, 0.8, 20)
        doubled = decaying(-100e-12, 0.6, 20)
        halved = decaying(-100e-12, 0.9, 20)
        self.assertGreater(step_error_pct(measured, doubled, 100e-12), 20)
        self.assertGreater(step_error_pct(measured, halved, 100e-12), 20)

    def test_garbled_input_fails(self):
        with self.assertRaises(WaveformError):
            step_error_pct([-1e-10, -5e-11], [-1e-10], 1e-10)
        with self.assertRaises(WaveformError):
            step_error_pct([-1e-10, None], [-1e-10, -5e-11], 1e-10)
        with self.assertRaises(WaveformError):
            step_error_pct([], [], 1e-10)
        with self.assertRaises(WaveformError):
            step_error_pct([0.0, 0.0], [0.0, 0.0], 1e-10)



class Disturbance(unittest.TestCase):

    def case(self, bump, settle_at=8, shift=0.0, sign=1):
        """Lock at 5 ps, a bump at edge 10 of 40 that decays to zero by
        edge 10 + settle_at, then a shift."""
        edges = [index * PERIOD for index in range(40)]
        errors = [5e-12] * 40
        for index in range(10, 40):
            age = index - 10
            left = max(0.0, 1 - age / settle_at)
            errors[index] = 5e-12 + shift + sign * bump * left
        return edges, errors

    def test_known_bump(self):
        edges, errors = self.case(100e-12)
        figures = disturbance_figures(edges, errors, 9.5 * PERIOD, PERIOD)
        self.assertAlmostEqual(figures["excursion_ps"], 100.0, places=6)
        self.assertAlmostEqual(figures["shift_ps"], 0.0, places=6)
        # 100 ps falls by 12.5 ps a cycle: 12.5 at edge 17, inside 10 ps from edge 18
        self.assertAlmostEqual(figures["settle_ns"], (18 - 9.5) * PERIOD * 1e9, places=6)

    def test_sign_and_shift(self):
        edges, errors = self.case(60e-12, shift=-20e-12, sign=-1)
        figures = disturbance_figures(edges, errors, 9.5 * PERIOD, PERIOD)
        self.assertAlmostEqual(figures["excursion_ps"], -80.0, places=6)
        self.assertAlmostEqual(figures["shift_ps"], -20.0, places=6)

    def test_unsettled_is_nan(self):
        edges, errors = self.case(100e-12)
        errors[-1] += 30e-12
        figures = disturbance_figures(edges, errors, 9.5 * PERIOD, PERIOD)
        self.assertTrue(math.isnan(figures["settle_ns"]))

    def test_slip_and_short_runs_fail(self):
        edges, errors = self.case(100e-12)
        errors[20] = None
        with self.assertRaises(WaveformError):
            disturbance_figures(edges, errors, 9.5 * PERIOD, PERIOD)
        edges, errors = self.case(100e-12)
        with self.assertRaises(WaveformError):
            disturbance_figures(edges, errors, 2.5 * PERIOD, PERIOD)
        with self.assertRaises(WaveformError):
            disturbance_figures(edges, errors, 35.5 * PERIOD, PERIOD)


if __name__ == "__main__":
    unittest.main()
