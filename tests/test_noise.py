# ==============================================================================
# test_noise.py         Tests of the noise sources and the jitter budget
# ==============================================================================

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra import linloop, noise

PERIOD = 625e-12


def tank_edges(count, shifts):
    """Rising edges of a steady tank, each shifted by the shifts (time, shift)
    that came before it."""
    edges = []
    for index in range(count):
        moment = index * PERIOD
        edges.append(moment + sum(shift for at, shift in shifts if at < moment))
    return edges


class SpectraTest(unittest.TestCase):

    def test_reference_at_10k(self):
        expected = 2 * (1e-13 + 10 ** -15.5)
        self.assertAlmostEqual(noise.reference_phase(1e4) / expected, 1.0, places=9)
        self.assertAlmostEqual(noise.reference_phase(1e9) / (2 * 10 ** -15.5), 1.0, places=2)

    def test_white_jitter_integrates_to_sigma(self):
        sigma, clock = 1e-12, 3.2e9
        variance = noise.white_jitter_phase(sigma, clock) * clock / 2
        self.assertAlmostEqual(math.sqrt(variance) / (2 * math.pi * clock), sigma, places=18)

    def test_interpolator(self):
        spectrum = noise.interpolator([1e3, 1e5], [1e-10, 1e-14])
        self.assertAlmostEqual(spectrum(1e4) / 1e-12, 1.0, places=9)
        with self.assertRaises(noise.NoiseError):
            noise.interpolator([1e3], [1e-10])
        with self.assertRaises(noise.NoiseError):
            noise.interpolator([1e3, 1e4], [1e-10, -1.0])


class KickTest(unittest.TestCase):

    def test_advance_and_delay(self):
        # A kick that moves the later edges 0.1 ps earlier advances the phase
        charge = 20e-15
        for shift in (-0.1e-12, 0.1e-12):
            kick = 40.25 * PERIOD
            edges = tank_edges(80, [(kick, shift)])
            found = noise.kick_response(edges, [kick], charge, settle=2e-9, span=5e-9)
            phase, sensitivity = found[0]
            self.assertAlmostEqual(phase, 0.5 * math.pi, places=6)
            self.assertAlmostEqual(sensitivity, -2 * math.pi * shift / PERIOD / charge,
                                   delta=1e-6 * abs(sensitivity))

    def test_too_few_edges_fail(self):
        with self.assertRaises(noise.NoiseError):
            noise.kick_response(tank_edges(4, []), [PERIOD], 1e-15, 2e-9, 5e-9)

    def test_fourier_fit(self):
        shape = lambda phase: 0.3 + 0.5 * math.cos(phase) - 0.2 * math.sin(2 * phase)
        samples = [(2 * math.pi * n / 24, shape(2 * math.pi * n / 24)) for n in range(24)]
        coefficients = noise.fourier_fit(samples)
        for phase in (0.1, 1.0, 4.0):
            self.assertAlmostEqual(noise.fourier_value(coefficients, phase), shape(phase), places=9)

    def test_oscillator_white(self):
        # Constant sensitivity k and white current s on each node give 2 k^2 s / w^2
        k, s = 1e9, 1e-22
        sensitivity = (k, [(0.0, 0.0)] * 4)
        sources = [(2 * math.pi * n / 12, s, lambda f: 0.0) for n in range(12)]
        spectrum = noise.oscillator_phase(sensitivity, sources)
        expected = 2 * k * k * s / (2 * math.pi * 1e6) ** 2
        self.assertAlmostEqual(spectrum(1e6) / expected, 1.0, places=9)


    def test_gate_phase(self):
        # 40 MHz/V and 1e-14 V^2/Hz give 40e6^2 * 1e-14 / f^2 rad^2/Hz
        spectrum = noise.gate_phase(lambda f: 1e-14, 40e6)
        self.assertAlmostEqual(spectrum(1e6) / 1.6e-11, 1.0, places=9)
        self.assertAlmostEqual(spectrum(2e6) / 4e-12, 1.0, places=9)

    def test_gate_phase_needs_gain(self):
        with self.assertRaises(noise.NoiseError):
            noise.gate_phase(lambda f: 1e-14, 0.0)


class BudgetTest(unittest.TestCase):

    def test_white_output_source(self):
        loop = linloop.Loop(200e-6, 30e6, linloop.Filter(19.5e3, 64e-12, 3e-12))
        zero = lambda f: 1e-40
        level = noise.white_jitter_phase(1e-12, noise.CARRIER)
        sources = noise.output_sources(loop, zero, zero, zero, zero, zero, lambda f: level)
        budget = noise.jitter_budget(sources)
        expected = 1.0 * math.sqrt(2 * (noise.BAND[1] - noise.BAND[0]) / noise.CARRIER)
        self.assertAlmostEqual(budget["jitter_ps"] / expected, 1.0, places=3)
        self.assertGreater(budget["shares_pct"]["buffers"], 99.9)

    def test_reference_follows_loop(self):
        # In band the reference reaches the output 32 times larger in phase
        loop = linloop.Loop(200e-6, 30e6, linloop.Filter(19.5e3, 64e-12, 3e-12))
        zero = lambda f: 0.0
        sources = noise.output_sources(loop, lambda f: 1e-14, zero, zero, zero, zero, zero)
        self.assertAlmostEqual(sources["reference"](1e4) / (1024e-14), 1.0, places=2)
        self.assertLess(sources["reference"](50e6), 1e-2 * 1024e-14)

    def test_gate_kept_apart(self):
        # The gate's noise is rejected in band like the tank's and has a share of its own
        loop = linloop.Loop(200e-6, 30e6, linloop.Filter(19.5e3, 64e-12, 3e-12))
        zero = lambda f: 1e-40
        sources = noise.output_sources(loop, zero, zero, zero, zero, zero, zero,
                                       gate=lambda f: 1e-10)
        self.assertAlmostEqual(sources["gate_bias"](50e6) / 4e-10, 1.0, places=2)
        self.assertLess(sources["gate_bias"](1e4), 1e-4 * 4e-10)
        self.assertGreater(noise.jitter_budget(sources)["shares_pct"]["gate_bias"], 99.9)
        self.assertNotIn("gate_bias", noise.output_sources(loop, zero, zero, zero, zero, zero, zero))

    def test_every_source_named_in_order(self):
        loop = linloop.Loop(200e-6, 30e6, linloop.Filter(19.5e3, 64e-12, 3e-12))
        zero = lambda f: 1e-40
        sources = noise.output_sources(loop, zero, zero, zero, zero, zero, zero, gate=zero,
                                       supply=zero)
        self.assertEqual(list(sources), list(noise.SOURCES))

    def test_supply_through_a_slow_loop(self):
        # With the loop far below the band, 1 uV/rtHz and 30 MHz/V give
        # 2 x 30 Hz/rtHz at the output and 60 sqrt(1/10k - 1/50M) / (2 pi 3.2 GHz)
        loop = linloop.Loop(1e-9, 30e6, linloop.Filter(19.5e3, 64e-12, 3e-12))
        zero = lambda f: 1e-40
        expected = 60 * math.sqrt(1 / noise.BAND[0] - 1 / noise.BAND[1]) / (2 * math.pi * noise.CARRIER)
        for pushing in (30e6, -30e6):
            sources = noise.output_sources(loop, zero, zero, zero, zero, zero, zero,
                                           supply=noise.supply_phase(1e-6, pushing))
            part = noise.jitter_budget(sources)["parts_ps"]["supply"] * 1e-12
            self.assertAlmostEqual(part / expected, 1.0, delta=0.02)

    def test_supply_part_is_rejected_in_band(self):
        loop = linloop.Loop(200e-6, 30e6, linloop.Filter(19.5e3, 64e-12, 3e-12))
        zero = lambda f: 1e-40
        supply = noise.supply_phase(50e-9, 35e6)
        self.assertAlmostEqual(supply(1e6) / (35e6 * 50e-9 / 1e6) ** 2, 1.0, places=9)
        sources = noise.output_sources(loop, zero, zero, zero, zero, zero, zero, supply=supply)
        self.assertLess(sources["supply"](1e4), 1e-3 * 4 * supply(1e4))

    def test_supply_limit(self):
        self.assertAlmostEqual(noise.supply_limit(50e-9, 0.1e-12) / 150e-9, 1.0, places=9)
        self.assertAlmostEqual(noise.supply_limit(50e-9, 0.6e-12) / 25e-9, 1.0, places=9)
        for density, part in ((0.0, 0.1e-12), (50e-9, 0.0), (50e-9, -0.1e-12)):
            with self.assertRaises(noise.NoiseError):
                noise.supply_limit(density, part)

    def test_missing_supply_input_fails(self):
        for density, pushing in ((0.0, 30e6), (-1e-9, 30e6), (float("nan"), 30e6),
                                 (50e-9, float("nan"))):
            with self.assertRaises(noise.NoiseError):
                noise.supply_phase(density, pushing)

    def test_empty_budget_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.jitter_budget({"none": lambda f: 0.0})


class TableTest(unittest.TestCase):

    def test_known_levels_and_total(self):
        # 2e-10 rad^2/Hz is -100 dBc/Hz; two unequal sources in both orders
        for order in (("flat", "slope"), ("slope", "flat")):
            spectra = {"flat": lambda f: 2e-10, "slope": lambda f: 2e-10 * (1e6 / f) ** 2}
            names, rows = noise.phase_noise_table({name: spectra[name] for name in order})
            self.assertEqual(names, list(order) + ["total"])
            offset, levels = min(rows, key=lambda row: abs(row[0] - 1e6))
            self.assertLess(abs(offset / 1e6 - 1), 0.01)
            by_name = dict(zip(names, levels))
            slope = -100.0 + 20 * math.log10(1e6 / offset)
            self.assertAlmostEqual(by_name["flat"], -100.0, places=6)
            self.assertAlmostEqual(by_name["slope"], slope, places=6)
            self.assertAlmostEqual(by_name["total"],
                                   10 * math.log10(10 ** -10 + 10 ** (slope / 10)), places=6)
            low = dict(zip(names, rows[0][1]))
            self.assertAlmostEqual(low["slope"] - low["flat"], 40.0, places=6)

    def test_silent_source_is_left_out(self):
        names, rows = noise.phase_noise_table({"dead": lambda f: 0.0, "flat": lambda f: 2e-10})
        self.assertEqual(names, ["flat", "total"])
        self.assertAlmostEqual(rows[0][1][1], -100.0, places=6)

    def test_missing_or_garbled_source_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.phase_noise_table({})
        with self.assertRaises(noise.NoiseError):
            noise.phase_noise_table({"dead": lambda f: 0.0})
        with self.assertRaises(noise.NoiseError):
            noise.phase_noise_table({"flat": lambda f: 2e-10, "negative": lambda f: -1e-12})
        with self.assertRaises(noise.NoiseError):
            noise.phase_noise_table({"flat": lambda f: 2e-10,
                                     "partial": lambda f: 1e-12 if f < 1e6 else 0.0})


class SpurTest(unittest.TestCase):

    def test_known_spur(self):
        # 2 x 10 MHz/V x 1 kohm x 1 uA = 20 kHz deviation, beta / 2 = 1e-4
        self.assertAlmostEqual(noise.reference_spur_dbc(1e-6, 1e3, 1e7), -80.0, places=6)
        self.assertAlmostEqual(noise.reference_spur_dbc(2e-6, 1e3, 1e7), -80.0 + 20 * math.log10(2),
                               places=6)

    def test_no_ripple_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.reference_spur_dbc(0.0, 1e3, 1e7)


if __name__ == "__main__":
    unittest.main()
