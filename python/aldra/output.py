# ==============================================================================
# output.py             Clock output figures and gm trim record
# ==============================================================================

import math

from aldra.tuning import harmonic
from aldra.waveform import WaveformError, crossings, segments


class TrimFailure(WaveformError):
    """The trim ran by its rule and did not succeed: amp_hi low at the top or at the end."""


# ------------------------------------------------------------------------------
# Measurement window
# ------------------------------------------------------------------------------

def tank_window(time, diff, stop, cycles):
    """The last `cycles` whole tank cycles that end at or before stop.

    diff is tp - tn. Returns the rising zero crossings that bound the window,
    every zero crossing inside it (the half cycles, which are the output
    cycles) and the tank frequency.
    """
    if cycles < 1:
        raise WaveformError("the window needs at least one tank cycle")
    rising = [edge for edge in crossings(time, diff, 0.0, "rise") if edge <= stop]
    if len(rising) < cycles + 1:
        raise WaveformError(f"{len(rising) - 1} tank cycles before {stop:g} s, {cycles} needed")
    first, last = rising[-cycles - 1], rising[-1]
    falling = [edge for edge in crossings(time, diff, 0.0, "fall") if first < edge < last]
    if len(falling) != cycles:
        raise WaveformError(f"{len(falling)} falling tank crossings in {cycles} cycles")
    bounds = sorted(rising[-cycles - 1:] + falling)
    return {"start": first, "stop": last, "bounds": bounds,
            "frequency": cycles / (last - first)}


# ------------------------------------------------------------------------------
# Clock figures
# ------------------------------------------------------------------------------

def duty_pct(time, value, level, start, stop):
    """Share of [start, stop] during which value lies above level, in percent."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the data")
    high = 0.0
    for left, right, at_left, at_right in segments(time, value, start, stop):
        at_left -= level
        at_right -= level
        if at_left >= 0 and at_right >= 0:
            high += right - left
        elif at_left > 0 or at_right > 0:
            share = max(at_left, at_right) / abs(at_right - at_left)
            high += share * (right - left)
    return 100.0 * high / (stop - start)


def line_ratio_db(time, value, tank, start, stop):
    """The tank-frequency line against its second harmonic, in dB.

    The window must hold whole tank cycles.
    """
    first = harmonic(time, value, tank, start, stop, 1)
    second = harmonic(time, value, tank, start, stop, 2)
    if second <= 1e-6 * first or second == 0:
        raise WaveformError("no second harmonic in the window")
    if first == 0:
        return -math.inf
    return 20 * math.log10(first / second)


def swing_figures(time, value, vdd, bounds):
    """Swing of each output cycle, the cycles being the spans between bounds.

    full_swing is 1 when every cycle reaches below 20 % and above 80 % of vdd.
    swing_v is the smallest peak-to-peak of a cycle.
    """
    if vdd <= 0:
        raise WaveformError("vdd must be positive")
    if len(bounds) < 2:
        raise WaveformError("swing needs at least one cycle")
    swings = []
    full = True
    for first, second in zip(bounds, bounds[1:]):
        cycle = [v for t, v in zip(time, value) if first <= t <= second]
        if not cycle:
            raise WaveformError(f"no samples between {first:g} and {second:g} s")
        low, high = min(cycle), max(cycle)
        swings.append(high - low)
        full = full and low <= 0.2 * vdd and high >= 0.8 * vdd
    return {"full_swing": int(full), "swing_v": min(swings)}


# ------------------------------------------------------------------------------
# gm trim record
# ------------------------------------------------------------------------------

def wait_cycles(settle):
    """Whole reference cycles that a gm step waits, longer than a settling in cycles.

    The trim acts on rising edges, so the wait is a whole number of cycles.
    """
    if not settle > 0 or math.isinf(settle):
        raise WaveformError(f"no settling time to wait over: {settle}")
    return math.floor(settle) + 1


def gm_readings(lines, tags):
    """Tag and (code, amp_hi volts) of each "TAG gm CODE amp_hi VOLTS" line in the log.

    Lines of any other form are skipped; one of this form with an unreadable
    number raises WaveformError.
    """
    for line in lines:
        words = line.split()
        if len(words) != 5 or words[0] not in tags or words[1] != "gm" or words[3] != "amp_hi":
            continue
        try:
            reading = (int(round(float(words[2]))), float(words[4]))
        except ValueError:
            raise WaveformError(f"garbled {words[0]} line: {line.strip()}") from None
        yield words[0], reading


def parse_trim(lines):
    """Readings of the trim from the deck's log, in order.

    Each reading is a line "trim gm CODE amp_hi VOLTS" or, for the code that
    the trim settles on, "final gm CODE amp_hi VOLTS".
    """
    readings = []
    final = None
    for tag, (code, level) in gm_readings(lines, ("trim", "final")):
        if tag == "trim":
            if final is not None:
                raise WaveformError("a trim reading follows the final code")
            readings.append((code, level))
        elif final is not None:
            raise WaveformError("two final codes in the log")
        else:
            final = (code, level)
    if not readings:
        raise WaveformError("no trim readings in the log")
    if final is None:
        raise WaveformError("no final code in the log")
    return readings, final


def check_trim(readings, final, vdd, margin, top=15):
    """Check a trim against the rule, and return the code where amp_hi fell.

    The trim starts at top with amp_hi high, steps down one code at a time
    while amp_hi stays high, and ends margin codes above the first code where
    amp_hi is low. amp_hi must be high at the final code. A trim that reaches
    gm 0 with amp_hi still high fails, as the logic's does. Returns the code
    where it fell.
    """
    middle = vdd / 2
    codes = [code for code, _ in readings]
    if codes[0] != top:
        raise WaveformError(f"the trim started at gm {codes[0]}, not {top}")
    if readings[0][1] < middle:
        raise TrimFailure(f"amp_hi is low at the largest gm {top}")
    if codes != list(range(top, top - len(codes), -1)):
        raise WaveformError(f"the trim did not step down one code at a time: {codes}")
    fell = None
    for index, (code, level) in enumerate(readings):
        if level < middle:
            if index != len(readings) - 1:
                raise WaveformError(f"the trim went on below gm {code}, where amp_hi fell")
            fell = code
    if fell is None and codes[-1] != 0:
        raise WaveformError(f"the trim stopped at gm {codes[-1]} with amp_hi high")
    if fell is None:
        raise TrimFailure("amp_hi is still high at gm 0, where the logic's trim fails")
    expected = min(fell + margin, top)
    if final[0] != expected:
        raise WaveformError(f"the trim ended at gm {final[0]}, the rule gives {expected}")
    if final[1] < middle:
        raise TrimFailure(f"amp_hi is low at the trimmed gm {final[0]}")
    return fell


# ------------------------------------------------------------------------------
# gm walk record
# ------------------------------------------------------------------------------

def parse_walk(lines, top, code):
    """Readings of a walk from top down to code, one code a step, in order.

    Each step gives a line "walk gm CODE amp_hi VOLTS", and the code held at
    the end gives "held gm CODE amp_hi VOLTS", the last reading returned.
    """
    if not 0 <= code <= top:
        raise WaveformError(f"no walk from gm {top} to gm {code}")
    readings = []
    held = None
    for tag, reading in gm_readings(lines, ("walk", "held")):
        if held is not None:
            raise WaveformError("a walk reading follows the held code")
        if tag == "held":
            held = reading
        else:
            readings.append(reading)
    if held is None:
        raise WaveformError("no held code in the log")
    readings.append(held)
    codes = [step for step, _ in readings]
    expected = list(range(top - 1, code, -1)) + [code]
    if codes != expected:
        raise WaveformError(f"the walk went through gm {codes}, not {expected}")
    return readings


def walk_fell(readings, vdd):
    """The first code of a walk at which amp_hi is low, or None."""
    for code, level in readings:
        if level < vdd / 2:
            return code
    return None
