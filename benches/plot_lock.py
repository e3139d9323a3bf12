#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py          Lock transients of loop runs
# ==============================================================================

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot


def read_errors(path):
    """Columns time, error and, where the run has it, vctrl."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows or rows[0][:2] != ["time", "error"] or len(rows) < 3:
        sys.exit(f"{path}: no phase errors")
    columns = list(zip(*[[float(field) for field in row] for row in rows[1:]]))
    return columns[0], columns[1], columns[2] if len(columns) > 2 else None


def main():
    if len(sys.argv) < 4 or not all("=" in run for run in sys.argv[3:]):
        sys.exit("usage: plot_lock.py OUT.png TITLE LABEL=ERRORS.txt ...")
    target, title = sys.argv[1:3]
    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for run in sys.argv[3:]:
        label, path = run.split("=", 1)
        time, error, vctrl = read_errors(path)
        microseconds = [t * 1e6 for t in time]
        if vctrl is not None:
            upper.plot(microseconds, vctrl, linewidth=0.9, label=label)
        lower.plot(microseconds, [e * 1e12 for e in error], ".-", markersize=2,
                   linewidth=0.6, label=label)
    upper.set_ylabel("vctrl at ref edge (V)")
    upper.set_title(title, fontsize=9)
    upper.legend(fontsize=7)
    lower.axhspan(-50, 50, color="0.9")
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time from the step (us)")
    lower.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main()
