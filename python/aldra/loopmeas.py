# ==============================================================================
# loopmeas.py           Lock and power figures of a loop run
# ==============================================================================

from aldra.waveform import WaveformError, average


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
# Power
# ------------------------------------------------------------------------------

def power_mw(time, supply_current, vdd, start, stop):
    """Average supply power in mW; supply_current is the current drawn, in A."""
    if vdd <= 0:
        raise WaveformError("vdd must be positive")
    return vdd * average(time, supply_current, start, stop) * 1e3
