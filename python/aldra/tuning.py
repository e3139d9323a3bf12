# ==============================================================================
# tuning.py             Oscillator frequency, bands and gain
# ==============================================================================

import cmath
import math

from aldra.waveform import WaveformError, average, crossings, segments


class TuningError(WaveformError):
    pass


# ------------------------------------------------------------------------------
# One transient
# ------------------------------------------------------------------------------

def frequency(time, diff, start, min_cycles=8):
    """Frequency of diff from its rising zero crossings after start.

    The count of whole cycles between the first and the last crossing is
    divided by the time between them.
    """
    edges = [edge for edge in crossings(time, diff, 0.0, "rise") if edge >= start]
    cycles = len(edges) - 1
    if cycles < min_cycles:
        raise TuningError(f"{cycles} cycles after {start:g} s, at least {min_cycles} needed")
    return cycles / (edges[-1] - edges[0]), edges[0], edges[-1]


def peak_amplitude(time, value, start, stop):
    """Largest excursion of value above its own average over [start, stop]."""
    mean = average(time, value, start, stop)
    inside = [v for t, v in zip(time, value) if start <= t <= stop]
    if not inside:
        raise TuningError(f"no samples between {start:g} and {stop:g} s")
    return max(inside) - mean


def harmonic(time, value, fundamental, start, stop, order):
    """Peak amplitude of one harmonic of value over [start, stop].

    The window must hold a whole number of fundamental periods, as the
    crossings that frequency() returns do.
    """
    if fundamental <= 0 or order < 1:
        raise TuningError("fundamental and order must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise TuningError(f"window {start:g} to {stop:g} s lies outside the data")
    omega = 2 * math.pi * fundamental * order
    total = 0j
    for left, right, at_left, at_right in segments(time, value, start, stop):
        total += 0.5 * (at_left * cmath.exp(-1j * omega * left)
                        + at_right * cmath.exp(-1j * omega * right)) * (right - left)
    return 2 * abs(total) / (stop - start)


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def band_span(band):
    """Frequency span of a band given as (f at the low vctrl, f at the high vctrl).

    A higher vctrl must give a higher frequency, as the pump expects.
    """
    low, high = band
    if not high > low:
        raise TuningError(f"band falls from {low:g} to {high:g} Hz as vctrl rises")
    return high - low


def overlap_pct(band, other):
    """Shared range of two bands over the smaller of their spans, in percent."""
    shared = min(band[1], other[1]) - max(band[0], other[0])
    return 100.0 * shared / min(band_span(band), band_span(other))


def worst_overlap(bands):
    """Least overlap of adjacent bands, and the lower code of that pair."""
    if len(bands) < 2:
        raise TuningError("overlap needs at least two bands")
    worst = None
    for code in range(len(bands) - 1):
        share = overlap_pct(bands[code], bands[code + 1])
        if worst is None or share < worst[0]:
            worst = (share, code)
    return worst


def largest_step(bands):
    """Largest distance between the centres of adjacent bands."""
    if len(bands) < 2:
        raise TuningError("a step needs at least two bands")
    centres = [0.5 * (low + high) for low, high in bands]
    return max(abs(centres[code + 1] - centres[code]) for code in range(len(bands) - 1))


def nearest_band(bands, target):
    """Code of the band whose centre lies nearest the target frequency."""
    if not bands:
        raise TuningError("no bands")
    distances = [abs(0.5 * (low + high) - target) for low, high in bands]
    return distances.index(min(distances))


def gain(f_low, f_high, v_low, v_high):
    """Tuning gain between two control voltages, in Hz/V."""
    if not v_high > v_low:
        raise TuningError(f"control voltages {v_low:g} and {v_high:g} V are not in order")
    return (f_high - f_low) / (v_high - v_low)


# ------------------------------------------------------------------------------
# Amplitude trim
# ------------------------------------------------------------------------------

def trim_code(amplitude_at, threshold, top=15):
    """Lowest gm code whose amplitude reaches the threshold, by bisection.

    amplitude_at(code) runs the oscillator at that code. The amplitude is
    taken to rise with the code, as the source switches only add current.
    """
    if amplitude_at(top) < threshold:
        raise TuningError(f"amplitude stays below {threshold:g} V at the largest code {top}")
    low, high = -1, top
    while high - low > 1:
        middle = (low + high) // 2
        if amplitude_at(middle) >= threshold:
            high = middle
        else:
            low = middle
    return high
