# ==============================================================================
# test_output_walk.py   Tests of the output bench's gm walk and run conditions
# ==============================================================================

import contextlib
import importlib.util
import io
import os
import re
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "python"))

from aldra.output import TrimFailure                     # noqa: E402
from aldra.waveform import WaveformError                 # noqa: E402

SPEC = importlib.util.spec_from_file_location(
    "output_bench", os.path.join(HERE, "..", "benches", "output.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8
NS = 1e-9
MARGIN = 2                    # the margin that the canned trims take


def tran_stop(text):
    found = re.findall(r"(?m)^tran \S+ (\S+) 0 \S+$", text)
    if len(found) != 1:
        raise AssertionError(f"{len(found)} tran lines")
    return float(found[0])


def increments(text):
    return [float(value) for value in re.findall(r"(?m)^let tnext = tnext \+ (\S+)$", text)]


def trim_log(fell, jumped=True, jump_level=VDD, final=None):
    lines = ["Doing analysis at TEMP = 27", f"trim gm 15 amp_hi {VDD}"]
    if jumped:
        lines.append(f"jump gm {bench.JUMP_CODE} amp_hi {jump_level}")
        codes = range(bench.JUMP_CODE - 1, fell - 1, -1)
    else:
        codes = range(14, fell - 1, -1)
    for code in codes:
        lines.append(f"trim gm {code} amp_hi {0.0 if code == fell else VDD}")
    final = fell + MARGIN if final is None else final
    lines += [f"final gm {final} amp_hi {VDD}", "Total analysis time (seconds) = 1"]
    return lines


def walk_log(top, code, low=()):
    lines = [f"walk gm {step} amp_hi {0.0 if step in low else VDD}"
             for step in range(top - 1, code, -1)]
    return lines + [f"held gm {code} amp_hi {0.0 if code in low else VDD}"]


# ------------------------------------------------------------------------------
# Stop times and the jump's timing
# ------------------------------------------------------------------------------

class Schedule(unittest.TestCase):

    def test_stop_of_the_full_walk(self):
        self.assertAlmostEqual(bench.trim_stop(15, 2) / NS, 376.875, places=6)
        self.assertAlmostEqual(bench.trim_stop(15, 3) / NS, 526.875, places=6)

    def test_stop_of_the_jump(self):
        self.assertAlmostEqual(bench.trim_stop(6, 2, 4) / NS, 236.875, places=6)
        self.assertAlmostEqual(bench.trim_stop(6, 3, 6) / NS, 316.875, places=6)

    def test_jump_holds_two_waits(self):
        self.assertEqual(bench.jump_wait(2), 4)
        self.assertEqual(bench.jump_wait(3), 6)

    def test_trim_decks_stop_on_their_schedule(self):
        for wait in (2, 3):
            for measure in (True, False):
                jumped = bench.control_trim(VDD, 13, 2, measure, wait)
                full = bench.control_trim(VDD, 13, 2, measure, wait, False)
                self.assertAlmostEqual(tran_stop(jumped),
                                       bench.trim_stop(bench.JUMP_CODE, wait, 2 * wait))
                self.assertAlmostEqual(tran_stop(full), bench.trim_stop(15, wait))

    def test_jump_at_the_first_edge_read_on_a_later_one(self):
        for wait, read_ns in ((2, 65.0), (3, 85.0)):
            text = bench.control_trim(VDD, 13, 2, True, wait)
            before, after = text.split("echo jump gm", 1)
            self.assertIn(f"let code = {bench.JUMP_CODE}", before.split("resume")[0])
            self.assertEqual(before.count("resume"), 1)
            settle = increments(before)
            self.assertEqual(len(settle), 1)
            read = bench.REF_RISE + bench.START_CYCLES * bench.REF_PERIOD + settle[0]
            self.assertAlmostEqual(read / NS, read_ns, places=6)
            self.assertIn("let code = code - 1", after.split("resume")[0])

    def test_longest_trim_ends_before_the_stop(self):
        # settle, one step, final code, window
        first = bench.REF_RISE + bench.START_CYCLES * bench.REF_PERIOD
        for wait in (2, 3):
            text = bench.control_trim(VDD, 13, 2, True, wait)
            settle, step, final, window = increments(text)
            self.assertAlmostEqual(step, wait * bench.REF_PERIOD)
            self.assertAlmostEqual(final, bench.FINAL_CYCLES * bench.REF_PERIOD)
            end = first + settle + bench.JUMP_CODE * step + final + window
            self.assertGreater(tran_stop(text) - end, bench.REF_PERIOD)

    def test_walk_stops_on_its_schedule(self):
        first = bench.REF_RISE + bench.START_CYCLES * bench.REF_PERIOD
        for code, wait in ((3, 2), (2, 3)):
            text = bench.control_walk(VDD, 13, code, wait)
            self.assertAlmostEqual(tran_stop(text),
                                   bench.trim_stop(bench.JUMP_CODE - code, wait, 2 * wait))
            settle, step, final, window = increments(text)
            self.assertAlmostEqual(settle, 2 * wait * bench.REF_PERIOD)
            end = first + settle + (bench.JUMP_CODE - code - 1) * step + final + window
            self.assertGreater(tran_stop(text) - end, bench.REF_PERIOD)
            full = bench.control_walk(VDD, 13, code, wait, False)
            self.assertAlmostEqual(tran_stop(full), bench.trim_stop(15 - code, wait))
            self.assertNotIn("jump gm", full)

    def test_window_is_the_same_in_both_forms(self):
        jumped = bench.control_trim(VDD, 13, 2, True, 2)
        full = bench.control_trim(VDD, 13, 2, True, 2, False)
        self.assertEqual(jumped.split("echo final gm")[1].split("end")[0],
                         full.split("echo final gm")[1].split("rusage")[0])


# ------------------------------------------------------------------------------
# Reading at the jump and the choice of form
# ------------------------------------------------------------------------------

class Choice(unittest.TestCase):

    def test_walk_jumps_below_the_jump_code_alone(self):
        self.assertTrue(bench.walk_jumps(bench.JUMP_CODE - 1))
        self.assertTrue(bench.walk_jumps(0))
        self.assertFalse(bench.walk_jumps(bench.JUMP_CODE))
        self.assertFalse(bench.walk_jumps(bench.JUMP_CODE + 1))
        with self.assertRaises(bench.BenchError):
            bench.control_walk(VDD, 13, bench.JUMP_CODE, 2)

    def test_reading_at_the_jump(self):
        lines = trim_log(fell=1)
        self.assertAlmostEqual(bench.jump_reading("trim", lines), VDD)
        self.assertAlmostEqual(bench.jump_reading("trim", trim_log(1, jump_level=0.01)), 0.01)

    def test_missing_or_garbled_reading(self):
        good = f"jump gm {bench.JUMP_CODE} amp_hi 1.8"
        for lines in ([], [good, good], ["jump gm x amp_hi 1.8"], ["jump gm 6 amp_hi"],
                      [f"jump gm {bench.JUMP_CODE + 1} amp_hi 1.8"],
                      [f"jump gm {bench.JUMP_CODE} vctrl 1.8"]):
            with self.assertRaises(bench.BenchError):
                bench.jump_reading("trim", lines)

    def runs(self, logs):
        """run_jumped against canned logs, with the names and texts it ran."""
        ran = []

        def simulate(name, text, data=True):
            ran.append((name, text))
            return logs[len(ran) - 1], None, None
        stderr = io.StringIO()
        with mock.patch.object(bench, "simulate", simulate), \
                mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": "cells.spice"}), \
                contextlib.redirect_stderr(stderr):
            result = bench.trimmed_code("trim", "header.spice", 13, VDD, 2, 2)
        return result, ran, stderr.getvalue()

    def test_high_at_the_jump_keeps_the_jump(self):
        result, ran, said = self.runs([trim_log(fell=1)])
        self.assertEqual(result, (3, 1))
        self.assertEqual([name for name, _ in ran], ["trim"])
        self.assertIn("jump gm", ran[0][1])
        self.assertIn("jump from gm 15", said)

    def test_low_at_the_jump_runs_the_full_walk(self):
        jumped = ["trim gm 15 amp_hi 1.8", f"jump gm {bench.JUMP_CODE} amp_hi 0.0",
                  "Total analysis time (seconds) = 1"]
        result, ran, said = self.runs([jumped, trim_log(fell=9, jumped=False)])
        self.assertEqual(result, (11, 9))
        self.assertEqual([name for name, _ in ran], ["trim", "trim_full"])
        self.assertNotIn("jump gm", ran[1][1])
        self.assertAlmostEqual(tran_stop(ran[1][1]), bench.trim_stop(15, 2))
        self.assertIn("full walk from gm 15", said)

    def test_failed_jumped_run_is_no_full_walk(self):
        with self.assertRaises(bench.BenchError):
            self.runs([["trim gm 15 amp_hi 1.8", "Total analysis time (seconds) = 1"]])

    def walks(self, code, logs, jump=True, figures_of=None, waves=None):
        ran = []

        def simulate(name, text, data=True):
            ran.append((name, text))
            return logs[len(ran) - 1], None, None
        if figures_of is None:
            def figures_of(time, waves, vdd):
                return {"run": time}
        with mock.patch.object(bench, "simulate", simulate), \
                mock.patch.object(bench, "read_run",
                                  lambda name: (name, None) if waves is None else waves), \
                mock.patch.object(bench, "figures_of", figures_of), \
                mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": "cells.spice"}), \
                contextlib.redirect_stderr(io.StringIO()):
            figures = bench.walked_run("hot_run", "header.spice", 14, VDD, code, 2, jump)
        return figures, ran

    def test_walk_choice(self):
        held = f"held gm 3 amp_hi {VDD}"
        jumped = [f"jump gm {bench.JUMP_CODE} amp_hi {VDD}", held]
        figures, ran = self.walks(3, [jumped])
        self.assertEqual((figures["run"], figures["amp_hi"], figures["fell"]),
                         ("hot_run", 1, -1))
        self.assertEqual(len(ran), 1)

        low = [f"jump gm {bench.JUMP_CODE} amp_hi 0.0"]
        figures, ran = self.walks(3, [low, walk_log(15, 3)])
        self.assertEqual(figures["run"], "hot_run_full")
        self.assertAlmostEqual(tran_stop(ran[1][1]), bench.trim_stop(12, 2))

        figures, ran = self.walks(7, [walk_log(15, 7)])
        self.assertEqual([name for name, _ in ran], ["hot_run"])
        self.assertNotIn("jump gm", ran[0][1])

    def test_walk_without_the_jump(self):
        figures, ran = self.walks(3, [walk_log(15, 3, low=(5, 4, 3))], jump=False)
        self.assertEqual([name for name, _ in ran], ["hot_run"])
        self.assertNotIn("jump gm", ran[0][1])
        self.assertEqual(ran[0][1].count("echo walk gm"), 1)
        self.assertAlmostEqual(tran_stop(ran[0][1]), bench.trim_stop(12, 2))
        self.assertEqual((figures["amp_hi"], figures["fell"]), (0, 5))

    def test_jumped_log_read_as_full_walk(self):
        low = [f"jump gm {bench.JUMP_CODE} amp_hi 0.0"]
        with self.assertRaises(WaveformError):
            self.walks(3, [low, [f"held gm 3 amp_hi {VDD}"]])

    def test_stopped_tank_gives_the_fall_and_amplitude(self):
        time = [index * 1e-12 for index in range(20001)]
        level = [0.9 + (0.3 if index % 300 == 0 else 0.0) for index in range(20001)]

        def stopped(name, waves, vdd):
            raise WaveformError("0 tank cycles before 2e-08 s, 16 needed")
        with self.assertRaises(WaveformError) as caught:
            self.walks(3, [walk_log(15, 3, low=(8, 3))], jump=False, figures_of=stopped,
                       waves=(time, {"v(tp)": level, "v(tn)": level}))
        said = str(caught.exception)
        self.assertIn("amp_hi fell at gm 8", said)
        self.assertRegex(said, r"0\.29\d V peak")


# ------------------------------------------------------------------------------
# Trim record after the jump
# ------------------------------------------------------------------------------

class Record(unittest.TestCase):

    def test_rule_below_the_jump(self):
        self.assertEqual(bench.trim_record(trim_log(fell=1), VDD, 2, VDD), (3, 1))
        self.assertEqual(bench.trim_record(trim_log(fell=2), VDD, 2, VDD), (4, 2))
        self.assertEqual(bench.trim_record(trim_log(fell=3), VDD, 2, VDD), (5, 3))

    def test_full_walk_record(self):
        lines = trim_log(fell=9, jumped=False)
        self.assertEqual(bench.trim_record(lines, VDD, 2, None), (11, 9))

    def test_never_falls(self):
        lines = trim_log(fell=0)
        lines[-3] = "trim gm 0 amp_hi 1.8"
        lines[-2] = "final gm 0 amp_hi 1.8"
        with self.assertRaises(TrimFailure):
            bench.trim_record(lines, VDD, 2, VDD)

    def test_wrong_final_code(self):
        for final in (2, 4):
            with self.assertRaises(WaveformError):
                bench.trim_record(trim_log(fell=1, final=final), VDD, 2, VDD)

    def test_skipped_code_below_the_jump(self):
        lines = trim_log(fell=1)
        del lines[4]
        with self.assertRaises(WaveformError):
            bench.trim_record(lines, VDD, 2, VDD)

    def test_jump_record_read_as_full_walk(self):
        with self.assertRaises(WaveformError):
            bench.trim_record(trim_log(fell=1), VDD, 2, None)

    def test_low_at_the_top(self):
        lines = trim_log(fell=1)
        lines[1] = "trim gm 15 amp_hi 0.0"
        with self.assertRaises(TrimFailure):
            bench.trim_record(lines, VDD, 2, VDD)


# ------------------------------------------------------------------------------
# Conditions of the hot-after-cold part
# ------------------------------------------------------------------------------

HEADER = """\
.lib /pdk/sky130.lib.spice tt
.option seed=1 
.temp 27
.param vdd=1.8
"""


class Conditions(unittest.TestCase):

    def header_at(self, text, temp=-40, vdd=1.89):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "header.spice")
            with open(source, "w") as handle:
                handle.write(text)
            with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": source,
                                              "SIGNOFF_DIR": folder}):
                path = bench.header_at(temp, vdd, "header_cold.spice")
            with open(path) as handle:
                return handle.read()

    def test_header_takes_both(self):
        text = self.header_at(HEADER)
        self.assertEqual(text, HEADER.replace(".temp 27", ".temp -40")
                         .replace(".param vdd=1.8", ".param vdd=1.89"))

    def test_header_needs_one_plain_card_of_each(self):
        for text in (HEADER.replace(".temp 27\n", ""),
                     HEADER + ".temp 27\n",
                     HEADER.replace(".param vdd=1.8\n", ""),
                     HEADER + ".param vdd=1.8\n",
                     HEADER + ".param vddio=3.0 vdd=1.8\n",
                     HEADER.replace(".param vdd=1.8", ".param vdd=1.8 vddio=3.0")):
            with self.assertRaises(bench.BenchError):
                self.header_at(text)

    def test_other_params_kept(self):
        text = self.header_at(HEADER + ".param vddio=3.0\n", 125, 1.71)
        self.assertIn(".param vddio=3.0\n", text)
        self.assertIn(".param vdd=1.71\n", text)
        self.assertIn(".temp 125\n", text)

    def test_every_corner_has_its_cold_trim(self):
        for corner in ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot_low",
                       "ss_hot_passives_low", "ff_cold_passives_high"):
            key = (corner, bench.COLD, bench.COLD_VDD)
            self.assertIn(key, bench.BANDS)
            self.assertIn(key, bench.FALL_SETTLE)

    def run_main(self, corner, temp, vdd):
        """main() with its runs replaced, and what each was given."""
        calls = []

        def band(label, header, corner, temp, vdd):
            calls.append(("band", label, header, temp, vdd))
            return 7, {7: 1.6e9}

        def trimmed(name, header, band, vdd, margin, wait):
            calls.append(("trim", name, header, vdd, wait))
            return {"gm": 3, "gm_fell": 1}

        def code(name, header, band, vdd, margin, wait):
            calls.append(("cold", name, header, vdd, wait))
            return 2, 0

        def walked(name, header, band, vdd, code, wait, jump=True):
            calls.append(("walk", name, header, vdd, code, wait))
            return dict.fromkeys(("out_swing", "out_min_swing_v", "fundamental_dbc",
                                  "duty_pct", "a2_mv", "tank_amplitude_v", "amp_hi",
                                  "fell"), 1)

        def header_at(temp, vdd, name):
            calls.append(("header", temp, vdd, name))
            return name

        environ = {"SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
                   "SIGNOFF_CORNER": corner, "SIGNOFF_HEADER": "header.spice",
                   "SIGNOFF_SEED": ""}
        stdout = io.StringIO()
        with mock.patch.object(bench, "nearest_band", band), \
                mock.patch.object(bench, "trimmed_run", trimmed), \
                mock.patch.object(bench, "trimmed_code", code), \
                mock.patch.object(bench, "walked_run", walked), \
                mock.patch.object(bench, "header_at", header_at), \
                mock.patch.object(sys, "argv", ["output.py"]), \
                mock.patch.dict(os.environ, environ), \
                contextlib.redirect_stdout(stdout):
            bench.main()
        return calls, stdout.getvalue()

    def test_trimmed_at_the_top_and_run_at_the_bottom(self):
        calls, said = self.run_main("tt", 27, 1.8)
        cold_wait = bench.wait_at("tt", bench.COLD, bench.COLD_VDD)
        self.assertIn(("header", bench.COLD, bench.COLD_VDD, "header_cold.spice"), calls)
        self.assertIn(("header", bench.HOT, bench.HOT_VDD, "header_hot.spice"), calls)
        self.assertIn(("band", "cold", "header_cold.spice", bench.COLD, bench.COLD_VDD), calls)
        self.assertIn(("cold", "cold_trim", "header_cold.spice", bench.COLD_VDD, cold_wait),
                      calls)
        self.assertIn(("walk", "hot_run", "header_hot.spice", bench.HOT_VDD, 2, cold_wait),
                      calls)
        self.assertIn(("trim", "trim", "header.spice", 1.8, bench.wait_at("tt", 27, 1.8)),
                      calls)
        self.assertIn("cold_gm = 2\n", said)
        self.assertIn("cold_gm_fell = 0\n", said)
        self.assertIn("hot_after_cold_amp_hi = 1\n", said)

    def test_trim_at_the_cold_condition_is_the_cold_trim(self):
        calls, said = self.run_main("ff_cold", -40, 1.89)
        self.assertEqual([call for call in calls if call[0] in ("cold", "header")],
                         [("header", bench.HOT, bench.HOT_VDD, "header_hot.spice")])
        self.assertIn("cold_gm = 3\n", said)

    def test_cold_at_another_supply_is_trimmed_again(self):
        calls, _ = self.run_main("tt", -40, 1.8)
        self.assertIn(("header", bench.COLD, bench.COLD_VDD, "header_cold.spice"), calls)
        self.assertEqual(len([call for call in calls if call[0] == "cold"]), 1)


if __name__ == "__main__":
    unittest.main()
