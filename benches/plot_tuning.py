#!/usr/bin/env python3
# ==============================================================================
# plot_tuning.py        Band ranges from tuning bench logs
# ==============================================================================

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot


def bands(path):
    """(band, f_low, f_high) in MHz at the tank from a tuning bench log."""
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("band  f_low"))
    except StopIteration:
        sys.exit(f"{path}: no band table")
    for line in lines[start + 1:]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit():
            break
        rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
    if not rows:
        sys.exit(f"{path}: empty band table")
    return rows


def main():
    if len(sys.argv) < 3 or len(sys.argv[1:-1]) % 2:
        sys.exit("usage: plot_tuning.py CORNER LOG [CORNER LOG ...] OUT.png")
    pairs = list(zip(sys.argv[1:-1:2], sys.argv[2:-1:2]))
    figure, axes = plot.subplots(figsize=(6.4, 4.0))
    for offset, (corner, path) in enumerate(pairs):
        shift = (offset - (len(pairs) - 1) / 2) * 0.25
        rows = bands(path)
        for band, low, high in rows:
            axes.plot([band + shift] * 2, [2 * low / 1e3, 2 * high / 1e3], linewidth=2,
                      color=f"C{offset}", label=corner if band == rows[0][0] else None)
    axes.axhspan(3.12, 3.28, color="0.9", label="3.12 to 3.28 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_title("Bands over vctrl 0.4 to 1.4 V, tuning bench, schematic with the bank extracted", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[-1], dpi=100)


if __name__ == "__main__":
    main()
