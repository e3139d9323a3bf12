#!/usr/bin/env python3
# ==============================================================================
# plot_noise.py         Output phase noise by source
# ==============================================================================

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from aldra.noise import SOURCES     # noqa: E402


def read_table(path):
    """Offset in the first column, then one column of dBc/Hz per source."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if len(rows) < 3 or rows[0][0] != "offset_hz":
        sys.exit(f"{path}: no phase noise table")
    names = rows[0][1:]
    unknown = [name for name in names if name not in SOURCES and name != "total"]
    if unknown or "total" not in names:
        sys.exit(f"{path}: columns {unknown} are not sources of the budget, or no total")
    try:
        values = [[float(field) for field in row] for row in rows[1:]]
    except ValueError:
        sys.exit(f"{path}: a line of the table is not numbers")
    if any(len(row) != len(names) + 1 for row in values):
        sys.exit(f"{path}: a line of the table has the wrong number of columns")
    columns = list(zip(*values))
    return columns[0], dict(zip(names, columns[1:]))


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_noise.py TABLE.txt OUT.png TITLE")
    table, target, title = sys.argv[1:]
    offsets, sources = read_table(table)

    figure, axes = plot.subplots(figsize=(6.4, 4.0))
    for name, levels in sources.items():
        style = "k-" if name == "total" else "-"
        axes.semilogx(offsets, levels, style, linewidth=1.4 if name == "total" else 0.9,
                      label=SOURCES.get(name, name))
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main()
