# ==============================================================================
# loopmeas.py           Lock and power figures of a loop run
# ==============================================================================

from aldra.waveform import WaveformError, average, crossings


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, period):
    """fb edge time minus its reference edge time, for each reference edge.

    Each fb edge is paired with the nearest reference edge. A reference edge
    with no fb edge within half a period, or with two, is a slip and gives
    None in its place.
    """
    if period <= 0:
        raise WaveformError("period must be positive")
    errors = []
    for ref in ref_edges:
        near = [fb - ref for fb in fb_edges if abs(fb - ref) < 0.5 * period]
        errors.append(near[0] if len(near) == 1 else None)
    return errors


def lock_figures(ref_edges, fb_edges, period, cycles=20, tolerance=50e-12):
    """Lock over the last `cycles` reference edges that have a whole period after them.

    Returns locked (1 or 0) and the largest phase error in ps (the error of
    largest magnitude, with its sign).
    """
    if not fb_edges:
        raise WaveformError("no fb edge")
    last = fb_edges[-1] + 0.5 * period
    usable = [ref for ref in ref_edges if ref + 0.5 * period <= last]
    if len(usable) < cycles:
        raise WaveformError(f"{len(usable)} reference edges, {cycles} needed")
    errors = phase_errors(usable[-cycles:], fb_edges, period)

    if any(error is None for error in errors):
        return {"locked": 0, "worst_error_ps": float("nan")}
    worst = max(errors, key=abs)
    return {
        "locked": 1 if abs(worst) <= tolerance else 0,
        "worst_error_ps": worst * 1e12,
    }


# ------------------------------------------------------------------------------
# Phase step
# ------------------------------------------------------------------------------

def step_figures(errors, period, tolerance=50e-12):
    """Overshoot and settling of the phase errors from the stepped reference edge on.

    errors[0] is the error at the step. The overshoot is the largest error of
    the sign opposite to it, or zero. settle_ns runs from the step to the
    first edge after which every error stays within tolerance, and is nan
    when the last edge is still outside.
    """
    if len(errors) < 2:
        raise WaveformError("a step response needs two edges or more")
    if any(error is None for error in errors):
        raise WaveformError("a cycle slipped after the step")
    first = errors[0]
    if first == 0:
        raise WaveformError("no phase error at the step")
    sign = 1 if first > 0 else -1
    overshoot = max(0.0, max(-sign * error for error in errors))
    outside = [index for index, error in enumerate(errors) if abs(error) > tolerance]
    if not outside:
        settle = 0.0
    elif outside[-1] == len(errors) - 1:
        settle = float("nan")
    else:
        settle = (outside[-1] + 1) * period
    return {
        "overshoot_ps": overshoot * 1e12,
        "overshoot_pct": 100 * overshoot / abs(first),
        "settle_ns": settle * 1e9,
    }


def step_error_pct(measured, modelled, step):
    """Largest difference of two step responses, in percent of the smaller of
    the step and the measured error at the handover (measured[0]).

    Both lists hold one phase error per reference cycle from the handover on.
    """
    if not measured or len(measured) != len(modelled):
        raise WaveformError(f"{len(measured)} measured and {len(modelled)} modelled cycles")
    if any(error is None for error in list(measured) + list(modelled)):
        raise WaveformError("a cycle slipped in one of the step responses")
    scale = min(abs(step), abs(measured[0]))
    if scale == 0:
        raise WaveformError("the step or the error at the handover is zero")
    worst = max(abs(a - b) for a, b in zip(measured, modelled))
    return 100 * worst / scale


def disturbance_figures(edges, errors, at, period, tolerance=10e-12, before=5, final=10):
    """Phase excursion and settling after a disturbance at time `at`.

    errors[i] belongs to reference edge edges[i]. The excursion is the error
    of largest distance from the mean of the `before` cycles ahead of the
    disturbance, with its sign. settle_ns runs from the disturbance to the
    first edge after which every error stays within tolerance of the mean of
    the last `final` cycles, and is nan when the last edge is still outside.
    """
    if len(edges) != len(errors):
        raise WaveformError("edges and errors differ in length")
    ahead = [error for edge, error in zip(edges, errors) if at - before * period <= edge < at]
    after = [(edge, error) for edge, error in zip(edges, errors) if edge >= at]
    if len(ahead) < before or len(after) < final + 1:
        raise WaveformError(f"{len(ahead)} cycles before and {len(after)} after the "
                            f"disturbance, {before} and {final + 1} needed")
    if None in ahead or any(error is None for _, error in after):
        raise WaveformError("a cycle slipped around the disturbance")
    base = sum(ahead) / len(ahead)
    end = sum(error for _, error in after[-final:]) / final
    excursion = max((error - base for _, error in after), key=abs)
    outside = [index for index, (_, error) in enumerate(after) if abs(error - end) > tolerance]
    if not outside:
        settle = 0.0
    elif outside[-1] == len(after) - 1:
        settle = float("nan")
    else:
        settle = after[outside[-1] + 1][0] - at
    return {
        "excursion_ps": excursion * 1e12,
        "settle_ns": settle * 1e9,
        "shift_ps": (end - base) * 1e12,
    }


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def power_mw(time, supply_current, vdd, start, stop):
    """Average supply power in mW; supply_current is the current drawn, in A."""
    if vdd <= 0:
        raise WaveformError("vdd must be positive")
    return vdd * average(time, supply_current, start, stop) * 1e3


# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------

def fit_quadratic(points, centre):
    """Least-squares f = f0 + k1 (v - centre) + k2 (v - centre)^2 over (v, f) points."""
    if len({vctrl for vctrl, _ in points}) < 3:
        raise WaveformError("an oscillator fit needs three distinct vctrl values")
    sums = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for vctrl, frequency in points:
        powers = [1.0, vctrl - centre, (vctrl - centre) ** 2]
        for row in range(3):
            right[row] += powers[row] * frequency
            for column in range(3):
                sums[row][column] += powers[row] * powers[column]

    # Gaussian elimination with partial pivoting
    matrix = [sums[row] + [right[row]] for row in range(3)]
    for pivot in range(3):
        best = max(range(pivot, 3), key=lambda row: abs(matrix[row][pivot]))
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        if matrix[pivot][pivot] == 0:
            raise WaveformError("oscillator fit is singular")
        for row in range(pivot + 1, 3):
            factor = matrix[row][pivot] / matrix[pivot][pivot]
            matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[pivot])]
    solution = [0.0] * 3
    for row in (2, 1, 0):
        known = sum(matrix[row][column] * solution[column] for column in range(row + 1, 3))
        solution[row] = (matrix[row][3] - known) / matrix[row][row]
    return tuple(solution)


def standin_fit(points, bias, frequency):
    """Fitted oscillator through (bias, frequency), with the slope and
    curvature of the three (bias, f) points nearest it, which must span it."""
    nearest = sorted(points, key=lambda point: abs(point[0] - bias))[:3]
    levels = [level for level, _ in nearest]
    if len(nearest) == 3 and not min(levels) <= bias <= max(levels):
        raise WaveformError(f"bias {bias:.4f} V lies outside the curve's points")
    _, k1, k2 = fit_quadratic(nearest, bias)
    return {"f0": frequency, "k1": k1, "k2": k2, "vcg0": bias}


# ------------------------------------------------------------------------------
# Ten-cycle transistor check
# ------------------------------------------------------------------------------

def value_at(time, values, moment):
    """Linear interpolation of a sampled signal."""
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment:g} s lies outside the data")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def ten_cycle_checks(ref_edges, fb_edges, tank_edges, time, vctrl, fb_start, period,
                     cycles, ratio):
    """Count and correction sign over `cycles` reference cycles from fb_start.

    count_ok: every fb period holds exactly `ratio` tank cycles, and every
    reference edge has exactly one fb edge. correction_ok: vctrl moved the way
    that slows fb when it leads and speeds it when it lags, and the phase error
    shrank.
    """
    window = [edge for edge in fb_edges
              if fb_start - 0.5 * period <= edge < fb_start + (cycles + 0.5) * period]
    if len(window) < 2:
        raise WaveformError("fewer than two fb edges in the check window")
    counts = [sum(1 for edge in tank_edges if first <= edge < second)
              for first, second in zip(window, window[1:])]
    refs = [edge for edge in ref_edges
            if fb_start - 0.5 * period <= edge < window[-1] + 0.5 * period]
    if len(refs) < 2:
        raise WaveformError("fewer than two reference edges in the check window")
    errors = phase_errors(refs, fb_edges, period)
    count_ok = (len(window) == cycles + 1 and all(count == ratio for count in counts)
                and None not in errors)

    before = value_at(time, vctrl, fb_start - 0.5 * period)
    after = value_at(time, vctrl, window[-1])
    step = after - before
    correction_ok = (count_ok and errors[0] != 0 and step * errors[0] > 0
                     and abs(errors[-1]) < abs(errors[0]))
    return {
        "count_ok": int(count_ok),
        "correction_ok": int(correction_ok),
        "vctrl_step_mv": step * 1e3,
        "first_error_ps": errors[0] * 1e12 if errors[0] is not None else float("nan"),
    }


# ------------------------------------------------------------------------------
# Clock output
# ------------------------------------------------------------------------------

def clock_figures(time, values, vdd, start, stop):
    """Frequency and swing of a clock over the whole cycles in [start, stop].

    Cycles run between rising crossings of vdd/2. swing_v is the smallest
    peak-to-peak of a cycle, and full_swing is 1 when every cycle falls below
    20 % and rises above 80 % of vdd.
    """
    if vdd <= 0:
        raise WaveformError("vdd must be positive")
    window = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(window) < 2:
        raise WaveformError("no clock data in the window")
    times = [t for t, _ in window]
    levels = [v for _, v in window]
    edges = crossings(times, levels, vdd / 2, "rise")
    if len(edges) < 3:
        raise WaveformError(f"{len(edges)} clock edges in the window, three needed")

    swings = []
    full = True
    for first, second in zip(edges, edges[1:]):
        cycle = [v for t, v in window if first <= t <= second]
        low, high = min(cycle), max(cycle)
        swings.append(high - low)
        full = full and low <= 0.2 * vdd and high >= 0.8 * vdd
    return {
        "frequency": (len(edges) - 1) / (edges[-1] - edges[0]),
        "swing_v": min(swings),
        "full_swing": int(full),
    }
