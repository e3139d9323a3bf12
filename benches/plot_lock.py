#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py          Lock transient of a loop run
# ==============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot

from aldra.loopmeas import phase_errors
from aldra.waveform import crossings, read_wrdata

REF_PERIOD = 10e-9


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN.txt TITLE OUT.png")
    source, title, target = sys.argv[1:]
    time, (ref, fb, vctrl) = read_wrdata(source, ["v(ref)", "v(fb)", "v(xtop.vctrl)"])
    middle = 0.5 * (max(ref) + min(ref))
    ref_edges = crossings(time, ref, middle, "rise")
    fb_edges = crossings(time, fb, middle, "rise")
    errors = phase_errors(ref_edges, fb_edges, REF_PERIOD)
    paired = [(edge, error) for edge, error in zip(ref_edges, errors) if error is not None]

    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.plot([t * 1e6 for t in time], vctrl, linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title, fontsize=9)
    lower.plot([edge * 1e6 for edge, _ in paired], [error * 1e12 for _, error in paired],
               ".", markersize=3)
    lower.axhspan(-50, 50, color="0.9")
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (us)")
    lower.set_ylim(-1200, 1200)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    main()
