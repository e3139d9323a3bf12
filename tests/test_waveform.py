# ==============================================================================
# test_waveform.py      Tests of the transient data readers
# ==============================================================================

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra.waveform import WaveformError, average, crossings, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(time, delay, period=10e-9, edge=100e-12, high=1.8):
    phase = (time - delay) % period
    if phase < edge:
        return high * phase / edge
    if phase < period / 2:
        return high
    if phase < period / 2 + edge:
        return high * (1 - (phase - period / 2) / edge)
    return 0.0


class ReadWrdata(unittest.TestCase):

    def write_pair(self, folder):
        path = os.path.join(folder, "pair.txt")
        with open(path, "w") as handle:
            handle.write("time v(ref) v(fb)\n")
            for index in range(1251):
                time = index * 20e-12
                handle.write(f"{time:.6e} {square(time, 0):.6e} {square(time, 30e-12):.6e}\n")
        return path

    def test_edges_of_two_clocks(self):
        with tempfile.TemporaryDirectory() as folder:
            time, (ref, fb) = read_wrdata(self.write_pair(folder), ["v(ref)", "v(fb)"])
        rises = crossings(time, ref, 0.9, "rise")
        falls = crossings(time, ref, 0.9, "fall")
        late = crossings(time, fb, 0.9, "rise")
        self.assertEqual(len(rises), 3)
        for number, edge in enumerate(rises):
            self.assertAlmostEqual(edge, 50e-12 + number * 10e-9, delta=1e-15)
        self.assertAlmostEqual(falls[0], 5.05e-9, delta=1e-15)
        self.assertAlmostEqual(late[0] - rises[0], 30e-12, delta=1e-15)

    def test_columns_follow_the_names_asked(self):
        with tempfile.TemporaryDirectory() as folder:
            time, (fb, ref) = read_wrdata(self.write_pair(folder), ["v(fb)", "v(ref)"])
        self.assertGreater(crossings(time, fb, 0.9, "rise")[0],
                           crossings(time, ref, 0.9, "rise")[0])

    def test_missing_file_fails(self):
        with self.assertRaises(WaveformError):
            read_wrdata(os.path.join(CASES, "no_such_file.txt"), ["v(ref)"])

    def test_garbled_number_fails(self):
        with self.assertRaises(WaveformError):
            read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["v(ref)", "v(fb)"])

    def test_short_row_fails(self):
        with self.assertRaises(WaveformError):
            read_wrdata(os.path.join(CASES, "wrdata_short_row.txt"), ["v(ref)"])

    def test_missing_vector_fails(self):
        with self.assertRaises(WaveformError):
            read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["v(out)"])


class Crossings(unittest.TestCase):

    def test_sine_edges(self):
        time = [index * 1e-12 for index in range(3001)]
        value = [math.sin(2 * math.pi * 1e9 * t) for t in time]
        rises = crossings(time, value, 0.0, "rise")
        falls = crossings(time, value, 0.0, "fall")
        self.assertEqual(len(falls), 3)
        for number, edge in enumerate(falls):
            self.assertAlmostEqual(edge, 0.5e-9 + number * 1e-9, delta=1e-14)
        self.assertAlmostEqual(rises[0], 1e-9, delta=1e-14)

    def test_unknown_edge_fails(self):
        with self.assertRaises(WaveformError):
            crossings([0, 1], [0, 1], 0.5, "both")


class Average(unittest.TestCase):

    def test_ramp(self):
        self.assertAlmostEqual(average([0, 1], [0, 1], 0, 1), 0.5)
        self.assertAlmostEqual(average([0, 1, 2], [0, 1, 1], 0.5, 2), (0.375 + 1) / 1.5)

    def test_window_outside_fails(self):
        with self.assertRaises(WaveformError):
            average([0, 1], [0, 1], 0.5, 1.5)


if __name__ == "__main__":
    unittest.main()
