# ==============================================================================
# test_blocks.py        Tests of the blocks bench's own measurements
# ==============================================================================

import cmath
import math
import os
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra import blocks, linloop, modelrun, noise
from aldra.waveform import crossings

HERE = os.path.dirname(os.path.abspath(__file__))


def bank(code):
    """A tank whose capacitance rises by a fixed step a code."""
    return 1.0 / math.sqrt(1e-19 * (3.0 + 0.04 * code))


class BandTest(unittest.TestCase):

    def test_band_for_target(self):
        coarse = [(8, bank(8)), (24, bank(24))]
        self.assertEqual(blocks.band_for(bank(13), coarse), 13)
        self.assertEqual(blocks.band_for(bank(13), coarse[::-1]), 13)

    def test_band_table(self):
        table = blocks.band_table({8: bank(8), 24: bank(24), 13: bank(13) + 1e6})
        self.assertAlmostEqual(table[0] / bank(0), 1.0, places=3)
        self.assertEqual(table[13], bank(13) + 1e6)
        with self.assertRaises(blocks.BenchError):
            blocks.band_table({8: bank(8)})

    def test_amplitude_table(self):
        table = blocks.amplitude_table({0: 0.0, 1: 0.5, 3: 0.7, 7: 0.8, 15: 0.9})
        self.assertAlmostEqual(table[2], 0.6)
        self.assertAlmostEqual(table[11], 0.85)
        self.assertEqual(table[15], 0.9)


class CurveTest(unittest.TestCase):

    def test_tank_bias_from_the_gates(self):
        # 1.6 GHz on tp and tn, vctrl at 0.8 V, gates about 1.35 V with a
        # ripple that averages out over whole cycles
        time = [index * 10e-12 for index in range(3201)]
        phase = [2 * math.pi * 1.6e9 * moment for moment in time]
        tp = [0.9 + 0.5 * math.sin(angle) for angle in phase]
        tn = [0.9 - 0.5 * math.sin(angle) for angle in phase]
        flat = lambda level: [level] * len(time)
        gates = [[level + 0.02 * math.sin(2 * angle) for angle in phase]
                 for level in (1.55, 1.55, 1.15, 1.15)]
        columns = [tp, tn, flat(1.55), flat(0.8), flat(0.86), flat(1.4), flat(1.15), *gates]
        figures = blocks.tank_figures((time, columns))
        self.assertAlmostEqual(figures["tank"] / 1.6e9, 1.0, places=4)
        self.assertAlmostEqual(figures["bias"], 0.8 - 1.35, places=3)
        self.assertNotIn("bias", blocks.tank_figures((time, columns[:7])))

    def test_tanh_fit_recovers_curve(self):
        vmid = 0.9
        truth = {"f0": 1.604e9, "kvco": 44e6, "centre": 0.98, "width": 0.28}
        points = [(v, blocks.curve_value(truth, vmid, v)) for v in (0.5, 0.7, 0.9, 1.1, 1.3)]
        fit = blocks.tanh_curve(points, vmid)
        self.assertLess(fit["rms_hz"], 1e3)
        for v in (0.75, 1.0):
            self.assertAlmostEqual(blocks.curve_gain(fit, v) / blocks.curve_gain(truth, v), 1.0,
                                   places=2)

    def test_lock_window_ends(self):
        vmid = 0.9
        fit = {"f0": 1.604e9, "kvco": 44e6, "centre": 0.98, "width": 0.28}
        calibration = {"vmid": vmid, "f_vmid": 1.604e9, "step": 9e6}
        points = blocks.lock_window(calibration, fit)
        self.assertAlmostEqual(blocks.curve_value(fit, vmid, points["low"]["vctrl"]), 1.5995e9, delta=1)
        self.assertAlmostEqual(blocks.curve_value(fit, vmid, points["high"]["vctrl"]), 1.6085e9, delta=1)
        self.assertLess(points["low"]["kvco"], points["high"]["kvco"])

    def test_unreachable_target_fails(self):
        fit = {"f0": 1.7e9, "kvco": 10e6, "centre": 0.9, "width": 0.3}
        with self.assertRaises(blocks.BenchError):
            blocks.solve_vctrl(fit, 0.9, 1.6e9)


class TrimTest(unittest.TestCase):
    """The logic's gm trim on amplitude tables against a 0.5 V threshold."""

    THRESHOLD = 0.5

    def trim(self, table):
        self.rounds = []

        def amplitudes_at(codes):
            self.rounds.append(list(codes))
            return {code: table[code] for code in codes}

        return blocks.trim_code(amplitudes_at, self.THRESHOLD)

    def rising(self, fell):
        """0.05 V a code, with the highest code under the threshold at fell."""
        return {code: self.THRESHOLD + 0.05 * (code - fell) - 0.01 for code in range(16)}

    def test_fall_and_margin(self):
        gm, fell, found = self.trim(self.rising(5))
        self.assertEqual((gm, fell), (8, 5))
        self.assertEqual(blocks.GM_MARGIN, 3)
        self.assertLess(found[5], self.THRESHOLD)
        self.assertGreaterEqual(found[6], self.THRESHOLD)

    def test_three_codes_a_round(self):
        for fell in range(15):
            self.trim(self.rising(fell))
            self.assertLessEqual(len(self.rounds), 3 if fell == 14 else 2)
            self.assertTrue(all(len(codes) <= 3 for codes in self.rounds))

    def test_margin_capped_at_the_top(self):
        self.assertEqual(self.trim(self.rising(12))[:2], (15, 12))
        self.assertEqual(self.trim(self.rising(13))[:2], (15, 13))
        self.assertEqual(self.trim(self.rising(14))[:2], (15, 14))
        self.assertEqual(self.rounds[-1], [15])

    def test_never_falling_fails(self):
        with self.assertRaisesRegex(blocks.BenchError, "every gm down to 0"):
            self.trim(self.rising(-1))
        self.assertEqual(self.trim(self.rising(0))[:2], (3, 0))

    def test_under_the_threshold_at_the_top_fails(self):
        with self.assertRaisesRegex(blocks.BenchError, "threshold at gm 15"):
            self.trim(self.rising(15))

    def test_two_codes_above_the_lowest_held(self):
        # the tt model's amplitude table, which first holds the threshold at gm 2
        table = {0: 0.180, 1: 0.376, 2: 0.572, 3: 0.638, 4: 0.659, 5: 0.681, 6: 0.702,
                 7: 0.724, 8: 0.729, 9: 0.734, 10: 0.739, 11: 0.744, 12: 0.749,
                 13: 0.754, 14: 0.759, 15: 0.764}
        lowest = min(code for code, amplitude in table.items() if amplitude >= self.THRESHOLD)
        gm, fell, _ = self.trim(table)
        self.assertEqual((lowest, fell, gm), (2, 1, 4))


class CalibrationTest(unittest.TestCase):
    """Calibration on a made-up oscillator: the bank of bank(), 40 MHz/V
    about vmid, 0.2 MHz less a gm code, and 0.22 V plus 0.05 V a gm code of
    swing against a 0.5 V threshold."""

    def setUp(self):
        self.runs = []
        self.swing = 0.22
        self.saved = blocks.vco_run
        blocks.vco_run = self.fake_run

    def tearDown(self):
        blocks.vco_run = self.saved

    def fake_run(self, corner, name, band, gm, vset):
        self.runs.append(name)
        frequency = bank(band) + 40e6 * (vset - 0.9) - 0.2e6 * gm
        amplitude = self.swing + 0.05 * gm
        steps = int(blocks.VCO_STOP / blocks.VCO_STEP)
        time = [index * blocks.VCO_STEP for index in range(steps + 1)]
        tp = [0.9 + amplitude * math.sin(2 * math.pi * frequency * moment) for moment in time]
        tn = [1.8 - value for value in tp]
        flat = lambda level: [level] * len(time)
        columns = [tp, tn, flat(1.4), flat(vset), flat(0.9), flat(1.4), flat(0.4)]
        columns += [flat(vset - 0.5)] * len(blocks.GATE_VECTORS)
        return time, columns

    def nearest_band(self, gm):
        return min(range(blocks.BANDS), key=lambda code: abs(bank(code) - 0.2e6 * gm - 1.6e9))

    def calibrate(self, from_lock):
        corner = blocks.Corner("tt", 1.8, 27, "", "", "")
        with ThreadPoolExecutor(max_workers=3) as pool:
            return blocks.calibrate(corner, pool, from_lock)

    def test_band_and_gm(self):
        calibration = self.calibrate(False)
        self.assertEqual((calibration["band"], calibration["gm"]), (self.nearest_band(8), 8))
        self.assertEqual(calibration["gm_fell"], 5)
        self.assertAlmostEqual(calibration["shift"] / -0.2e6, 1.0, places=3)
        self.assertIn("trim_top", self.runs)

    def test_runs_at_a_trimmed_gm_the_search_skipped(self):
        # the fall at gm 2 leaves gm 5, which the search never reads
        self.swing = 0.38
        calibration = self.calibrate(False)
        self.assertEqual((calibration["gm_fell"], calibration["gm"]), (2, 5))
        self.assertNotIn("trim05", self.runs)
        self.assertIn(f"near{calibration['trim_band']:02d}", self.runs)
        self.assertAlmostEqual(calibration["amplitudes"][5], 0.63, places=2)
        self.assertAlmostEqual(calibration["shift"] / -0.2e6, 1.0, places=3)
        self.assertEqual(calibration["band"], self.nearest_band(5))

    def test_from_lock_leaves_out_the_shift_alone(self):
        whole = self.calibrate(False)
        runs, self.runs = self.runs, []
        calibration = self.calibrate(True)
        self.assertEqual((calibration["band"], calibration["gm"]), (whole["band"], whole["gm"]))
        self.assertEqual(calibration["curve"], whole["curve"])
        self.assertEqual(calibration["shift"], 0.0)
        self.assertEqual(sorted(set(runs) - set(self.runs)), ["trim_top"])
        self.assertEqual(len(runs), len(self.runs) + 1)
        self.assertTrue(calibration["from_lock"])

    def test_fixtures_from_lock_hold_no_rails(self):
        corner = blocks.Corner("tt", 1.8, 27, "", "", "")
        points = {"target": {"vctrl": 0.8}}
        levels = blocks.fixture_levels(corner, 0.86, points, rails=False)
        self.assertEqual(sorted(levels), ["at_target", "hold_above", "hold_below", "vmid"])
        whole = blocks.fixture_levels(corner, 0.86, points)
        self.assertEqual(len(whole), len(levels) + 2 * len(blocks.RAIL_LEVELS))
        self.assertAlmostEqual(whole["high0"], 1.8 - blocks.RAIL_LEVELS[0])


class WaveformTest(unittest.TestCase):

    def test_fourier_of_a_cosine(self):
        time = [n * 1e-11 for n in range(3001)]
        value = [2e-6 * math.cos(2 * math.pi * 1e8 * t - 0.5) + 1e-6 for t in time]
        first = blocks.fourier(time, value, 1e8, 0.0, 30e-9)
        self.assertAlmostEqual(abs(first) / 2e-6, 1.0, places=3)
        self.assertAlmostEqual(cmath.phase(first), -0.5, places=3)

    def test_kick_charge(self):
        text, times = blocks.kick_source(10e-9, 4, 5e-9, 625e-12, 20e-15, 4e-12)
        values = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
        points = list(zip(values[0::2], values[1::2]))
        charge = sum(0.5 * (a[1] + b[1]) * (b[0] - a[0]) for a, b in zip(points, points[1:]))
        self.assertAlmostEqual(charge / 80e-15, 1.0, places=9)
        self.assertAlmostEqual((times[1] - times[0]) - 5e-9, 625e-12 / 4, places=18)

    def test_kicks_shared_between_runs(self):
        period, count = 625e-12, 6
        _, alone = blocks.kick_source(10e-9, count, 5e-9, period, 20e-15, 4e-12)
        phases = lambda times, spacing: sorted(
            round(((time - 10e-9) % spacing) / period * count, 6) for time in times)
        shared = []
        for run in range(3):
            _, times = blocks.kick_source(10e-9, count, 5e-9, period, 20e-15, 4e-12, 3, run)
            self.assertEqual(len(times), 2)
            self.assertAlmostEqual(times[1] - times[0] - 5e-9, 3 * period / count, places=18)
            shared += times
        self.assertEqual(phases(shared, 5e-9), phases(alone, 5e-9))
        self.assertEqual(phases(shared, 5e-9), [0.0, 1.0, 2.0, 3.0, 4.0, 5.0])

    def test_kick_run_ends_after_the_last_span(self):
        # each kick delays the tank by 1 ps, read back at every kick of the
        # run that holds the latest one
        period, delay = 1 / blocks.TANK_TARGET, 1e-12
        _, kicks = blocks.kick_source(blocks.KICK_START, blocks.KICKS, blocks.KICK_SPACING,
                                      period, blocks.KICK_CHARGE, blocks.KICK_WIDTH,
                                      blocks.KICK_RUNS, blocks.KICK_RUNS - 1)
        stop = blocks.kick_stop(kicks)
        time = [index * blocks.ISF_STEP for index in range(int(stop / blocks.ISF_STEP) + 1)]
        diff = [math.sin(2 * math.pi * (moment - delay * sum(kick < moment for kick in kicks))
                         / period) for moment in time]
        edges = crossings(time, diff, 0.0, "rise")
        found = noise.kick_response(edges, kicks, blocks.KICK_CHARGE, blocks.KICK_SETTLE,
                                    blocks.KICK_SPAN)
        self.assertEqual(len(found), len(kicks))
        for _, response in found:
            self.assertAlmostEqual(response / (-2 * math.pi * delay / period / blocks.KICK_CHARGE),
                                   1.0, places=2)

    def test_read_point(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write(" vdd i(vsup)\n 1.8 2e-4\n")
        try:
            self.assertEqual(blocks.read_point(handle.name)["i(vsup)"], 2e-4)
        finally:
            os.remove(handle.name)
        with self.assertRaises(blocks.BenchError):
            blocks.read_point(os.path.join(HERE, "cases", "wrdata_garbled.txt"))


class FilterFitTest(unittest.TestCase):

    def test_recovers_known_filter(self):
        truth = linloop.Filter(18e3, 65e-12, 0.6e-12, 2.5e-12, 2.0e-12, 9e3)
        samples = [(f, truth.impedance(f), truth.tuning(f))
                   for f in linloop.log_grid(1e5, 1e9, 10)]
        start = {"r1": 19.5e3, "c1": 64e-12, "c2": 0.5e-12, "c_var": 3e-12,
                 "c_gate": 2.4e-12, "r_gate": 2.3e3}
        values, rms = blocks.fit_filter(samples, start)
        self.assertLess(rms, 1e-3)
        fitted = linloop.Filter(**values)
        for frequency in (1e5, 2e6, 1e8):
            self.assertAlmostEqual(abs(fitted.tuning(frequency) / truth.tuning(frequency)), 1.0,
                                   places=2)


class ModelParameterTest(unittest.TestCase):

    def test_charge_gain(self):
        lock = {"up": 340e-6, "dn": 350e-6}
        self.assertAlmostEqual(blocks.charge_gain(lock, 414e-6), 1.2, places=9)
        self.assertAlmostEqual(blocks.charge_gain(lock, 276e-6), 0.8, places=9)

    def test_charge_gain_fails_without_current(self):
        with self.assertRaises(blocks.BenchError):
            blocks.charge_gain({"up": 340e-6, "dn": 350e-6}, -414e-6)
        with self.assertRaises(blocks.BenchError):
            blocks.charge_gain({"up": 0.0, "dn": 0.0}, 414e-6)
        with self.assertRaises(blocks.BenchError):
            blocks.charge_gain({"up": 340e-6, "dn": 350e-6}, 1.4e-3)

    def test_locked_at_moves_only_the_band(self):
        values = modelrun.read_parameters(os.path.join(HERE, "..", "model", "params_tt.txt"))
        moved = blocks.locked_at(values, 14, 15, 0.95)
        self.assertAlmostEqual(modelrun.tank_frequency(moved, 0.95, 14, 15) / 1.6e9, 1.0, places=9)
        self.assertEqual(moved["f_band_13"], values["f_band_13"])


class RunTest(unittest.TestCase):

    def setUp(self):
        self.saved = os.environ.pop("ALDRA_BLOCKS_JOBS", None)

    def tearDown(self):
        os.environ.pop("ALDRA_BLOCKS_JOBS", None)
        if self.saved is not None:
            os.environ["ALDRA_BLOCKS_JOBS"] = self.saved

    def test_job_count(self):
        self.assertEqual(blocks.job_count(), 6)
        os.environ["ALDRA_BLOCKS_JOBS"] = "2"
        self.assertEqual(blocks.job_count(), 2)
        for text in ("0", "two", ""):
            os.environ["ALDRA_BLOCKS_JOBS"] = text
            with self.assertRaises(blocks.BenchError):
                blocks.job_count()

    def test_each_deck_in_its_own_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = blocks.Corner("tt", 1.8, 27, folder, "", "")
            deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nset wr_vecnames\nop\n" \
                   "wrdata half.txt v(b)\n.endc\n.end\n"
            blocks.simulate(corner, "first", deck)
            blocks.simulate(corner, "second", deck.replace("1k\n.control", "3k\n.control"))
            first = blocks.read_point(blocks.path(corner, "first", "half.txt"))
            second = blocks.read_point(blocks.path(corner, "second", "half.txt"))
            self.assertAlmostEqual(first["v(b)"], 0.5, places=6)
            self.assertAlmostEqual(second["v(b)"], 0.75, places=6)

    def test_failed_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = blocks.Corner("tt", 1.8, 27, folder, "", "")
            with self.assertRaises(blocks.BenchError):
                blocks.simulate(corner, "broken", "* broken\nv1 a 0 1\nx1 a nowhere\n.op\n.end\n")

    def test_budget_needs_the_noise_runs(self):
        with self.assertRaises(blocks.BenchError):
            blocks.evaluate(None, {"values": {}, "points": {}})


if __name__ == "__main__":
    unittest.main()
