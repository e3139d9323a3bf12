# ==============================================================================
# test_tuning.py        Frequency, band and trim figures
# ==============================================================================

import math
import unittest

from aldra import tuning


def sampled(function, stop, step):
    count = int(round(stop / step)) + 1
    time = [index * step for index in range(count)]
    return time, [function(t) for t in time]


class FrequencyTest(unittest.TestCase):

    def test_known_sine(self):
        time, diff = sampled(lambda t: math.sin(2 * math.pi * 1.6e9 * t + 0.3), 20e-9, 5e-12)
        found, first, last = tuning.frequency(time, diff, 5e-9)
        self.assertAlmostEqual(found / 1.6e9, 1.0, places=4)
        self.assertGreaterEqual(first, 5e-9)

    def test_swapped_nodes_give_the_same_frequency(self):
        time, diff = sampled(lambda t: -math.sin(2 * math.pi * 1.45e9 * t), 20e-9, 5e-12)
        found, _, _ = tuning.frequency(time, diff, 5e-9)
        self.assertAlmostEqual(found / 1.45e9, 1.0, places=4)

    def test_too_few_cycles_fail(self):
        time, diff = sampled(lambda t: math.sin(2 * math.pi * 0.2e9 * t), 20e-9, 5e-12)
        with self.assertRaises(tuning.TuningError):
            tuning.frequency(time, diff, 5e-9)

    def test_flat_signal_fails(self):
        time, diff = sampled(lambda t: 0.9, 20e-9, 5e-12)
        with self.assertRaises(tuning.TuningError):
            tuning.frequency(time, diff, 0.0)

    def test_garbled_input_fails(self):
        with self.assertRaises(tuning.WaveformError):
            tuning.frequency([0.0, 1e-12], [0.1], 0.0)


class AmplitudeTest(unittest.TestCase):

    def test_peak_about_the_mean(self):
        time, tank = sampled(lambda t: 0.95 + 0.5 * math.cos(2 * math.pi * 1.6e9 * t), 10e-9, 2e-12)
        self.assertAlmostEqual(tuning.peak_amplitude(time, tank, 1.25e-9, 8.75e-9), 0.5, places=3)

    def test_second_harmonic(self):
        f = 1.6e9

        def tap(t):
            return 0.9 + 0.004 * math.cos(2 * math.pi * f * t) + 0.03 * math.sin(4 * math.pi * f * t + 1)

        time, value = sampled(tap, 12e-9, 2e-12)
        start, stop = 1 / f, 17 / f
        self.assertAlmostEqual(tuning.harmonic(time, value, f, start, stop, 2), 0.03, places=4)
        self.assertAlmostEqual(tuning.harmonic(time, value, f, start, stop, 1), 0.004, places=4)

    def test_window_outside_data_fails(self):
        time, value = sampled(math.sin, 1e-9, 1e-12)
        with self.assertRaises(tuning.TuningError):
            tuning.harmonic(time, value, 1e9, 0.0, 2e-9, 2)


class BandTest(unittest.TestCase):

    bands = [(1.700e9, 1.730e9), (1.690e9, 1.720e9), (1.684e9, 1.712e9), (1.675e9, 1.697e9)]

    def test_overlap_of_two_bands(self):
        self.assertAlmostEqual(tuning.overlap_pct((1.0, 2.0), (1.5, 3.0)), 50.0)
        self.assertAlmostEqual(tuning.overlap_pct((1.5, 3.0), (1.0, 2.0)), 50.0)

    def test_worst_overlap_in_either_order(self):
        worst, code = tuning.worst_overlap(self.bands)
        self.assertAlmostEqual(worst, 100.0 * 0.013 / 0.022, places=6)
        self.assertEqual(code, 2)
        flipped, flipped_code = tuning.worst_overlap(list(reversed(self.bands)))
        self.assertAlmostEqual(flipped, worst, places=6)
        self.assertEqual(flipped_code, 0)

    def test_gap_gives_negative_overlap(self):
        worst, code = tuning.worst_overlap([(2.0, 3.0), (1.0, 1.5)])
        self.assertAlmostEqual(worst, -100.0)

    def test_falling_band_fails(self):
        with self.assertRaises(tuning.TuningError):
            tuning.worst_overlap([(1.72e9, 1.70e9), (1.71e9, 1.69e9)])

    def test_largest_step(self):
        self.assertAlmostEqual(tuning.largest_step(self.bands), 0.012e9, places=0)

    def test_nearest_band_in_either_order(self):
        self.assertEqual(tuning.nearest_band(self.bands, 1.706e9), 1)
        self.assertEqual(tuning.nearest_band(list(reversed(self.bands)), 1.706e9), 2)

    def test_gain_sign_and_order(self):
        self.assertAlmostEqual(tuning.gain(1.596e9, 1.604e9, 0.8, 1.0), 40e6, places=0)
        self.assertAlmostEqual(tuning.gain(1.604e9, 1.596e9, 0.8, 1.0), -40e6, places=0)
        with self.assertRaises(tuning.TuningError):
            tuning.gain(1.596e9, 1.604e9, 1.0, 0.8)

    def test_empty_bands_fail(self):
        with self.assertRaises(tuning.TuningError):
            tuning.nearest_band([], 1.6e9)
        with self.assertRaises(tuning.TuningError):
            tuning.worst_overlap([(1.0, 2.0)])


class TrimTest(unittest.TestCase):

    def test_lowest_code_reaching_the_threshold(self):
        asked = []

        def amplitude_at(code):
            asked.append(code)
            return 0.1 + 0.05 * code

        self.assertEqual(tuning.trim_code(amplitude_at, 0.5), 8)
        self.assertLess(len(asked), 8)

    def test_threshold_met_at_code_zero(self):
        self.assertEqual(tuning.trim_code(lambda code: 0.6, 0.5), 0)

    def test_threshold_never_met_fails(self):
        with self.assertRaises(tuning.TuningError):
            tuning.trim_code(lambda code: 0.2, 0.5)


if __name__ == "__main__":
    unittest.main()
