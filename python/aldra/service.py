# ==============================================================================
# service.py            Lock points of a part used away from calibration
# ==============================================================================

import re

from aldra.loopmeas import value_at
from aldra.waveform import WaveformError


class ServiceError(WaveformError):
    pass


# ------------------------------------------------------------------------------
# One tuning curve
# ------------------------------------------------------------------------------

def ordered(curve):
    """The (vctrl, f) points sorted by vctrl, up to where the tank stops rising.

    Past the top of its tuning range the tank can fall a little as vctrl
    rises, and a loop cannot lock there, so the curve ends at its first fall.
    """
    points = sorted(curve)
    for (v1, _), (v2, _) in zip(points, points[1:]):
        if not v2 > v1:
            raise ServiceError(f"two points at vctrl {v1:g} V")
    rising = points[:1]
    for point in points[1:]:
        if not point[1] > rising[-1][1]:
            break
        rising.append(point)
    if len(rising) < 3:
        raise ServiceError(f"{len(rising)} rising points on the tuning curve from "
                           f"{points[0][0]:g} V, at least 3 needed")
    return rising


def gain(curve, vctrl):
    """Slope at vctrl of the parabola through the three measured points nearest it."""
    points = ordered(curve)
    nearest = sorted(sorted(points, key=lambda point: abs(point[0] - vctrl))[:3])
    (v0, f0), (v1, f1), (v2, f2) = nearest
    slope_01 = (f1 - f0) / (v1 - v0)
    slope_12 = (f2 - f1) / (v2 - v1)
    curvature = (slope_12 - slope_01) / (v2 - v0)
    return slope_01 + curvature * (2 * vctrl - v0 - v1)


def lock_point(curve, target):
    """vctrl where the curve reaches the target, and the gain there.

    Between measured points the curve is taken as straight. A target outside
    the measured span returns None for both, since the loop then rails.
    """
    points = ordered(curve)
    for (v1, f1), (v2, f2) in zip(points, points[1:]):
        if f1 <= target <= f2:
            vctrl = v1 + (v2 - v1) * (target - f1) / (f2 - f1)
            return vctrl, gain(points, vctrl)
    return None, None


def value(curve, vctrl):
    """The curve's frequency at vctrl, straight between measured points."""
    points = ordered(curve)
    try:
        return value_at([v for v, _ in points], [f for _, f in points], vctrl)
    except WaveformError:
        raise ServiceError(f"vctrl {vctrl:g} V lies outside the curve's {points[0][0]:g} "
                           f"to {points[-1][0]:g} V") from None


# ------------------------------------------------------------------------------
# Targets and the worst lock point
# ------------------------------------------------------------------------------

def targets(f_hold, step):
    """The target at the hold point's frequency and half a band step either side."""
    if step <= 0:
        raise ServiceError(f"band step {step:g} Hz is not positive")
    return {"below": f_hold - 0.5 * step, "hold": f_hold, "above": f_hold + 0.5 * step}


def usable_span(curve, keeps, low, high, points=200):
    """The part of [low, high] V on the rising curve where keeps(vctrl) holds,
    around its steepest point that holds, as (v_low, v_high, f_low, f_high).
    None where it holds nowhere."""
    rising = ordered(curve)
    low, high = max(low, rising[0][0]), min(high, rising[-1][0])
    if not high > low:
        return None
    steps = [low + (high - low) * index / points for index in range(points + 1)]
    good = [keeps(vctrl) for vctrl in steps]
    if not any(good):
        return None
    steepest = max((index for index in range(len(steps)) if good[index]),
                   key=lambda index: gain(curve, steps[index]))
    first = last = steepest
    while first > 0 and good[first - 1]:
        first -= 1
    while last < len(steps) - 1 and good[last + 1]:
        last += 1
    return steps[first], steps[last], value(curve, steps[first]), value(curve, steps[last])


def worst_window(points, low, high):
    """The (name, vctrl) of the points with the least margin to [low, high] V.

    A railed point (vctrl None) is the worst of all.
    """
    if not points:
        raise ServiceError("no lock points")
    railed = [point for point in points if point[1] is None]
    if railed:
        return railed[0]
    return min(points, key=lambda point: min(point[1] - low, high - point[1]))


# ------------------------------------------------------------------------------
# Corner header at another temperature and supply
# ------------------------------------------------------------------------------

def rewrite_header(text, temp, vdd):
    """The corner's header with its temperature and supply replaced.

    Every card that sets either counts, and each must be set by one plain card.
    """
    for card, plain, line in ((r"\.temp\b", r"\.temp\s+\S+", f".temp {temp:g}"),
                              (r"\.param\b.*\bvdd\s*=", r"\.param\s+vdd\s*=\s*\S+",
                               f".param vdd={vdd:.6g}")):
        found = re.findall(rf"(?mi)^{card}.*$", text)
        if len(found) != 1 or not re.fullmatch(rf"(?i){plain}\s*", found[0]):
            raise ServiceError(f"the header holds {found}, one card like '{line}' expected")
        text = re.sub(rf"(?mi)^{card}.*$", line, text)
    return text
