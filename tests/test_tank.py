# ==============================================================================
# test_tank.py          Varactor fit, a2 relation and tank figures
# ==============================================================================

import math
import os
import unittest

from aldra import tank
from aldra.waveform import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sampled(function, stop, step, start=0.0):
    count = int(round((stop - start) / step)) + 1
    time = [start + index * step for index in range(count)]
    return time, [function(t) for t in time]


class FitTest(unittest.TestCase):

    def test_recovers_a_known_curve(self):
        truth = tank.TanhFit(0.62e-12, -0.33e-12, 3.8, 0.52, 0.0)
        volts = [0.1 + 0.04 * step for step in range(38)]
        caps = [tank.tanh_capacitance(truth, v) for v in volts]
        fit = tank.fit_tanh(volts, caps)
        self.assertAlmostEqual(fit.alpha, 3.8, delta=0.02)
        self.assertAlmostEqual(fit.v0, 0.52, delta=0.002)
        self.assertAlmostEqual(fit.k / truth.k, 1.0, delta=0.005)
        self.assertAlmostEqual(fit.c_center / truth.c_center, 1.0, delta=0.002)
        self.assertLess(fit.rms, 1e-16)

    def test_falling_curve_gives_positive_k(self):
        truth = tank.TanhFit(1.0e-12, 0.4e-12, 5.0, 0.8, 0.0)
        volts = [0.2 + 0.05 * step for step in range(25)]
        fit = tank.fit_tanh(volts, [tank.tanh_capacitance(truth, v) for v in volts])
        self.assertGreater(fit.k, 0)
        self.assertAlmostEqual(fit.alpha, 5.0, delta=0.05)

    def test_too_few_or_garbled_points_fail(self):
        with self.assertRaises(tank.TankError):
            tank.fit_tanh([0.1, 0.2, 0.3], [1e-12, 2e-12, 3e-12])
        with self.assertRaises(tank.TankError):
            tank.fit_tanh([0.1 * k for k in range(6)], [1e-12, 2e-12, float("nan"), 3e-12, 4e-12, 5e-12])
        with self.assertRaises(tank.TankError):
            tank.fit_tanh([0.1 * k for k in range(6)], [1e-12] * 5)


class RelationTest(unittest.TestCase):

    fit = tank.TanhFit(0.62e-12, -0.33e-12, 3.8, 0.52, 0.0)

    def test_slope_at_the_centre(self):
        self.assertAlmostEqual(tank.effective_slope(self.fit, 0.52, 0.0), 0.33e-12 * 3.8, delta=1e-17)

    def test_swing_of_a_straight_line_keeps_its_slope(self):
        line = tank.TanhFit(1e-12, -1e-12, 1e-4, 0.0, 0.0)
        slope = -line.k * line.alpha
        self.assertAlmostEqual(tank.effective_slope(line, 0.3, 0.4) / slope, 1.0, delta=1e-4)

    def test_large_swing_lowers_the_slope_at_the_centre(self):
        small = tank.effective_slope(self.fit, 0.52, 0.01)
        large = tank.effective_slope(self.fit, 0.52, 0.4)
        self.assertAlmostEqual(small / tank.effective_slope(self.fit, 0.52, 0.0), 1.0, delta=0.01)
        self.assertLess(large, 0.8 * small)

    def test_relation_by_hand(self):
        # 0.4 pF/V, 0.5 V peak, C_bias 1 pF: 0.4 * 0.25 / 3 = 33.3 mV
        self.assertAlmostEqual(tank.a2_relation(0.4e-12, 0.5, 1e-12), 0.1 / 3, places=9)
        self.assertAlmostEqual(tank.a2_relation(-0.4e-12, 0.5, 1e-12), 0.1 / 3, places=9)
        with self.assertRaises(tank.TankError):
            tank.a2_relation(0.4e-12, 0.5, 0.0)

    def test_tank_slope_of_one_section(self):
        ratio = tank.coupling_ratio(1e-12, tank.tanh_capacitance(self.fit, 0.52))
        expected = ratio ** 3 * tank.effective_slope(self.fit, 0.52, ratio * 0.5)
        self.assertAlmostEqual(tank.tank_slope(self.fit, [(1e-12, 0.52)], 0.5), expected, delta=1e-18)
        self.assertAlmostEqual(ratio, 1 / 1.62, places=6)

    def test_sections_add(self):
        one = tank.tank_slope(self.fit, [(1e-12, 0.4)], 0.5)
        two = tank.tank_slope(self.fit, [(1e-12, 0.4), (1e-12, 0.8)], 0.5)
        other = tank.tank_slope(self.fit, [(1e-12, 0.8)], 0.5)
        self.assertAlmostEqual(two, one + other, delta=1e-20)
        with self.assertRaises(tank.TankError):
            tank.tank_slope(self.fit, [], 0.5)

    def test_error_takes_the_worst_in_either_order(self):
        pairs = [(0.030, 0.025), (0.020, 0.025), (0.0252, 0.025)]
        self.assertAlmostEqual(tank.relation_error_pct(pairs), 20.0, places=6)
        self.assertAlmostEqual(tank.relation_error_pct(list(reversed(pairs))), 20.0, places=6)
        with self.assertRaises(tank.TankError):
            tank.relation_error_pct([])
        with self.assertRaises(tank.TankError):
            tank.relation_error_pct([(0.02, 0.0)])


class TransientTest(unittest.TestCase):

    def test_ripple_without_the_trend(self):
        time, value = sampled(lambda t: 0.85 + 2e5 * t + 0.002 * math.sin(2 * math.pi * 3.2e9 * t),
                              20e-9, 2e-12)
        self.assertAlmostEqual(tank.ripple_pp(time, value, 5e-9, 15e-9), 0.004, delta=2e-4)

    def test_settle_time_of_an_exponential(self):
        # 40 mV decaying with 10 ns: inside 5 mV after 10 ns ln 8
        time, value = sampled(lambda t: 1.5 - 0.04 * math.exp(-t / 10e-9), 400e-9, 0.1e-9)
        found = tank.settle_time(time, value, 0.005, 0.0, 20e-9)
        self.assertAlmostEqual(found, 10e-9 * math.log(8), delta=0.3e-9)

    def test_unsettled_value_fails(self):
        time, value = sampled(lambda t: 1.5 + 1e6 * t, 100e-9, 0.1e-9)
        with self.assertRaises(tank.TankError):
            tank.settle_time(time, value, 0.005, 0.0, 10e-9)

    def test_full_swing_of_a_growing_sine(self):
        def diff(t):
            return 2 * 0.6 * (1 - math.exp(-t / 3e-9)) * math.sin(2 * math.pi * 1.6e9 * t)
        time, value = sampled(diff, 60e-9, 5e-12)
        found = tank.full_swing_time(time, value)
        self.assertAlmostEqual(found, 3e-9 * math.log(10), delta=0.5e-9)
        amplitudes = tank.cycle_amplitudes(time, value)
        self.assertAlmostEqual(amplitudes[-1][1], 0.6, delta=0.002)

    def test_cycle_frequencies(self):
        time, value = sampled(lambda t: math.sin(2 * math.pi * 1.6e9 * t), 10e-9, 2e-12)
        found = tank.cycle_frequencies(time, value, 1e-9)
        self.assertTrue(all(abs(f / 1.6e9 - 1) < 1e-3 for _, f in found))

    def test_tracking_of_a_lagging_frequency(self):
        # control steps 50 mV at 50 ns; frequency follows at 40 MHz/V with 20 ns lag
        step, gain, lag = 50e-9, 40e6, 20e-9
        times = [k * 1e-9 for k in range(300)]
        control = [(t, 0.85 + (0.05 if t >= step else 0.0)) for t in times]
        frequency = [(t, 1.6e9 + (gain * 0.05 * (1 - math.exp(-(t - step) / lag)) if t >= step else 0.0))
                     for t in times]
        found, measured_gain = tank.tracking_time(frequency, control, step)
        self.assertAlmostEqual(found, lag * math.log(50), delta=1.5e-9)
        self.assertAlmostEqual(measured_gain / gain, 1.0, delta=1e-3)
        prompt = [(t, 1.6e9 + gain * (v - 0.85)) for t, v in control]
        self.assertLess(tank.tracking_time(prompt, control, step)[0], 1e-9)

    def test_step_settles_at_four_time_constants(self):
        points = [(k * 1e-9, 1.6e9 + (2e6 * (1 - math.exp(-(k * 1e-9 - 50e-9) / 10e-9)) if k >= 50 else 0.0))
                  for k in range(400)]
        self.assertAlmostEqual(tank.step_settle_time(points, 50e-9), 10e-9 * math.log(50), delta=1.5e-9)
        falling = [(t, 2 * 1.6e9 - f) for t, f in points]
        self.assertAlmostEqual(tank.step_settle_time(falling, 50e-9), 10e-9 * math.log(50), delta=1.5e-9)
        with self.assertRaises(tank.TankError):
            tank.step_settle_time([(k * 1e-9, 1.0) for k in range(100)], 50e-9)

    def test_reference_run_removes_the_start_drift(self):
        # both runs fall 1 MHz after the start; only one steps 2 MHz at 50 ns
        step, times = 50e-9, [k * 1e-9 for k in range(300)]
        drift = lambda t: 1.6e9 - 1e6 * (1 - math.exp(-t / 40e-9))
        flat = [(t, drift(t)) for t in times]
        stepped = [(t, drift(t) + (2e6 if t >= step else 0.0)) for t in times]
        control = [(t, 0.85 + (0.05 if t >= step else 0.0)) for t in times]
        level = [(t, 0.85) for t in times]
        raw = tank.tracking_time(stepped, control, step)[1]
        self.assertLess(raw, 36e6)
        frequency = tank.less_reference(stepped, flat)
        found = tank.tracking_time(frequency, tank.less_reference(control, level), step)[1]
        self.assertAlmostEqual(found / 40e6, 1.0, delta=1e-3)
        falling = tank.less_reference(flat, stepped)
        self.assertAlmostEqual(falling[-1][1], -2e6, delta=1.0)

    def test_reference_run_must_cover_the_points(self):
        points = [(k * 1e-9, 1.6e9) for k in range(100)]
        with self.assertRaises(tank.TankError):
            tank.less_reference(points, points[80:])
        with self.assertRaises(tank.TankError):
            tank.less_reference(points, points[:1])

    def test_tracking_needs_a_step(self):
        times = [k * 1e-9 for k in range(100)]
        flat = [(t, 0.85) for t in times]
        with self.assertRaises(tank.TankError):
            tank.tracking_time([(t, 1.6e9) for t in times], flat, 50e-9)

    def test_oxide_against_lists_and_constants(self):
        gate = [1.0, 1.05, 1.0, 0.95]
        node = [1.89, 2.8, 1.89, 1.0]
        self.assertAlmostEqual(tank.oxide_max(gate, [node, 0.0]), 1.75, places=9)
        self.assertAlmostEqual(tank.oxide_max(node, [gate]), 1.75, places=9)
        with self.assertRaises(tank.TankError):
            tank.oxide_max(gate, [node[:2]])


class WindowTest(unittest.TestCase):

    def test_straight_line_has_one_gain(self):
        profile = [(0.45 + 0.1 * k, 1.6e9 + 40e6 * (0.1 * k - 0.4)) for k in range(10)]
        low, high, k_min, k_max = tank.lock_window(profile, 0.85, 5e6)
        self.assertAlmostEqual(low, 0.725, places=6)
        self.assertAlmostEqual(high, 0.975, places=6)
        self.assertAlmostEqual(k_min / 40e6, 1.0, places=6)
        self.assertAlmostEqual(k_max / 40e6, 1.0, places=6)

    def test_curved_profile_reports_both_ends(self):
        # f = f0 + 40 MHz/V (v - 0.85) - 20 MHz/V^2 (v - 0.85)^2: gain 45 at 0.725, 35 at 0.975
        def tank_at(v):
            return 1.6e9 + 40e6 * (v - 0.85) - 20e6 * (v - 0.85) ** 2
        profile = [(0.35 + 0.025 * k, tank_at(0.35 + 0.025 * k)) for k in range(41)]
        low, high, k_min, k_max = tank.lock_window(profile, 0.85, 40e6 * 0.125)
        self.assertLess(k_min, 40e6)
        self.assertGreater(k_max, 40e6)
        self.assertAlmostEqual(k_max - k_min, 40e6 * (high - low), delta=0.5e6)

    def test_falling_profile_fails(self):
        profile = [(0.5, 1.61e9), (0.6, 1.60e9), (0.7, 1.59e9)]
        with self.assertRaises(tank.TankError):
            tank.lock_window(profile, 0.6, 5e6)

    def test_window_beyond_the_profile_fails(self):
        profile = [(0.8, 1.598e9), (0.85, 1.600e9), (0.9, 1.602e9)]
        with self.assertRaises(tank.TankError):
            tank.lock_window(profile, 0.85, 5e6)



class StepGainTest(unittest.TestCase):

    SLOPES = [(0.765, 40e6), (0.865, 44e6), (0.965, 42e6)]

    def test_static_gain_between_slopes(self):
        ratio, static = tank.step_gain_ratio(self.SLOPES, 0.815, 35e6)
        self.assertAlmostEqual(static / 42e6, 1.0, places=9)
        self.assertAlmostEqual(ratio, 35 / 42, places=9)

    def test_half_gain_and_swapped_sign(self):
        self.assertAlmostEqual(tank.step_gain_ratio(self.SLOPES, 0.865, 22e6)[0], 0.5, places=9)
        self.assertAlmostEqual(tank.step_gain_ratio(self.SLOPES, 0.865, -44e6)[0], -1.0, places=9)

    def test_change_across_a_step(self):
        times = [1e-9 * k for k in range(200)]
        control = [(t, 0.85 + (0.05 if t >= 40e-9 else 0.0)) for t in times]
        frequencies = [(t, 1.6e9 + 40e6 * v - 1e12 * t) for t, v in control]
        df, dv = tank.step_change(frequencies, control, 40e-9)
        self.assertAlmostEqual(dv, 0.05, places=9)
        self.assertAlmostEqual(df / 1e6, 1.84, places=6)
        with self.assertRaises(tank.TankError):
            tank.step_change(frequencies[:41], control[:41], 40e-9)

    def test_drift_of_the_flat_run_is_taken_out(self):
        self.assertAlmostEqual(tank.paired_gain((1.8e6, 0.05), (-0.2e6, 0.0)) / 40e6, 1.0, places=9)
        self.assertAlmostEqual(tank.paired_gain((2.0e6, 0.05), (0.0, 0.01)) / 50e6, 1.0, places=9)
        self.assertAlmostEqual(tank.paired_gain((-2.0e6, 0.05), (0.0, 0.0)) / -40e6, 1.0, places=9)

    def test_unpaired_or_garbled_runs_fail(self):
        for step, flat in (((2e6, 0.05), (1e6, 0.04)), ((2e6, 0.0), (0.0, 0.0)),
                           ((float("nan"), 0.05), (0.0, 0.0)), ((2e6, 0.05), (0.0, float("inf")))):
            with self.assertRaises(tank.TankError):
                tank.paired_gain(step, flat)

    def test_missing_or_garbled_input_fails(self):
        for slopes, vctrl, gain in (([], 0.8, 40e6), (self.SLOPES[:1], 0.765, 40e6),
                                    (self.SLOPES[::-1], 0.815, 40e6), (self.SLOPES, 1.2, 40e6),
                                    (self.SLOPES, 0.815, float("nan")),
                                    ([(0.7, -3e6), (0.8, -1e6)], 0.75, 40e6)):
            with self.assertRaises(tank.TankError):
                tank.step_gain_ratio(slopes, vctrl, gain)


class SmallSignalTest(unittest.TestCase):

    def test_flat_bandwidth_of_a_series_rc(self):
        # C behind R: C_eff = C / (1 + (w R C)^2) falls 10 % at w R C = 1/3
        r, c = 1e3, 5e-12
        freqs = [1e5 * 10 ** (k / 20) for k in range(81)]
        caps = [c / (1 + (2 * math.pi * f * r * c) ** 2) for f in freqs]
        expected = 1 / (3 * 2 * math.pi * r * c)
        self.assertAlmostEqual(tank.flat_bandwidth(freqs, caps) / expected, 1.0, delta=0.02)

    def test_flat_to_the_end(self):
        freqs = [1e5, 1e6, 1e7]
        self.assertEqual(tank.flat_bandwidth(freqs, [1e-12] * 3), 1e7)

    def test_value_at_frequency(self):
        self.assertAlmostEqual(tank.value_at_frequency([1e6, 1e8], [1.0, 3.0], 1e7), 2.0, places=9)
        with self.assertRaises(tank.TankError):
            tank.value_at_frequency([1e6, 1e8], [1.0, 3.0], 1e9)


if __name__ == "__main__":
    unittest.main()


class SwingTest(unittest.TestCase):

    stop = 150e-9
    span = 5e-9
    gap = 20e-12

    def tank(self, amplitude, decay=None):
        def diff(t):
            envelope = amplitude if decay is None else amplitude * math.exp(-(t - 100e-9) / decay)
            return 2 * envelope * math.sin(2 * math.pi * 1.6e9 * t) + 0.003
        return sampled(diff, self.stop, 10e-12, 90e-9)

    def test_known_swing(self):
        time, diff = self.tank(0.4)
        self.assertAlmostEqual(tank.swing_pp(time, diff, self.stop, self.span, self.gap), 1.6, delta=0.01)

    def test_half_the_amplitude_reads_half(self):
        time, diff = self.tank(0.2)
        self.assertAlmostEqual(tank.swing_pp(time, diff, self.stop, self.span, self.gap), 0.8, delta=0.005)

    def test_only_the_last_span_counts(self):
        # rings down from 0.4 V with 10 ns, so 1.6 V e^-4.5 = 17.8 mV at the span's start
        time, diff = self.tank(0.4, decay=10e-9)
        swing = tank.swing_pp(time, diff, self.stop, self.span, self.gap)
        self.assertAlmostEqual(swing / (1.6 * math.exp(-4.5)), 1.0, delta=0.05)

    def test_quiet_tank_with_an_offset(self):
        time, diff = sampled(lambda t: 0.003, self.stop, 10e-12, 140e-9)
        self.assertEqual(tank.swing_pp(time, diff, self.stop, self.span, self.gap), 0.0)

    def test_short_or_coarse_data_fails(self):
        time, diff = self.tank(0.4)
        cut = [index for index, t in enumerate(time) if t <= 148e-9]
        with self.assertRaises(tank.TankError):
            tank.swing_pp(time[:len(cut)], diff[:len(cut)], self.stop, self.span, self.gap)
        with self.assertRaises(tank.TankError):
            tank.swing_pp(time[::5], diff[::5], self.stop, self.span, self.gap)
        with self.assertRaises(tank.TankError):
            tank.swing_pp(time, diff[:-1], self.stop, self.span, self.gap)
        late = [t for t in time if t >= 146e-9]
        with self.assertRaises(tank.TankError):
            tank.swing_pp(late, diff[-len(late):], self.stop, self.span, self.gap)

    def test_files_that_end_early_or_are_garbled_fail(self):
        with self.assertRaises(tank.TankError):
            tank.tank_swing(os.path.join(CASES, "vco_off_short.txt"), self.stop, self.span, self.gap)
        with self.assertRaises(WaveformError):
            tank.tank_swing(os.path.join(CASES, "vco_off_garbled.txt"), self.stop, self.span, self.gap)
        with self.assertRaises(WaveformError):
            tank.tank_swing(os.path.join(CASES, "wrdata_garbled.txt"), self.stop, self.span, self.gap)
        with self.assertRaises(WaveformError):
            tank.tank_swing(os.path.join(CASES, "no_such_file.txt"), self.stop, self.span, self.gap)
