# ==============================================================================
# service.py            Lock points of a part used away from calibration
# ==============================================================================

import re

from aldra.loopmeas import value_at
from aldra.waveform import WaveformError


class ServiceError(WaveformError):
    pass


# ------------------------------------------------------------------------------
# Targets and the worst lock point
# ------------------------------------------------------------------------------

def targets(f_hold, step):
    """The target at the hold point's frequency and half a band step either side."""
    if step <= 0:
        raise ServiceError(f"band step {step:g} Hz is not positive")
    return {"below": f_hold - 0.5 * step, "hold": f_hold, "above": f_hold + 0.5 * step}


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


# ------------------------------------------------------------------------------
# The tracking path: chf_track's settled input and its reach
# ------------------------------------------------------------------------------

def track_levels(lines):
    """vmid, chf's reset and the settled input at each chf level, from the
    echoed lines of benches/chf_track.sp. A level that holds no settled input
    within the deck's window gives None."""
    levels, settled = None, []
    for line in lines:
        words = line.split()
        if not words or words[0] not in ("levels", "settled") or "=" in words:
            continue
        try:
            if words[0] == "levels":
                if len(words) != 3 or levels is not None:
                    raise ValueError
                levels = (float(words[1]), float(words[2]))
            else:
                if len(words) != 3:
                    raise ValueError
                chf = float(words[1])
                settled.append((chf, None if words[2] == "none" else float(words[2])))
        except ValueError:
            raise ServiceError(f"unreadable line of the tracking run: {line.strip()!r}") from None
    if levels is None:
        raise ServiceError("the tracking run echoed no levels line")
    if len(settled) < 3:
        raise ServiceError(f"the tracking run echoed {len(settled)} chf levels, at least 3 needed")
    chfs = [chf for chf, _ in settled]
    if any(not b > a for a, b in zip(chfs, chfs[1:])):
        raise ServiceError("the tracking run's chf levels do not rise")
    return levels[0], levels[1], settled


def reach(settled, reset):
    """The chf span, (low, high), over which the path holds a settled input:
    the unbroken run of levels that do, around the reset. None where the levels
    either side of the reset do not both hold one."""
    below = [index for index, (chf, _) in enumerate(settled) if chf <= reset]
    above = [index for index, (chf, _) in enumerate(settled) if chf >= reset]
    if not below or not above:
        return None
    first, last = below[-1], above[0]
    if settled[first][1] is None or settled[last][1] is None:
        return None
    while first > 0 and settled[first - 1][1] is not None:
        first -= 1
    while last < len(settled) - 1 and settled[last + 1][1] is not None:
        last += 1
    return settled[first][0], settled[last][0]


def settled_at(settled, chf):
    """The settled input at chf, straight between levels that hold one."""
    held = [(level, value) for level, value in settled if value is not None]
    try:
        return value_at([level for level, _ in held], [value for _, value in held], chf)
    except WaveformError:
        raise ServiceError(f"chf {chf:g} V lies outside the levels that hold a settled "
                           "input") from None


def chf_for(grid, target):
    """chf at which the (chf, f) grid reaches the target, straight between its
    points, on its rising part. None outside it."""
    points = sorted(grid)
    rising = points[:1]
    for point in points[1:]:
        if not point[1] > rising[-1][1]:
            break
        rising.append(point)
    if len(rising) < 2:
        raise ServiceError("the chf grid does not rise")
    for (c1, f1), (c2, f2) in zip(rising, rising[1:]):
        if f1 <= target <= f2:
            return c1 + (c2 - c1) * (target - f1) / (f2 - f1)
    return None


def secant(points, target):
    """The vctrl at which the line through the last two (vctrl, f) points
    meets the target, and that line's slope. vctrl is None where the slope is
    not positive, since a loop cannot lock on a falling tank."""
    if len(points) < 2:
        raise ServiceError(f"{len(points)} points for a secant step, 2 needed")
    (v1, f1), (v2, f2) = points[-2:]
    if v1 == v2:
        raise ServiceError(f"two points at vctrl {v1:g} V")
    slope = (f2 - f1) / (v2 - v1)
    if slope <= 0:
        return None, slope
    return v2 + (target - f2) / slope, slope


def grid_slope(grid, chf):
    """Slope of the (chf, f) grid over the segment that holds chf, or the
    nearest end segment outside it."""
    points = sorted(grid)
    if len(points) < 2:
        raise ServiceError("the chf grid has fewer than 2 points")
    index = next((i for i in range(len(points) - 1) if chf <= points[i + 1][0]), len(points) - 2)
    (c1, f1), (c2, f2) = points[index], points[index + 1]
    if c1 == c2:
        raise ServiceError(f"two grid points at chf {c1:g} V")
    return (f2 - f1) / (c2 - c1)
