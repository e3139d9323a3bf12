# ==============================================================================
# test_pushing.py       Supply pushing from two tank runs
# ==============================================================================

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra import pushing
from aldra.waveform import WaveformError


def write_run(folder, supply, tank, stop=pushing.STOP, step=5e-12):
    """A push.txt of a steady tank at the given frequency and supply."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "push.txt"), "w") as handle:
        handle.write(" ".join(["time"] + pushing.VECTORS) + "\n")
        for index in range(int(round(stop / step)) + 1):
            moment = index * step
            swing = 0.5 * math.sin(2 * math.pi * tank * moment + 0.3)
            handle.write(f"{moment:.6e} {0.9 + swing:.9f} {0.9 - swing:.9f} {supply:.6f}\n")


class SlopeTest(unittest.TestCase):

    def test_known_slope_in_either_order(self):
        # 1.6 GHz falling 2 MHz over 60 mV is -33.3 MHz/V
        low, high = (1.77, 1.601e9), (1.83, 1.599e9)
        self.assertAlmostEqual(pushing.slope(low, high) / -33.333e6, 1.0, places=4)
        self.assertAlmostEqual(pushing.slope(high, low) / -33.333e6, 1.0, places=4)

    def test_swapped_supplies_give_the_sign(self):
        self.assertAlmostEqual(pushing.slope((1.83, 1.601e9), (1.77, 1.599e9)) / 33.333e6, 1.0,
                               places=4)

    def test_missing_or_garbled_input_fails(self):
        for first, second in [(None, (1.83, 1.6e9)), ((1.77,), (1.83, 1.6e9)),
                              (("x", 1.6e9), (1.83, 1.6e9)), ((1.77, float("nan")), (1.83, 1.6e9)),
                              ((1.77, 0.0), (1.83, 1.6e9)), ((1.8, 1.601e9), (1.8, 1.599e9))]:
            with self.assertRaises(pushing.PushingError):
                pushing.slope(first, second)


class RunTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_known_pushing_from_two_runs(self):
        decks = {}

        def run(text, label):
            decks[label] = text
            supply = float(text.split(".param supply = ")[1].split()[0])
            folder = os.path.join(self.folder.name, label)
            write_run(folder, supply, 1.6e9 - 30e6 * (supply - 1.8))
            return folder

        result = pushing.measure(run, [".include header.spice"], 1.8, 14, 2, 0.86)
        self.assertAlmostEqual(result["pushing"] / -30e6, 1.0, delta=0.01)
        self.assertEqual([point[0] for point in (result["low"], result["high"])], [1.77, 1.83])
        self.assertEqual(sorted(decks), sorted(pushing.LABELS))
        for text in decks.values():
            self.assertIn(".param band   = 14", text)
            self.assertIn(".param vctrl  = 0.86000", text)
            self.assertTrue(text.rstrip().endswith(f".include {pushing.DECK}"))

    def test_wrong_supply_fails(self):
        folder = os.path.join(self.folder.name, "run")
        write_run(folder, 1.8, 1.6e9)
        with self.assertRaises(pushing.PushingError):
            pushing.tank_frequency(os.path.join(folder, "push.txt"), 1.83)

    def test_missing_or_short_run_fails(self):
        with self.assertRaises(WaveformError):
            pushing.tank_frequency(os.path.join(self.folder.name, "none.txt"), 1.8)
        folder = os.path.join(self.folder.name, "short")
        write_run(folder, 1.8, 1.6e9, stop=pushing.SETTLE + 2e-9)
        with self.assertRaises(pushing.PushingError):
            pushing.tank_frequency(os.path.join(folder, "push.txt"), 1.8)

    def test_garbled_run_fails(self):
        folder = os.path.join(self.folder.name, "garbled")
        write_run(folder, 1.8, 1.6e9)
        with open(os.path.join(folder, "push.txt"), "a") as handle:
            handle.write("2.3e-08 0.9 nan 1.8\n")
        with self.assertRaises(WaveformError):
            pushing.tank_frequency(os.path.join(folder, "push.txt"), 1.8)


if __name__ == "__main__":
    unittest.main()
