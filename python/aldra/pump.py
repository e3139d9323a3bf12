# ==============================================================================
# pump.py               Static phase error of the PFD and pump
# ==============================================================================

import os
import sys

# Run as a script by the bench, so the package folder goes on the path
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from aldra.waveform import WaveformError, average, crossings  # noqa: E402

LEVELS = ("0.4", "0.9", "1.4")
SIDES = ("early", "centre", "late")
PERIOD = 10e-9


class MeasureError(WaveformError):
    pass


# ------------------------------------------------------------------------------
# Reading ngspice wrdata tables
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))
    if len(lines) < 3:
        raise MeasureError("%s holds no data" % path)
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError("%s line %d: %d fields for %d names"
                               % (path, number, len(fields), len(names)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError("%s line %d: not a number" % (path, number))
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError("%s has no column %s" % (path, name))
    return table[name]


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def midlevel(values):
    return 0.5 * (max(values) + min(values))


def high_spans(times, values):
    """(start, stop) of each pulse above mid-level that ends within the record."""
    level = midlevel(values)
    rises = crossings(times, values, level, "rise")
    falls = crossings(times, values, level, "fall")
    spans = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later and later[0] - rise < 0.5 * PERIOD:
            spans.append((rise, later[0]))
    return spans


def overlaps(first, second):
    """Lengths of the times when a pulse of each list is high together."""
    found = []
    for start, stop in first:
        for other_start, other_stop in second:
            common = min(stop, other_stop) - max(start, other_start)
            if common > 0:
                found.append(common)
    return found


# ------------------------------------------------------------------------------
# One run: offset, net charge and pulse widths
# ------------------------------------------------------------------------------

def run_figures(table, path="run"):
    times = column(table, "time", path)
    ref = column(table, "v(ref)", path)
    fb = column(table, "v(fb)", path)
    current = column(table, "i(vam)", path)
    ref_edges = crossings(times, ref, midlevel(ref), "rise")
    fb_edges = crossings(times, fb, midlevel(fb), "rise")
    if len(ref_edges) < 2 or not fb_edges:
        raise MeasureError("%s: too few clock edges" % path)

    offsets = []
    for edge in ref_edges:
        nearest = min(fb_edges, key=lambda other: abs(other - edge))
        if abs(nearest - edge) > 0.25 * PERIOD:
            raise MeasureError("%s: fb is %.2f ns from ref, not near lock"
                               % (path, (nearest - edge) * 1e9))
        offsets.append(nearest - edge)

    # Whole cycles between points half a period after each ref edge.
    bounds = [edge + 0.5 * PERIOD for edge in ref_edges if edge + 0.5 * PERIOD <= times[-1]]
    if len(bounds) < 2:
        raise MeasureError("%s: no whole cycle in the record" % path)
    charge = (average(times, current, bounds[0], bounds[-1]) * (bounds[-1] - bounds[0])
              / (len(bounds) - 1))

    # UP and DN are both on from the later edge until the reset.
    both = overlaps(high_spans(times, column(table, "v(up)", path)),
                    high_spans(times, column(table, "v(dn)", path)))
    if not both:
        raise MeasureError("%s: UP and DN are never on together" % path)
    return {
        "offset": sum(offsets) / len(offsets),
        "charge": charge,
        "width": sum(both) / len(both),
    }


# ------------------------------------------------------------------------------
# Static phase error from two offsets at one vctrl
# ------------------------------------------------------------------------------

def zero_charge_offset(first, second):
    """Offset at which the net charge per cycle is zero, and the slope."""
    span = second["offset"] - first["offset"]
    if abs(span) < 1e-12:
        raise MeasureError("the two runs have the same offset")
    slope = (second["charge"] - first["charge"]) / span
    if slope <= 0:
        raise MeasureError("net charge falls as fb lags: UP and DN are swapped")
    return first["offset"] - first["charge"] / slope, slope


def bracket(runs):
    """The two runs, adjacent in offset, that straddle zero net charge.

    Where none do, the two nearest zero are used and the line is extended.
    """
    ordered = sorted(runs, key=lambda run: run["offset"])
    pairs = list(zip(ordered, ordered[1:]))
    if not pairs:
        raise MeasureError("a level needs two runs")
    for low, high in pairs:
        if low["charge"] <= 0 <= high["charge"] or high["charge"] <= 0 <= low["charge"]:
            return low, high
    return min(pairs, key=lambda pair: min(abs(pair[0]["charge"]), abs(pair[1]["charge"])))


def worst(values):
    """The value of largest magnitude."""
    if not values:
        raise MeasureError("nothing to compare")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Figures of the bench
# ------------------------------------------------------------------------------

def figures(directory):
    phase = {}
    widths = {}
    for level in LEVELS:
        runs = []
        for side in SIDES:
            path = os.path.join(directory, "pump-%s-%s.dat" % (level, side))
            table = read_table(path)
            runs.append(run_figures(table, path))
        phase[level] = zero_charge_offset(*bracket(runs))
        widths[level] = min(runs, key=lambda run: abs(run["offset"]))["width"]

    return {
        "phase": phase,
        "spe_ps": abs(worst([phase[level][0] for level in LEVELS])) * 1e12,
        "icp_ua": phase["0.9"][1] * 1e6,
        "reset_ps": widths["0.9"] * 1e12,
    }


# ------------------------------------------------------------------------------
# CPU time of the deck
# ------------------------------------------------------------------------------

def analysis_minutes(path):
    """CPU minutes of the analyses, the sum of a log's `rusage time` lines.

    ngspice counts analysis time afresh after each reset, so a deck prints
    it after each run that a reset follows, and after its last run.
    """
    try:
        with open(path) as handle:
            found = [line for line in handle if line.startswith("Total analysis time")]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))
    if not found:
        raise MeasureError("%s has no analysis time" % path)
    try:
        return sum(float(line.split("=")[1]) for line in found) / 60.0
    except (IndexError, ValueError):
        raise MeasureError("%s: garbled analysis time" % path)


def main(argv):
    # pump.py [FOLDER] prints the pump's figures; pump.py cpu the CPU alone
    arguments = argv[1:]
    cpu_only = arguments[:1] == ["cpu"]
    if cpu_only:
        arguments = arguments[1:]
    directory = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("pump.py: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        minutes = analysis_minutes(os.path.join(directory, "run.log"))
        if cpu_only:
            print("cpu_min = %.3f" % minutes)
            return 0
        result = figures(directory)
    except WaveformError as error:
        print("pump.py: %s" % error, file=sys.stderr)
        return 1
    for level in LEVELS:
        offset, slope = result["phase"][level]
        print("vctrl %s V: zero-charge offset %+.2f ps, pump current %.1f uA"
              % (level, offset * 1e12, slope * 1e6))
    for name in ("spe_ps", "icp_ua", "reset_ps"):
        print("%s = %.4g" % (name, result[name]))
    print("cpu_min = %.3f" % minutes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
