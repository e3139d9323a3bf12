# ==============================================================================
# waveform.py           Transient data, edges and averages
# ==============================================================================

import math


class WaveformError(ValueError):
    pass


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read a file written by `wrdata` with wr_singlescale and wr_vecnames set.

    Returns the time column and one list for each requested vector.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if not lines:
        raise WaveformError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise WaveformError(f"{path}: first column is {header[0]!r}, not time")
    columns = []
    for name in names:
        if name.lower() not in header:
            raise WaveformError(f"{path}: no vector {name!r} in {header}")
        columns.append(header.index(name.lower()))

    time = []
    values = [[] for _ in names]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {row}") from None
        if any(math.isnan(x) or math.isinf(x) for x in numbers):
            raise WaveformError(f"{path}:{number}: nan or inf")
        if time and numbers[0] < time[-1]:
            raise WaveformError(f"{path}:{number}: time goes backwards")
        time.append(numbers[0])
        for slot, column in enumerate(columns):
            values[slot].append(numbers[column])
    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    return time, values


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Times at which value crosses level, by linear interpolation.

    edge is "rise" or "fall". A sample exactly on the level counts once.
    """
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge must be rise or fall, not {edge!r}")
    if len(time) != len(value):
        raise WaveformError("time and value differ in length")
    found = []
    for index in range(1, len(time)):
        before = value[index - 1] - level
        after = value[index] - level
        if edge == "rise":
            hit = before < 0 <= after
        else:
            hit = before > 0 >= after
        if hit:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


# ------------------------------------------------------------------------------
# Averages
# ------------------------------------------------------------------------------

def segments(time, value, start, stop):
    """Each sample interval clipped to [start, stop], as (left, right, value at
    left, value at right) with the signal taken as straight between samples."""
    for index in range(1, len(time)):
        left = max(time[index - 1], start)
        right = min(time[index], stop)
        if right <= left:
            continue
        slope = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
        yield (left, right, value[index - 1] + slope * (left - time[index - 1]),
               value[index - 1] + slope * (right - time[index - 1]))


def average(time, value, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the data")
    total = 0.0
    for left, right, at_left, at_right in segments(time, value, start, stop):
        total += 0.5 * (at_left + at_right) * (right - left)
    return total / (stop - start)
