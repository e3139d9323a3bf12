# ==============================================================================
# noise.py              Phase noise sources and the jitter budget
# ==============================================================================

import bisect
import math

from aldra.fitting import solve
from aldra.linloop import DIVIDE, OUTPUT, log_grid

BOLTZMANN = 1.380649e-23
REFERENCE = 100e6
CARRIER = REFERENCE * DIVIDE * OUTPUT
BAND = (10e3, 50e6)

# The reference is taken to be a 100 MHz crystal oscillator with -130 dBc/Hz at
# 10 kHz, falling 10 dB a decade to a -155 dBc/Hz floor. This is an assumption
# of the budget, not a measurement.
REFERENCE_AT_10K = -130.0
REFERENCE_FLOOR = -155.0

# The supply is taken to be a quiet LDO output, 30 nV/rtHz (9.5 uV rms from
# 10 Hz to 100 kHz), white over the whole band, which reaches the tank through
# the oscillator's pushing. This is an assumption of the budget, not a
# measurement.
SUPPLY_DENSITY = 30e-9        # V/rtHz
SUPPLY_SHARE   = 0.3e-12      # s rms, the supply's part of the jitter limit

# Each source of the budget, in the order printed, with its printed name
SOURCES = {
    "oscillator": "oscillator",
    "gate_bias":  "gate bias",
    "pump":       "pump",
    "r1":         "R1",
    "reference":  "reference",
    "dividers":   "dividers",
    "buffers":    "buffers",
    "supply":     "supply",
}


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def dbc_to_phase(dbc):
    """Single-sided phase PSD (rad^2/Hz) from L(f) in dBc/Hz."""
    return 2.0 * 10.0 ** (dbc / 10.0)


def reference_phase(offset):
    return dbc_to_phase(10.0 * math.log10(10.0 ** (REFERENCE_AT_10K / 10.0) * 1e4 / offset
                                          + 10.0 ** (REFERENCE_FLOOR / 10.0)))


def white_jitter_phase(sigma, clock):
    """Single-sided phase PSD of edges with white timing jitter sigma (s rms)."""
    if sigma < 0 or clock <= 0:
        raise NoiseError("jitter and clock must be positive")
    return 2.0 * (2.0 * math.pi * clock) ** 2 * sigma ** 2 / clock


def interpolator(frequencies, values):
    """Log-log interpolation of a positive spectrum, flat beyond its ends."""
    if len(frequencies) < 2 or len(frequencies) != len(values):
        raise NoiseError("a spectrum needs at least two points")
    if any(value <= 0 for value in values) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise NoiseError("a spectrum needs rising frequencies and positive values")
    logs = [math.log(f) for f in frequencies]
    levels = [math.log(v) for v in values]

    def spectrum(frequency):
        x = math.log(frequency)
        if x <= logs[0]:
            return values[0]
        if x >= logs[-1]:
            return values[-1]
        index = bisect.bisect_right(logs, x)
        share = (x - logs[index - 1]) / (logs[index] - logs[index - 1])
        return math.exp(levels[index - 1] + share * (levels[index] - levels[index - 1]))

    return spectrum


# ------------------------------------------------------------------------------
# Oscillator from its impulse sensitivity
# ------------------------------------------------------------------------------

def kick_response(edges, kicks, charge, settle, span):
    """Phase shift per charge (rad/C) of each kick, and the tank phase it hit.

    edges are the rising zero crossings of the tank's differential voltage,
    kicks the times of short charge pulses into one tank node. The edges in
    span before each kick and from settle after it to span later are fitted by
    straight lines, and the shift is read between the lines at the kick.
    """
    if charge == 0:
        raise NoiseError("the kick charge is zero")
    found = []
    for kick in kicks:
        before = [edge for edge in edges if kick - span <= edge < kick]
        after = [edge for edge in edges if kick + settle <= edge < kick + settle + span]
        if len(before) < 3 or len(after) < 3:
            raise NoiseError(f"too few tank edges around the kick at {kick:g} s")
        first = edges.index(before[0])
        late = edges.index(after[0])
        slope_before, offset_before = _line([(first + n, t) for n, t in enumerate(before)])
        slope_after, offset_after = _line([(late + n, t) for n, t in enumerate(after)])
        period = slope_before
        index = (kick - offset_before) / period
        shift = (slope_after * index + offset_after) - kick
        phase = 2.0 * math.pi * (index - math.floor(index))
        found.append((phase, -2.0 * math.pi * shift / period / charge))
    return sorted(found)


def _line(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def fourier_fit(samples, order=4):
    """Coefficients (a0, [(a1, b1), ...]) of a short Fourier series through
    (phase, value) samples, by least squares."""
    if len(samples) < 2 * order + 1:
        raise NoiseError(f"{len(samples)} samples for a series of order {order}")
    basis = lambda phase: [1.0] + [f(n * phase) for n in range(1, order + 1)
                                   for f in (math.cos, math.sin)]
    rows = [basis(phase) for phase, _ in samples]
    size = len(rows[0])
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, (_, value) in zip(rows, samples)) for i in range(size)]
    solution = solve(normal, right)
    return solution[0], [(solution[1 + 2 * n], solution[2 + 2 * n]) for n in range(order)]


def fourier_value(coefficients, phase):
    constant, pairs = coefficients
    return constant + sum(a * math.cos((n + 1) * phase) + b * math.sin((n + 1) * phase)
                          for n, (a, b) in enumerate(pairs))


def oscillator_phase(sensitivity, sources):
    """Single-sided tank phase PSD, rad^2/Hz, as a function of offset.

    sensitivity is a Fourier series of the phase shift per charge for one
    tank node. sources is a list of (phase, white, excess) at bias points of
    the cycle, with white the node's noise current density (A^2/Hz) far above
    the flicker corner and excess(f) the density above it at f. The other
    node is its mirror half a cycle later.
    """
    if not sources:
        raise NoiseError("no noise bias points")
    count = len(sources)
    weights = [fourier_value(sensitivity, phase) for phase, _, _ in sources]
    white = 2.0 * sum(k * k * s for k, (_, s, _) in zip(weights, sources)) / count

    def spectrum(offset):
        slow = sum(k * math.sqrt(max(excess(offset), 0.0))
                   for k, (_, _, excess) in zip(weights, sources)) / count
        return (white + 2.0 * slow * slow) / (2.0 * math.pi * offset) ** 2

    return spectrum


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def gate_phase(gate, kvco):
    """Tank phase PSD (rad^2/Hz) from the noise voltage density gate(f)
    (V^2/Hz) across the varactor, which moves the tank by kvco (Hz/V)."""
    if kvco <= 0:
        raise NoiseError("kvco must be positive")
    return lambda offset: kvco ** 2 * gate(offset) / offset ** 2


def supply_phase(density, pushing):
    """Tank phase PSD (rad^2/Hz) from white supply noise of density (V/rtHz)
    through the pushing (Hz/V), of either sign."""
    if not density > 0 or not math.isfinite(density):
        raise NoiseError("the supply noise density must be positive")
    if not math.isfinite(pushing):
        raise NoiseError("the pushing is not a number")
    level = (pushing * density) ** 2
    return lambda offset: level / offset ** 2


def output_sources(loop, reference, pump, resistor, oscillator, divider, buffers, gate=None,
                   supply=None):
    """Output phase PSD of each source, as functions of offset.

    reference and divider are phase PSDs at the reference rate, pump is the
    pump's noise current (A^2/Hz) averaged over the cycle, resistor the noise
    voltage of R1 (V^2/Hz), oscillator the tank phase PSD and buffers the
    phase PSD the output path adds at the output. gate and supply, where
    given, are the tank phase PSDs that the varactor's gate bias and the
    supply add, each kept apart from the tank's own. The keys are those of
    SOURCES, in its order.
    """
    ratio = DIVIDE * OUTPUT
    through = lambda f: abs(loop.closed(f)) ** 2
    rejected = lambda f: abs(loop.error(f)) ** 2
    gain = 2.0 * math.pi / loop.icp

    def resistor_output(f):
        moved = 2.0 * math.pi * loop.kvco * loop.filter.tuning(f) * loop.filter.branch(f)
        return OUTPUT ** 2 * resistor(f) * abs(moved / (2j * math.pi * f)) ** 2 * rejected(f)

    sources = {
        "oscillator": lambda f: OUTPUT ** 2 * oscillator(f) * rejected(f),
        "gate_bias": None if gate is None else lambda f: OUTPUT ** 2 * gate(f) * rejected(f),
        "pump": lambda f: ratio ** 2 * pump(f) * gain ** 2 * through(f),
        "r1": resistor_output,
        "reference": lambda f: ratio ** 2 * reference(f) * through(f),
        "dividers": lambda f: ratio ** 2 * divider(f) * through(f),
        "buffers": buffers,
        "supply": None if supply is None else lambda f: OUTPUT ** 2 * supply(f) * rejected(f),
    }
    return {name: spectrum for name, spectrum in sources.items() if spectrum is not None}


def supply_limit(density, part, share=SUPPLY_SHARE):
    """Supply noise density that gives the supply's part of the jitter the
    share, from its part (s rms) at density. The part is linear in the
    density."""
    if not density > 0 or not part > 0:
        raise NoiseError("a supply limit needs a positive density and a positive part")
    return density * share / part


def integrate(spectrum, low=BAND[0], high=BAND[1], per_decade=200):
    grid = log_grid(low, high, per_decade)
    values = [spectrum(f) for f in grid]
    return sum(0.5 * (a + b) * (g - f) for f, g, a, b in zip(grid, grid[1:], values, values[1:]))


def jitter_budget(sources, carrier=CARRIER):
    """Integrated jitter (ps rms) of each source and of all, with shares in %."""
    variance = {name: integrate(spectrum) for name, spectrum in sources.items()}
    total = sum(variance.values())
    if not total > 0:
        raise NoiseError("no noise in the band")
    scale = 1e12 / (2.0 * math.pi * carrier)
    return {
        "jitter_ps": math.sqrt(total) * scale,
        "parts_ps": {name: math.sqrt(value) * scale for name, value in variance.items()},
        "shares_pct": {name: 100.0 * value / total for name, value in variance.items()},
    }


def phase_noise_table(sources, low=BAND[0], high=BAND[1], per_decade=10):
    """Rows of offset and single-sideband phase noise (dBc/Hz) of each source
    and of their sum, over the jitter band. A source with no density anywhere
    in the band (a divider counted as noiseless, say) is left out."""
    grid = log_grid(low, high, per_decade)
    values = {name: [spectrum(offset) for offset in grid] for name, spectrum in sources.items()}
    if any(value < 0 for column in values.values() for value in column):
        raise NoiseError("a source has a negative density")
    names = [name for name, column in values.items() if all(value > 0 for value in column)]
    if any(any(column) for name, column in values.items() if name not in names):
        raise NoiseError("a source is zero over part of the band only")
    if not names:
        raise NoiseError("no source has noise in the band")
    rows = []
    for index, offset in enumerate(grid):
        column = [values[name][index] for name in names]
        levels = [10.0 * math.log10(value / 2.0) for value in column + [sum(column)]]
        rows.append((offset, levels))
    return names + ["total"], rows


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def reference_spur_dbc(ripple_current, tuning_impedance, kvco, reference=REFERENCE):
    """Spur at the reference offset from the output, dBc.

    ripple_current is the peak amplitude of the pump current's component at
    the reference rate, tuning_impedance the varactor voltage per ampere
    there, kvco the tank gain (Hz/V). Narrowband FM gives beta / 2.
    """
    if reference <= 0:
        raise NoiseError("the reference must be positive")
    deviation = OUTPUT * kvco * abs(tuning_impedance) * abs(ripple_current)
    if deviation <= 0:
        raise NoiseError("no ripple at the reference rate")
    return 20.0 * math.log10(deviation / (2.0 * reference))
