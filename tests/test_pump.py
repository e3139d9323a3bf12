# ==============================================================================
# test_pump.py          Tests of the static phase error measurement
# ==============================================================================

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra import pump

PS = 1e-12
NS = 1e-9
UA = 1e-6
EDGE = 20 * PS


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def trapezoid_pulses(starts, width, high, edge=EDGE):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start - edge / 2, 0.0), (start + edge / 2, high),
                   (start + width - edge / 2, high), (start + width + edge / 2, 0.0)]
    return points


def evaluate(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def run_record(offset, i_up, i_dn, width=150 * PS, start=60 * NS, stop=101 * NS):
    """ref, fb, up, dn and pump current of a PFD near lock; fb lags by offset."""
    refs = [60.5 * NS + k * 10 * NS for k in range(4)]
    fbs = [edge + offset for edge in refs]
    up_width = width + max(offset, 0.0)
    dn_width = width + max(-offset, 0.0)
    signals = {
        "v(ref)": trapezoid_pulses(refs, 5 * NS, 1.8, 50 * PS),
        "v(fb)": trapezoid_pulses(fbs, 5 * NS, 1.8, 50 * PS),
        "v(up)": trapezoid_pulses(refs, up_width, 1.8),
        "v(dn)": trapezoid_pulses(fbs, dn_width, 1.8),
    }
    up_current = trapezoid_pulses(refs, up_width, i_up)
    dn_current = trapezoid_pulses(fbs, dn_width, i_dn)
    breaks = [t for points in list(signals.values()) + [up_current, dn_current] for t, _ in points]
    grid = sorted({start, stop} | {t for t in breaks if start < t < stop})
    table = {"time": grid}
    for name, points in signals.items():
        table[name] = [evaluate(points, t) for t in grid]
    table["v(vctrl)"] = [0.9 for _ in grid]
    table["i(vam)"] = [evaluate(up_current, t) - evaluate(dn_current, t) for t in grid]
    return table


def write_table(path, table, names):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join("%.12e" % value for value in row) + "\n")


RUN_NAMES = ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "i(vam)"]


def expected_zero(i_up, i_dn, width=150 * PS):
    """Offset of zero net charge: i_up (width + offset) = i_dn width when fb lags."""
    if i_up <= i_dn:
        return width * (i_dn - i_up) / i_up
    return -width * (i_up - i_dn) / i_dn


OFFSETS = (-30 * PS, 2 * PS, 40 * PS)


def write_bench(directory, currents, offsets):
    """Runs at each level, with its up and down currents."""
    for level, (i_up, i_dn) in zip(pump.LEVELS, currents):
        for side, offset in zip(pump.SIDES, offsets):
            table = run_record(offset, i_up, i_dn)
            write_table(os.path.join(directory, "pump-%s-%s.dat" % (level, side)), table, RUN_NAMES)


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

class OneRun(unittest.TestCase):

    def test_known_charge_offset_and_width(self):
        run = pump.run_figures(run_record(20 * PS, 210 * UA, 190 * UA))
        self.assertAlmostEqual(run["offset"] / PS, 20.0, places=3)
        expected = 210 * UA * 170 * PS - 190 * UA * 150 * PS
        self.assertAlmostEqual(run["charge"] / expected, 1.0, places=3)
        self.assertAlmostEqual(run["width"] / PS, 150.0, places=1)

    def test_fb_half_a_period_away_fails(self):
        with self.assertRaises(pump.MeasureError):
            pump.run_figures(run_record(5 * NS - 1 * PS, 200 * UA, 200 * UA))

    def test_reset_is_the_time_both_are_on(self):
        run = pump.run_figures(run_record(-20 * PS, 200 * UA, 200 * UA))
        self.assertAlmostEqual(run["width"] / PS, 150.0, places=1)

    def test_missing_column_fails(self):
        table = run_record(0.0, 200 * UA, 200 * UA)
        del table["i(vam)"]
        with self.assertRaises(pump.MeasureError):
            pump.run_figures(table)


class ZeroCharge(unittest.TestCase):

    def test_known_zero_and_slope(self):
        first = pump.run_figures(run_record(5 * PS, 190 * UA, 210 * UA))
        second = pump.run_figures(run_record(30 * PS, 190 * UA, 210 * UA))
        offset, slope = pump.zero_charge_offset(first, second)
        self.assertAlmostEqual(offset / PS, expected_zero(190 * UA, 210 * UA) / PS, places=2)
        self.assertAlmostEqual(slope / UA, 190.0, places=1)

    def test_order_of_runs_does_not_matter(self):
        first = pump.run_figures(run_record(5 * PS, 190 * UA, 210 * UA))
        second = pump.run_figures(run_record(30 * PS, 190 * UA, 210 * UA))
        self.assertAlmostEqual(pump.zero_charge_offset(second, first)[0],
                               pump.zero_charge_offset(first, second)[0], places=15)

    def test_swapped_up_and_dn_fails(self):
        first = pump.run_figures(run_record(5 * PS, 190 * UA, 210 * UA))
        second = pump.run_figures(run_record(30 * PS, 190 * UA, 210 * UA))
        first["charge"], second["charge"] = -first["charge"], -second["charge"]
        with self.assertRaises(pump.MeasureError):
            pump.zero_charge_offset(first, second)


class Worst(unittest.TestCase):

    def test_both_orders(self):
        self.assertEqual(pump.worst([-12.0, 5.0]), -12.0)
        self.assertEqual(pump.worst([5.0, -12.0]), -12.0)
        self.assertEqual(pump.worst([12.0, -5.0]), 12.0)
        self.assertEqual(pump.worst([-5.0, 12.0]), 12.0)

    def test_empty_fails(self):
        with self.assertRaises(pump.MeasureError):
            pump.worst([])


class Bracket(unittest.TestCase):

    def test_picks_the_pair_around_zero(self):
        runs = [{"offset": -30.0, "charge": -3.0}, {"offset": 2.0, "charge": 1.0},
                {"offset": 40.0, "charge": 9.0}]
        self.assertEqual([run["offset"] for run in pump.bracket(runs)], [-30.0, 2.0])
        self.assertEqual([run["offset"] for run in pump.bracket(runs[::-1])], [-30.0, 2.0])

    def test_extends_from_the_nearest_pair(self):
        runs = [{"offset": -30.0, "charge": 2.0}, {"offset": 2.0, "charge": 5.0},
                {"offset": 40.0, "charge": 9.0}]
        self.assertEqual([run["offset"] for run in pump.bracket(runs)], [-30.0, 2.0])


class Bench(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.directory = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def test_spe_is_the_worst_level(self):
        currents = [(200 * UA, 210 * UA), (205 * UA, 190 * UA), (190 * UA, 200 * UA)]
        write_bench(self.directory, currents, OFFSETS)
        zeros = [expected_zero(*pair) for pair in currents]
        self.assertLess(zeros[1], 0)
        self.assertAlmostEqual(pump.figures(self.directory)["spe_ps"],
                               max(abs(zero) for zero in zeros) / PS, delta=0.2)

    def test_spe_is_the_worst_level_in_the_other_order(self):
        currents = [(190 * UA, 200 * UA), (200 * UA, 195 * UA), (200 * UA, 205 * UA)]
        write_bench(self.directory, currents, OFFSETS)
        zeros = [expected_zero(*pair) for pair in currents]
        self.assertAlmostEqual(pump.figures(self.directory)["spe_ps"], zeros[0] / PS, delta=0.2)

    def test_pump_current_is_the_slope_at_the_middle_level(self):
        currents = [(200 * UA, 200 * UA), (230 * UA, 230 * UA), (210 * UA, 210 * UA)]
        write_bench(self.directory, currents, OFFSETS)
        result = pump.figures(self.directory)
        self.assertAlmostEqual(result["icp_ua"], 230.0, places=2)
        self.assertAlmostEqual(result["spe_ps"], 0.0, places=2)

    def test_reset_width_from_the_run_nearest_lock(self):
        write_bench(self.directory, [(200 * UA, 200 * UA)] * 3, (-30 * PS, 3 * PS, 40 * PS))
        self.assertAlmostEqual(pump.figures(self.directory)["reset_ps"], 150.0, places=1)

    def test_missing_run_fails(self):
        write_bench(self.directory, [(200 * UA, 200 * UA)] * 3, OFFSETS)
        os.remove(os.path.join(self.directory, "pump-1.4-late.dat"))
        with self.assertRaises(pump.MeasureError):
            pump.figures(self.directory)
        self.assertNotEqual(pump.main(["pump.py", self.directory]), 0)

    def test_garbled_line_fails(self):
        write_bench(self.directory, [(200 * UA, 200 * UA)] * 3, OFFSETS)
        path = os.path.join(self.directory, "pump-0.9-early.dat")
        with open(path, "a") as handle:
            handle.write("1.0e-7 0.9 garbled\n")
        with self.assertRaises(pump.MeasureError):
            pump.figures(self.directory)

    def test_no_folder_given_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            self.assertNotEqual(pump.main(["pump.py"]), 0)
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


if __name__ == "__main__":
    unittest.main()


class CpuTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.log = os.path.join(self.folder.name, "run.log")

    def tearDown(self):
        self.folder.cleanup()

    def test_runs_add_up(self):
        with open(self.log, "w") as handle:
            handle.write("Total analysis time (seconds) = 30\nother\n"
                         "Total analysis time (seconds) = 90\n")
        self.assertAlmostEqual(pump.analysis_minutes(self.log), 2.0)
        self.assertEqual(pump.main(["pump.py", "cpu", self.folder.name]), 0)

    def test_missing_time_fails(self):
        with open(self.log, "w") as handle:
            handle.write("no time here\n")
        with self.assertRaises(pump.MeasureError):
            pump.analysis_minutes(self.log)
        self.assertNotEqual(pump.main(["pump.py", "cpu", self.folder.name]), 0)

    def test_garbled_time_fails(self):
        with open(self.log, "w") as handle:
            handle.write("Total analysis time (seconds) = soon\n")
        with self.assertRaises(pump.MeasureError):
            pump.analysis_minutes(self.log)
