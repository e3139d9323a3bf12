# ==============================================================================
# test_output.py        Tests of the clock output figures and trim record
# ==============================================================================

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra.output import (TrimFailure, check_trim, duty_pct, line_ratio_db, parse_trim,
                          parse_walk, swing_figures, tank_window, wait_cycles, walk_fell)
from aldra.waveform import WaveformError

TANK = 1.6e9
STEP = 1e-12


def sampled(function, cycles=20, start=0.0):
    count = int(round(cycles / TANK / STEP))
    time = [start + index * STEP for index in range(count + 1)]
    return time, [function(t) for t in time]


def tank(t):
    return math.sin(2 * math.pi * TANK * t + 0.3)


class Window(unittest.TestCase):

    def test_whole_cycles_before_stop(self):
        time, diff = sampled(tank)
        window = tank_window(time, diff, time[-1], 16)
        self.assertAlmostEqual(window["frequency"] / TANK, 1.0, places=5)
        self.assertEqual(len(window["bounds"]), 33)
        self.assertAlmostEqual((window["stop"] - window["start"]) * TANK, 16.0, places=4)
        self.assertLessEqual(window["stop"], time[-1])

    def test_too_few_cycles(self):
        time, diff = sampled(tank, cycles=10)
        with self.assertRaises(WaveformError):
            tank_window(time, diff, time[-1], 16)

    def test_no_oscillation(self):
        time, diff = sampled(lambda t: 0.1)
        with self.assertRaises(WaveformError):
            tank_window(time, diff, time[-1], 4)


class Duty(unittest.TestCase):

    def test_sine_above_half_its_peak(self):
        time, value = sampled(lambda t: math.sin(2 * math.pi * TANK * t))
        stop = 20 / TANK
        self.assertAlmostEqual(duty_pct(time, value, 0.5, 0.0, stop), 100 / 3, places=2)
        self.assertAlmostEqual(duty_pct(time, value, -0.5, 0.0, stop), 200 / 3, places=2)

    def test_window_outside_data(self):
        time, value = sampled(tank)
        with self.assertRaises(WaveformError):
            duty_pct(time, value, 0.0, 0.0, time[-1] + 1e-9)


class Lines(unittest.TestCase):

    def mixed(self, first, second):
        omega = 2 * math.pi * TANK
        return sampled(lambda t: 0.9 + first * math.sin(omega * t + 1.0)
                       + second * math.cos(2 * omega * t))

    def test_fundamental_below_second(self):
        time, value = self.mixed(0.05, 0.5)
        self.assertAlmostEqual(line_ratio_db(time, value, TANK, 0.0, 16 / TANK), -20.0, places=2)

    def test_fundamental_above_second(self):
        time, value = self.mixed(0.5, 0.05)
        self.assertAlmostEqual(line_ratio_db(time, value, TANK, 0.0, 16 / TANK), 20.0, places=2)

    def test_no_second_harmonic(self):
        time, value = self.mixed(0.5, 0.0)
        with self.assertRaises(WaveformError):
            line_ratio_db(time, value, TANK, 0.0, 16 / TANK)


class Swing(unittest.TestCase):

    def clock(self, weak):
        """A 3.2 GHz clock between 0.1 and 1.7 V with one cycle reaching only 1.2 V."""
        period = 0.5 / TANK

        def level(t):
            cycle = int(t // period)
            high = 1.2 if cycle == weak else 1.7
            return 0.1 + (high - 0.1) * 0.5 * (1 - math.cos(2 * math.pi * t / period))
        time, value = sampled(level, cycles=4)
        bounds = [index * period for index in range(9)]
        return time, value, bounds

    def test_full_swing(self):
        time, value, bounds = self.clock(weak=None)
        figures = swing_figures(time, value, 1.8, bounds)
        self.assertEqual(figures["full_swing"], 1)
        self.assertAlmostEqual(figures["swing_v"], 1.6, places=3)

    def test_weak_cycle_first_and_last(self):
        for weak in (0, 7):
            time, value, bounds = self.clock(weak)
            figures = swing_figures(time, value, 1.8, bounds)
            self.assertEqual(figures["full_swing"], 0)
            self.assertAlmostEqual(figures["swing_v"], 1.1, places=3)

    def test_no_cycles(self):
        time, value, _ = self.clock(weak=None)
        with self.assertRaises(WaveformError):
            swing_figures(time, value, 1.8, [0.0])


class Wait(unittest.TestCase):

    def test_longer_than_the_settling(self):
        self.assertEqual(wait_cycles(1.65), 2)
        self.assertEqual(wait_cycles(2.15), 3)
        self.assertEqual(wait_cycles(0.4), 1)

    def test_whole_settling_waits_one_more(self):
        self.assertEqual(wait_cycles(2.0), 3)

    def test_no_settling(self):
        for settle in (0.0, -1.0, float("nan"), float("inf")):
            with self.assertRaises(WaveformError):
                wait_cycles(settle)


class Trim(unittest.TestCase):

    def log(self, fell_at, final, final_level=1.8, low=0.0):
        lines = ["Doing analysis at TEMP = 27"]
        for code in range(15, fell_at - 1, -1):
            level = low if code == fell_at else 1.8
            lines.append(f"trim gm {code} amp_hi {level}")
        lines.append(f"final gm {final} amp_hi {final_level}")
        return lines

    def test_rule_with_margin(self):
        readings, final = parse_trim(self.log(fell_at=2, final=4))
        self.assertEqual(check_trim(readings, final, 1.8, margin=2), 2)
        readings, final = parse_trim(self.log(fell_at=5, final=6))
        self.assertEqual(check_trim(readings, final, 1.8, margin=1), 5)

    def test_margin_stops_at_the_top(self):
        readings, final = parse_trim(self.log(fell_at=14, final=15))
        self.assertEqual(check_trim(readings, final, 1.8, margin=2), 14)

    def test_never_falls(self):
        lines = [f"trim gm {code} amp_hi 1.8" for code in range(15, -1, -1)]
        readings, final = parse_trim(lines + ["final gm 0 amp_hi 1.8"])
        with self.assertRaises(TrimFailure):
            check_trim(readings, final, 1.8, margin=2)

    def test_falls_at_zero(self):
        readings, final = parse_trim(self.log(fell_at=0, final=2))
        self.assertEqual(check_trim(readings, final, 1.8, margin=2), 0)

    def test_wrong_final_code(self):
        for final in (3, 5):
            readings, final_reading = parse_trim(self.log(fell_at=2, final=final))
            with self.assertRaises(WaveformError):
                check_trim(readings, final_reading, 1.8, margin=2)

    def test_low_at_final_code(self):
        readings, final = parse_trim(self.log(fell_at=2, final=4, final_level=0.3))
        with self.assertRaises(TrimFailure):
            check_trim(readings, final, 1.8, margin=2)

    def test_low_at_the_top(self):
        readings, final = parse_trim(["trim gm 15 amp_hi 0", "final gm 15 amp_hi 0"])
        with self.assertRaises(TrimFailure):
            check_trim(readings, final, 1.8, margin=2)

    def test_rule_slips_are_no_trim_failure(self):
        lines = self.log(fell_at=2, final=4)
        del lines[5]
        readings, final = parse_trim(lines)
        with self.assertRaises(WaveformError) as caught:
            check_trim(readings, final, 1.8, margin=2)
        self.assertNotIsInstance(caught.exception, TrimFailure)

    def test_skipped_code(self):
        lines = self.log(fell_at=2, final=4)
        del lines[5]
        readings, final = parse_trim(lines)
        with self.assertRaises(WaveformError):
            check_trim(readings, final, 1.8, margin=2)

    def test_went_on_after_the_fall(self):
        lines = self.log(fell_at=2, final=4)
        lines.insert(-1, "trim gm 1 amp_hi 1.8")
        readings, final = parse_trim(lines)
        with self.assertRaises(WaveformError):
            check_trim(readings, final, 1.8, margin=2)

    def test_garbled_and_missing(self):
        with self.assertRaises(WaveformError):
            parse_trim(["trim gm x amp_hi 1.8", "final gm 4 amp_hi 1.8"])
        with self.assertRaises(WaveformError):
            parse_trim(["trim gm 15 amp_hi 1.8"])
        with self.assertRaises(WaveformError):
            parse_trim(["final gm 4 amp_hi 1.8"])
        with self.assertRaises(WaveformError):
            parse_trim([])


class Walk(unittest.TestCase):

    def log(self, top, code, low=()):
        lines = ["Doing analysis at TEMP = 125"]
        for step in range(top - 1, code, -1):
            lines.append(f"walk gm {step} amp_hi {0.1 if step in low else 1.7}")
        lines.append(f"held gm {code} amp_hi {0.1 if code in low else 1.7}")
        return lines + ["Total analysis time (seconds) = 1"]

    def test_full_walk(self):
        readings = parse_walk(self.log(15, 4), 15, 4)
        self.assertEqual([code for code, _ in readings], list(range(14, 3, -1)))
        self.assertIsNone(walk_fell(readings, 1.8))

    def test_walk_of_one_step_or_none(self):
        self.assertEqual(parse_walk(self.log(15, 14), 15, 14), [(14, 1.7)])
        self.assertEqual(parse_walk(self.log(15, 15), 15, 15), [(15, 1.7)])
        self.assertEqual(parse_walk(self.log(4, 3), 4, 3), [(3, 1.7)])

    def test_first_fall(self):
        readings = parse_walk(self.log(15, 4, low=(9, 6, 5)), 15, 4)
        self.assertEqual(walk_fell(readings, 1.8), 9)
        readings = parse_walk(self.log(15, 4, low=(4,)), 15, 4)
        self.assertEqual(walk_fell(readings, 1.8), 4)

    def test_fall_against_half_the_supply(self):
        readings = [(5, 0.95), (4, 0.85)]
        self.assertEqual(walk_fell(readings, 1.8), 4)
        self.assertIsNone(walk_fell(readings, 1.6))

    def test_skipped_or_extra_code(self):
        lines = self.log(15, 4)
        del lines[3]
        with self.assertRaises(WaveformError):
            parse_walk(lines, 15, 4)
        with self.assertRaises(WaveformError):
            parse_walk(self.log(15, 4), 15, 3)
        with self.assertRaises(WaveformError):
            parse_walk(self.log(15, 4), 14, 4)

    def test_reading_after_the_held_code(self):
        lines = self.log(15, 4)
        lines.insert(-1, "walk gm 3 amp_hi 1.7")
        with self.assertRaises(WaveformError):
            parse_walk(lines, 15, 4)

    def test_garbled_and_missing(self):
        with self.assertRaises(WaveformError):
            parse_walk(["walk gm 14 amp_hi x", "held gm 13 amp_hi 1.7"], 15, 13)
        with self.assertRaises(WaveformError):
            parse_walk(["walk gm 14 amp_hi 1.7"], 15, 14)
        with self.assertRaises(WaveformError):
            parse_walk([], 15, 15)
        with self.assertRaises(WaveformError):
            parse_walk(self.log(15, 4), 15, 16)


if __name__ == "__main__":
    unittest.main()
