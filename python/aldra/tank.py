# ==============================================================================
# tank.py               Varactor fit, push-push relation and tank figures
# ==============================================================================

import math
from collections import namedtuple

from aldra.waveform import WaveformError, average, crossings, read_wrdata


class TankError(WaveformError):
    pass


TanhFit = namedtuple("TanhFit", "c_center k alpha v0 rms")


# ------------------------------------------------------------------------------
# C-V fit
# ------------------------------------------------------------------------------

def _solve_linear(volts, caps, alpha, v0):
    """Least-squares c_center and k for a given alpha and v0, with the residual."""
    shape = [math.tanh(alpha * (v0 - v)) for v in volts]
    count = len(volts)
    sum_x = sum(shape)
    sum_xx = sum(x * x for x in shape)
    sum_y = sum(caps)
    sum_xy = sum(x * y for x, y in zip(shape, caps))
    det = count * sum_xx - sum_x * sum_x
    if det <= 0:
        return None
    k = (count * sum_xy - sum_x * sum_y) / det
    centre = (sum_y - k * sum_x) / count
    residual = sum((centre + k * x - y) ** 2 for x, y in zip(shape, caps))
    return centre, k, residual


def fit_tanh(volts, caps):
    """Fit C(V) = c_center + k tanh(alpha (v0 - V)), the form of the push-push paper.

    alpha and v0 are searched on a grid that is then refined twice around the
    best point; c_center and k follow by least squares at each point.
    """
    if len(volts) != len(caps) or len(volts) < 5:
        raise TankError("the fit needs at least five (V, C) points of equal count")
    if any(not math.isfinite(x) for x in list(volts) + list(caps)):
        raise TankError("the C-V data hold a value that is not finite")
    low, high = min(volts), max(volts)
    if high - low <= 0:
        raise TankError("the C-V data span no voltage")

    best = None
    alphas = [0.5 * step for step in range(1, 61)]
    centres = [low + (high - low) * step / 60 for step in range(61)]
    for refine in range(3):
        for alpha in alphas:
            for v0 in centres:
                solved = _solve_linear(volts, caps, alpha, v0)
                if solved and (best is None or solved[2] < best[4]):
                    best = (solved[0], solved[1], alpha, v0, solved[2])
        _, _, alpha, v0, _ = best
        alpha_step = alphas[1] - alphas[0]
        v0_step = centres[1] - centres[0]
        alphas = [max(alpha + alpha_step * (step - 10) / 10, 1e-3) for step in range(21)]
        centres = [v0 + v0_step * (step - 10) / 10 for step in range(21)]
    centre, k, alpha, v0, residual = best
    return TanhFit(centre, k, alpha, v0, math.sqrt(residual / len(volts)))


def tanh_capacitance(fit, volts):
    return fit.c_center + fit.k * math.tanh(fit.alpha * (fit.v0 - volts))


def effective_slope(fit, bias, swing, points=64):
    """Slope of C seen by a swing of this peak about the bias.

    It is the fundamental of C(bias + swing cos t) over the swing, which is what
    sets the second harmonic of the charge. A zero swing gives dC/dV at the bias.
    """
    if swing < 0:
        raise TankError(f"swing {swing:g} V is negative")
    if swing == 0:
        return -fit.k * fit.alpha / math.cosh(fit.alpha * (fit.v0 - bias)) ** 2
    total = 0.0
    for index in range(points):
        angle = 2 * math.pi * (index + 0.5) / points
        total += tanh_capacitance(fit, bias + swing * math.cos(angle)) * math.cos(angle)
    return 2 * total / points / swing


def coupling_ratio(c_couple, c_var):
    if c_couple <= 0 or c_var <= 0:
        raise TankError("coupling and varactor capacitances must be positive")
    return c_couple / (c_couple + c_var)


def tank_slope(fit, sections, amplitude):
    """alpha K referred to the tank node, summed over varactor sections.

    Each section is (c_couple, vgs): its coupling capacitor and the DC voltage
    from gate to channel. The gate sees r A of the tank swing, and the slope
    reaches the tank node multiplied by r^3.
    """
    if not sections:
        raise TankError("no varactor sections")
    total = 0.0
    for c_couple, vgs in sections:
        ratio = coupling_ratio(c_couple, tanh_capacitance(fit, vgs))
        total += ratio ** 3 * effective_slope(fit, vgs, ratio * amplitude)
    return total


def a2_relation(slope, amplitude, c_bias):
    """a2 = alpha K A^2 / (3 C_bias), in volts."""
    if c_bias <= 0:
        raise TankError(f"C_bias {c_bias:g} F is not positive")
    return abs(slope) * amplitude ** 2 / (3 * c_bias)


def relation_error_pct(pairs):
    """Largest |predicted - measured| / measured over (predicted, measured) pairs."""
    if not pairs:
        raise TankError("no a2 points to compare")
    worst = 0.0
    for predicted, measured in pairs:
        if measured <= 0:
            raise TankError(f"measured a2 {measured:g} V is not positive")
        worst = max(worst, 100.0 * abs(predicted - measured) / measured)
    return worst


# ------------------------------------------------------------------------------
# Transient figures
# ------------------------------------------------------------------------------

def _window(time, value, start, stop):
    inside = [(t, v) for t, v in zip(time, value) if start <= t <= stop]
    if len(inside) < 3:
        raise TankError(f"fewer than three samples between {start:g} and {stop:g} s")
    return inside


def ripple_pp(time, value, start, stop):
    """Peak-to-peak of value over [start, stop] once its straight-line trend is removed."""
    inside = _window(time, value, start, stop)
    count = len(inside)
    mean_t = sum(t for t, _ in inside) / count
    mean_v = sum(v for _, v in inside) / count
    spread = sum((t - mean_t) ** 2 for t, _ in inside)
    slope = sum((t - mean_t) * (v - mean_v) for t, v in inside) / spread
    rest = [v - mean_v - slope * (t - mean_t) for t, v in inside]
    return max(rest) - min(rest)


def swing_pp(time, diff, stop, span, max_gap):
    """Peak-to-peak of diff over the span that ends at stop.

    The samples must cover the whole span with no gap wider than max_gap, so
    that a run cut short or written too coarsely cannot read as a quiet tank.
    """
    if span <= 0 or max_gap <= 0:
        raise TankError("span and largest gap must be positive")
    if len(time) != len(diff):
        raise TankError("time and value differ in length")
    if len(time) < 2:
        raise TankError("fewer than two samples")
    start = stop - span
    if time[0] > start or time[-1] < stop - 1e-3 * max_gap:
        raise TankError(f"the data span {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    inside = _window(time, diff, start, stop)
    moments = [start] + [t for t, _ in inside] + [stop]
    widest = max(later - earlier for earlier, later in zip(moments, moments[1:]))
    if widest > max_gap:
        raise TankError(f"a gap of {widest:g} s between samples, wider than {max_gap:g} s")
    values = [v for _, v in inside]
    return max(values) - min(values)


def tank_swing(path, stop, span, max_gap):
    """Peak-to-peak of v(tp) - v(tn) from a wrdata file, over the span that ends at stop."""
    time, (tp, tn) = read_wrdata(path, ["v(tp)", "v(tn)"])
    return swing_pp(time, [p - n for p, n in zip(tp, tn)], stop, span, max_gap)


def cycle_amplitudes(time, diff):
    """(time, half peak of diff) for every whole cycle between rising zero crossings."""
    edges = crossings(time, diff, 0.0, "rise")
    if len(edges) < 3:
        raise TankError("fewer than two whole cycles")
    found = []
    index = 0
    for first, last in zip(edges, edges[1:]):
        peak = None
        while index < len(time) and time[index] < first:
            index += 1
        scan = index
        while scan < len(time) and time[scan] <= last:
            peak = diff[scan] if peak is None else max(peak, diff[scan])
            scan += 1
        if peak is not None:
            found.append((0.5 * (first + last), 0.5 * peak))
    return found


def full_swing_time(time, diff, fraction=0.9, tail=10):
    """First time the cycle amplitude reaches fraction of its mean over the last cycles."""
    cycles = cycle_amplitudes(time, diff)
    if len(cycles) < tail + 1:
        raise TankError(f"{len(cycles)} cycles, more than {tail} needed")
    final = sum(a for _, a in cycles[-tail:]) / tail
    for moment, amplitude in cycles:
        if amplitude >= fraction * final:
            return moment
    raise TankError("the tank never reached full swing")


def settle_time(time, value, tolerance, start, final_span):
    """Time after start from which value stays within tolerance of its final value.

    The final value is the average over the last final_span of the data.
    """
    final = average(time, value, time[-1] - final_span, time[-1])
    last_out = start
    for t, v in zip(time, value):
        if t >= start and abs(v - final) > tolerance:
            last_out = t
    if last_out >= time[-1] - final_span:
        raise TankError("value has not settled before the final window")
    return last_out - start


def cycle_frequencies(time, diff, start):
    """(mid time, frequency) of every whole cycle of diff after start."""
    edges = [edge for edge in crossings(time, diff, 0.0, "rise") if edge >= start]
    if len(edges) < 3:
        raise TankError("fewer than two whole cycles after the start")
    return [(0.5 * (a + b), 1 / (b - a)) for a, b in zip(edges, edges[1:])]


def smooth(points, count):
    """Running mean of (time, value) points over count neighbours."""
    if count < 1 or len(points) < count:
        raise TankError(f"cannot average {count} of {len(points)} points")
    out = []
    for index in range(len(points) - count + 1):
        chunk = points[index:index + count]
        out.append((sum(t for t, _ in chunk) / count, sum(v for _, v in chunk) / count))
    return out


def tracking_time(frequencies, control, step_time, fraction=0.02):
    """How long the frequency takes to follow a control step to within fraction.

    frequencies and control are (time, value) lists on the same times. The
    static gain is the ratio of their changes at the end. The result is the
    time after step_time from which |df - K dv| stays within fraction of the
    final df, so a slow path between control and frequency shows as a late
    figure even when the control itself is still moving.
    """
    before = [(f, v) for (t, f), (_, v) in zip(frequencies, control) if t < step_time]
    after = [(t, f, v) for (t, f), (_, v) in zip(frequencies, control) if t >= step_time]
    if len(before) < 3 or len(after) < 6:
        raise TankError("too few points before or after the step")
    f0 = sum(f for f, _ in before[-3:]) / 3
    v0 = sum(v for _, v in before[-3:]) / 3
    tail = after[-3:]
    df_end = sum(f for _, f, _ in tail) / 3 - f0
    dv_end = sum(v for _, _, v in tail) / 3 - v0
    if dv_end == 0 or df_end == 0:
        raise TankError("the step moved neither the control nor the frequency")
    gain = df_end / dv_end
    last_out = step_time
    for t, f, v in after:
        if abs((f - f0) - gain * (v - v0)) > fraction * abs(df_end):
            last_out = t
    if last_out >= tail[0][0]:
        raise TankError("the frequency had not settled by the end of the run")
    return last_out - step_time, gain


def step_change(frequencies, control, step_time):
    """Changes of frequency and control from the last three points before
    step_time to the last three of the run, as tracking_time takes them.
    frequencies and control are (time, value) lists on the same times."""
    before = [(f, v) for (t, f), (_, v) in zip(frequencies, control) if t < step_time]
    after = [(f, v) for (t, f), (_, v) in zip(frequencies, control) if t >= step_time]
    if len(before) < 3 or len(after) < 6:
        raise TankError("too few points before or after the step")
    df = sum(f for f, _ in after[-3:]) / 3 - sum(f for f, _ in before[-3:]) / 3
    dv = sum(v for _, v in after[-3:]) / 3 - sum(v for _, v in before[-3:]) / 3
    return df, dv


def paired_gain(step, flat):
    """Gain of a control step once the drift of a run without the step is taken
    out. step and flat are the (frequency change, control change) of the two
    runs over the same windows."""
    if any(not math.isfinite(value) for value in (*step, *flat)):
        raise TankError("a frequency or control change is not a number")
    control = step[1] - flat[1]
    if step[1] == 0 or abs(control) < 0.5 * abs(step[1]):
        raise TankError("the control moved as much in the run without the step")
    return (step[0] - flat[0]) / control


def step_settle_time(points, step_time, fraction=0.02):
    """Time after step_time from which a (time, value) response stays within
    fraction of its final change, taking the final value from the last three
    points and the start from the last three before the step."""
    before = [v for t, v in points if t < step_time]
    after = [(t, v) for t, v in points if t >= step_time]
    if len(before) < 3 or len(after) < 6:
        raise TankError("too few points before or after the step")
    start = sum(before[-3:]) / 3
    change = sum(v for _, v in after[-3:]) / 3 - start
    if change == 0:
        raise TankError("the response did not move")
    last_out = step_time
    for t, v in after:
        if abs(v - start - change) > fraction * abs(change):
            last_out = t
    if last_out >= after[-3][0]:
        raise TankError("the response had not settled by the end of the run")
    return last_out - step_time


def less_reference(points, reference):
    """(time, value) points less a reference run's value at the same times.

    The reference is the same run without the step, so the drift that both
    carry from the tank's start cancels. Points outside the reference's span
    are dropped, and too few left fails.
    """
    if len(reference) < 2:
        raise TankError("the reference run has fewer than two points")
    first, last = reference[0][0], reference[-1][0]
    found = [(t, v - interpolate(reference, t)) for t, v in points if first <= t <= last]
    if len(found) < max(6, len(points) // 2):
        raise TankError(f"the reference run covers {len(found)} of {len(points)} points")
    return found


def oxide_max(gate, terminals):
    """Largest |gate - terminal| over the samples, terminals given as lists or constants."""
    if not gate:
        raise TankError("no gate samples")
    worst = 0.0
    for terminal in terminals:
        if isinstance(terminal, (int, float)):
            worst = max(worst, max(abs(g - terminal) for g in gate))
        else:
            if len(terminal) != len(gate):
                raise TankError("gate and terminal differ in length")
            worst = max(worst, max(abs(g - t) for g, t in zip(gate, terminal)))
    return worst


# ------------------------------------------------------------------------------
# Gain over the lock window
# ------------------------------------------------------------------------------

def interpolate(points, x):
    """Linear interpolation on (x, y) points sorted by x."""
    for (x_a, y_a), (x_b, y_b) in zip(points, points[1:]):
        if x_a <= x <= x_b and x_b > x_a:
            return y_a + (x - x_a) * (y_b - y_a) / (x_b - x_a)
    raise TankError(f"{x:g} lies outside {points[0][0]:g} to {points[-1][0]:g}")


def lock_window(profile, centre, half_step):
    """vctrl window where lock can land, and the least and largest gain over it.

    profile holds (vctrl, tank frequency) sorted by vctrl, with the frequency
    rising. Lock lands where the band meets the target, which band search
    leaves within half a band step of the band's frequency at the centre.
    Returns (v_low, v_high, gain_min, gain_max), the gains in Hz/V.
    """
    if len(profile) < 3 or half_step <= 0:
        raise TankError("the window needs three profile points and a positive half step")
    if any(b[1] <= a[1] for a, b in zip(profile, profile[1:])):
        raise TankError("the frequency does not rise with vctrl over the profile")
    f_centre = interpolate(profile, centre)
    by_frequency = [(f, v) for v, f in profile]
    v_low = interpolate(by_frequency, f_centre - half_step)
    v_high = interpolate(by_frequency, f_centre + half_step)
    slopes = [(0.5 * (a[0] + b[0]), (b[1] - a[1]) / (b[0] - a[0])) for a, b in zip(profile, profile[1:])]
    inside = [k for v, k in slopes if v_low < v < v_high]

    def slope_at(v):
        if v <= slopes[0][0]:
            return slopes[0][1]
        if v >= slopes[-1][0]:
            return slopes[-1][1]
        return interpolate(slopes, v)

    inside += [slope_at(v_low), slope_at(v_high)]
    return v_low, v_high, min(inside), max(inside)


def step_gain_ratio(slopes, vctrl, step_gain):
    """Gain of a control step over the static gain at vctrl.

    slopes holds (vctrl, gain) of the static runs, sorted by vctrl, and the
    static gain is interpolated between them. Returns (ratio, static gain).
    """
    if len(slopes) < 2:
        raise TankError("the static gain needs two slopes")
    if any(b[0] <= a[0] for a, b in zip(slopes, slopes[1:])):
        raise TankError("the slopes are not sorted by vctrl")
    if not math.isfinite(step_gain):
        raise TankError(f"step gain {step_gain!r} is not a number")
    static = interpolate(slopes, vctrl)
    if not static > 0:
        raise TankError(f"static gain {static:g} Hz/V at {vctrl:g} V is not positive")
    return step_gain / static, static


# ------------------------------------------------------------------------------
# Small-signal figures
# ------------------------------------------------------------------------------

def flat_bandwidth(frequencies, caps, limit=0.1):
    """Highest frequency up to which C stays within limit of its first value.

    Returns the frequency of the first point outside, interpolated, or the
    last frequency if none is.
    """
    if len(frequencies) != len(caps) or len(caps) < 2:
        raise TankError("capacitance and frequency lists differ or are too short")
    base = caps[0]
    if base <= 0:
        raise TankError(f"low-frequency capacitance {base:g} F is not positive")
    previous = (frequencies[0], 0.0)
    for f, c in zip(frequencies, caps):
        deviation = abs(c / base - 1)
        if deviation > limit:
            f_prev, d_prev = previous
            share = (limit - d_prev) / (deviation - d_prev)
            return math.exp(math.log(f_prev) + share * (math.log(f) - math.log(f_prev)))
        previous = (f, deviation)
    return frequencies[-1]


def value_at_frequency(frequencies, values, target):
    """Value at target by interpolation on a log frequency axis."""
    for (f_a, v_a), (f_b, v_b) in zip(zip(frequencies, values), zip(frequencies[1:], values[1:])):
        if f_a <= target <= f_b:
            share = (math.log(target) - math.log(f_a)) / (math.log(f_b) - math.log(f_a))
            return v_a + share * (v_b - v_a)
    raise TankError(f"{target:g} Hz lies outside the sweep")
