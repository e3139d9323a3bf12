# ==============================================================================
# test_gate_bias.py     Varactor gate noise and gate settling
# ==============================================================================

import importlib.util
import math
import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "python"))

from aldra import blocks                                 # noqa: E402
from aldra.waveform import WaveformError                 # noqa: E402

SPEC = importlib.util.spec_from_file_location(
    "tank_bench", os.path.join(HERE, "..", "benches", "tank.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

US = 1e-6
FREQUENCIES = [1e3, 1e4, 1e5, 1e6]


def spectrum(*values):
    return list(FREQUENCIES), list(values)


# ------------------------------------------------------------------------------
# Gate noise
# ------------------------------------------------------------------------------

class GateDensityTest(unittest.TestCase):

    def test_largest_probe_at_each_frequency(self):
        first = spectrum(4e-18, 1e-18, 9e-18, 1e-18)
        second = spectrum(1e-18, 4e-18, 1e-18, 2e-18)
        for spectra in ((first, second), (second, first)):
            frequencies, density = blocks.gate_density(list(spectra))
            self.assertEqual(frequencies, FREQUENCIES)
            self.assertEqual(density, [4e-18, 4e-18, 9e-18, 2e-18])

    def test_probes_bound_every_split(self):
        # Two independent sources on the upper and lower gates: any split of
        # Kvco between them gives a density under the larger probe's
        upper, lower = 9e-18, 4e-18
        _, density = blocks.gate_density([spectrum(*[upper] * 4), spectrum(*[lower] * 4)])
        for share in (0.0, 0.3, 0.5, 0.8, 1.0):
            self.assertLessEqual(share ** 2 * upper + (1 - share) ** 2 * lower, density[0])

    def test_probe_list_is_needed(self):
        with self.assertRaises(blocks.BenchError):
            blocks.gate_density([spectrum(1e-18, 1e-18, 1e-18, 1e-18)])
        with self.assertRaises(blocks.BenchError):
            blocks.gate_density([])

    def test_other_sweep_fails(self):
        good = spectrum(1e-18, 1e-18, 1e-18, 1e-18)
        with self.assertRaises(blocks.BenchError):
            blocks.gate_density([good, ([1e3, 1e4, 2e5, 1e6], [1e-18] * 4)])
        with self.assertRaises(blocks.BenchError):
            blocks.gate_density([good, (FREQUENCIES[:3], [1e-18] * 3)])
        with self.assertRaises(blocks.BenchError):
            blocks.gate_density([good, (FREQUENCIES, [1e-18] * 3)])

    def test_negative_or_missing_density_fails(self):
        good = spectrum(1e-18, 1e-18, 1e-18, 1e-18)
        with self.assertRaises(blocks.BenchError):
            blocks.gate_density([good, spectrum(1e-18, -1e-18, 1e-18, 1e-18)])
        with self.assertRaises(blocks.BenchError):
            blocks.gate_density([spectrum(1e-18, float("nan"), 1e-18, 1e-18), good])

    def test_probes_cover_both_pairs_with_and_without_the_fixed_section(self):
        probes = blocks.GATE_PROBES
        self.assertEqual(len(probes), 4)
        with_fixed = [text for text in probes.values() if "gpf" in text]
        self.assertEqual(len(with_fixed), 2)
        for text in with_fixed:
            self.assertIn("- v(xvco.chf)", text)
        self.assertEqual(sum("v(xvco.xvar.gp)" in text for text in probes.values()), 2)
        self.assertEqual(sum("v(xvco.xvar.gpl)" in text for text in probes.values()), 2)
        for line in blocks.gate_probe_lines():
            self.assertRegex(line, r"^bprobe_\w+ probe_\w+ 0 v = ")


# ------------------------------------------------------------------------------
# Gate settling
# ------------------------------------------------------------------------------

def settling(levels, taus, ramp=1 * US, stop=150 * US, step=0.1 * US):
    """Exponential rise of each node from 0 after the ramp."""
    count = int(round(stop / step)) + 1
    time = [index * step for index in range(count)]
    columns = [[0.0 if t < ramp else level * (1 - math.exp(-(t - ramp) / tau)) for t in time]
               for level, tau in zip(levels, taus)]
    return time, columns


class GateSettleTest(unittest.TestCase):

    def test_exponential_settling(self):
        # 1.5 V with 4 us settles to 1 mV in 4 us * ln(1500)
        time, columns = settling([1.5], [4 * US])
        found = bench.gate_settle_time(time, columns, [1.5], 1 * US)
        self.assertAlmostEqual(found / (4 * US * math.log(1500)), 1.0, delta=0.01)

    def test_slowest_node_sets_the_time(self):
        time, columns = settling([1.5, 1.1], [4 * US, 6 * US])
        expected = 6 * US * math.log(1100)
        for order in ((0, 1), (1, 0)):
            found = bench.gate_settle_time(time, [columns[k] for k in order],
                                           [[1.5, 1.1][k] for k in order], 1 * US)
            self.assertAlmostEqual(found / expected, 1.0, delta=0.01)

    def test_settled_from_the_start(self):
        time, _ = settling([1.5], [4 * US])
        self.assertEqual(bench.gate_settle_time(time, [[1.5] * len(time)], [1.5], 1 * US), 0.0)

    def test_overshoot_counts(self):
        time, columns = settling([1.5], [4 * US])
        bumped = [v + (0.01 if 60 * US <= t < 70 * US else 0.0) for t, v in zip(time, columns[0])]
        found = bench.gate_settle_time(time, [bumped], [1.5], 1 * US)
        self.assertAlmostEqual(found, 69 * US, delta=0.2 * US)

    def test_unsettled_run_fails(self):
        time, columns = settling([1.5], [40 * US])
        with self.assertRaises(bench.BenchError):
            bench.gate_settle_time(time, columns, [1.5], 1 * US)

    def test_wrong_level_fails(self):
        time, columns = settling([1.5], [4 * US])
        with self.assertRaises(bench.BenchError):
            bench.gate_settle_time(time, columns, [1.52], 1 * US)

    def test_short_or_mismatched_input_fails(self):
        time, columns = settling([1.5], [4 * US], stop=15 * US)
        with self.assertRaises(bench.BenchError):
            bench.gate_settle_time(time, columns, [1.5], 1 * US)
        time, columns = settling([1.5, 1.1], [4 * US, 4 * US])
        with self.assertRaises(bench.BenchError):
            bench.gate_settle_time(time, columns, [1.5], 1 * US)
        with self.assertRaises(bench.BenchError):
            bench.gate_settle_time(time, [columns[0][:-5]], [1.5], 1 * US)


class GateFiguresTest(unittest.TestCase):

    LEVELS = [1.5, 1.1, 1.5, 1.5, 1.1, 1.1, 1.09]

    def write_run(self, folder, shifts="12.5 -30 1 1 -2 -2"):
        os.makedirs(os.path.join(folder, "gate_settle"))
        time, columns = settling(self.LEVELS, [4 * US] * 6 + [6 * US])
        with open(os.path.join(folder, "gate_settle", "gate_settle.txt"), "w") as handle:
            # the names that benches/gate_settle.sp writes; chf is a port of the varactor
            names = [f"v(xvar.{n})" for n in ("quiet_high", "quiet_low", "gp", "gn", "gpl", "gnl")]
            handle.write(" ".join(["time"] + names + ["v(chf)"]) + "\n")
            for index, moment in enumerate(time):
                handle.write(" ".join(f"{v:.9e}" for v in [moment] + [c[index] for c in columns])
                             + "\n")
        return ["settled " + " ".join(str(level) for level in self.LEVELS), f"shift {shifts}",
                "channel -5000"]

    def test_reads_run(self):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}):
            log = self.write_run(folder)
            settle, shift, channel = bench.gate_figures(log)
        # the channel is slowest: 1.09 V at 6 us
        self.assertAlmostEqual(settle / (6 * US * math.log(1090)), 1.0, delta=0.02)
        self.assertAlmostEqual(shift, 30e-6)
        self.assertAlmostEqual(channel, 5e-3)

    def test_garbled_or_missing_lines_fail(self):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}):
            log = self.write_run(folder)
            for broken in (log[:1] + log[2:], log[:2], [log[0], "shift 1 2 x 4 5 6", log[2]],
                           [log[0], "shift 1 2 3", log[2]], ["settled 1.5 1.1", *log[1:]]):
                with self.assertRaises(bench.BenchError):
                    bench.gate_figures(broken)

    def test_missing_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}):
            with self.assertRaises(WaveformError):
                bench.gate_figures(["settled 1.5 1.1 1.5 1.5 1.1 1.1 1.09", "shift 0 0 0 0 0 0",
                                    "channel 0"])


if __name__ == "__main__":
    unittest.main()
