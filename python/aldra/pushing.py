# ==============================================================================
# pushing.py            Tank frequency against the supply
# ==============================================================================

import math
import os

from aldra.tuning import TuningError, frequency
from aldra.waveform import WaveformError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "benches", "vco_push.sp")

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SUPPLY_STEP = 0.03            # V either side of the corner's vdd
STOP        = 22e-9
SETTLE      = 14e-9           # tank at 90 % swing by 13.9 ns at tt
TIMESTEP    = 10e-12          # 60 steps a tank cycle near 1.6 GHz
VECTORS     = ["v(tp)", "v(tn)", "v(vdd)"]
LABELS      = ("push_low", "push_high")


class PushingError(WaveformError):
    pass


# ------------------------------------------------------------------------------
# Deck and figures
# ------------------------------------------------------------------------------

def deck(includes, supply, band, gm, vctrl):
    """benches/vco_push.sp at one supply, after the models and cells."""
    lines = [f"* tank at vdd {supply:.4f} V, band {band}, gm {gm}, vctrl {vctrl:.4f} V"]
    lines += list(includes)
    lines += [f".param supply = {supply:.5f}",
              f".param band   = {band}",
              f".param gm     = {gm}",
              f".param vctrl  = {vctrl:.5f}",
              f".param stop   = {STOP:g}",
              f".param step   = {TIMESTEP:g}",
              f".include {DECK}", ""]
    return "\n".join(lines)


def tank_frequency(path, supply, settle=SETTLE):
    """Tank frequency of one run after settle, checked against its supply."""
    time, (tp, tn, vdd) = read_wrdata(path, VECTORS)
    if abs(vdd[-1] - supply) > 1e-4:
        raise PushingError(f"{path}: vdd ends at {vdd[-1]:.4f} V, not {supply:.4f} V")
    try:
        tank, _, _ = frequency(time, [p - n for p, n in zip(tp, tn)], settle)
    except TuningError as error:
        raise PushingError(f"{path}: {error}") from None
    return tank


def slope(first, second):
    """Pushing (Hz/V) from two (supply V, tank Hz) points, in either order."""
    try:
        (v1, f1), (v2, f2) = first, second
        values = [float(v1), float(f1), float(v2), float(f2)]
    except (TypeError, ValueError):
        raise PushingError(f"two (supply, frequency) points needed, not {first!r} and {second!r}")
    if not all(math.isfinite(value) for value in values):
        raise PushingError("a supply or frequency is not finite")
    v1, f1, v2, f2 = values
    if f1 <= 0 or f2 <= 0:
        raise PushingError("a tank frequency is not positive")
    if abs(v2 - v1) < 1e-3:
        raise PushingError(f"supplies {v1:.4f} and {v2:.4f} V are too close for a slope")
    return (f2 - f1) / (v2 - v1)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(run, includes, vdd, band, gm, vctrl, step=SUPPLY_STEP):
    """Pushing at vdd, from runs at vdd - step and vdd + step.

    run(text, label) runs a deck in a folder of its own and returns the
    folder. Returns the two (supply, tank) points and the pushing in Hz/V.
    """
    points = []
    for label, supply in zip(LABELS, (vdd - step, vdd + step)):
        folder = run(deck(includes, supply, band, gm, vctrl), label)
        points.append((supply, tank_frequency(os.path.join(folder, "push.txt"), supply)))
    return {"low": points[0], "high": points[1], "pushing": slope(*points),
            "band": band, "gm": gm, "vctrl": vctrl}
