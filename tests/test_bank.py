# ==============================================================================
# test_bank.py          Tests of the capacitor bank step measurement
# ==============================================================================

import math
import os
import subprocess
import sys
import tempfile
import unittest

from aldra import bank

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "python", "aldra", "bank.py")

FF = 1e-15
FREQUENCY = 1.6e9


def table_lines(capacitance, conductance=1e-4, order=None):
    """bank.dat rows for a list of capacitances, in code order unless told."""
    codes = list(range(len(capacitance))) if order is None else order
    return [f" {FREQUENCY:.10e}  {code:.10e}  {conductance:.10e}  "
            f"{2 * math.pi * FREQUENCY * capacitance[code]:.10e} " for code in codes]


def linear_bank(offset=3200 * FF, step=56 * FF):
    return [offset + code * step for code in range(bank.CODES)]


class StepTest(unittest.TestCase):

    def test_linear_bank_has_no_dnl(self):
        dnl, mean = bank.step_figures(linear_bank())
        self.assertLess(dnl, 1e-9)
        self.assertAlmostEqual(mean / FF, 56.0, places=6)

    def test_doubled_first_step(self):
        capacitance = linear_bank()
        capacitance[1:] = [value + 56 * FF for value in capacitance[1:]]
        dnl, mean = bank.step_figures(capacitance)
        self.assertAlmostEqual(mean / FF, 56.0 * 32 / 31, places=6)
        self.assertAlmostEqual(dnl, 2 * 31 / 32 - 1, places=9)

    def test_doubled_last_step(self):
        capacitance = linear_bank()
        capacitance[-1] += 56 * FF
        dnl, _ = bank.step_figures(capacitance)
        self.assertAlmostEqual(dnl, 2 * 31 / 32 - 1, places=9)

    def test_missing_step_counts_against_the_mean(self):
        capacitance = linear_bank()
        capacitance[16:] = [value - 56 * FF for value in capacitance[16:]]
        dnl, mean = bank.step_figures(capacitance)
        self.assertAlmostEqual(mean / FF, 56.0 * 30 / 31, places=6)
        self.assertAlmostEqual(dnl, 1.0, places=9)

    def test_falling_bank_fails(self):
        with self.assertRaises(bank.BankError):
            bank.step_figures(list(reversed(linear_bank())))


class TableTest(unittest.TestCase):

    def write(self, lines):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write("\n".join(lines) + "\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_figures_of_a_known_bank(self):
        rows = bank.read_table(self.write(table_lines(linear_bank(), conductance=2e-4)))
        result = bank.figures(rows)
        self.assertLess(result["dnl_max_lsb"], 1e-6)
        self.assertAlmostEqual(result["mean_step_ff"], 56.0, places=4)
        self.assertAlmostEqual(result["c_off_ff"], 3200.0, places=3)
        self.assertAlmostEqual(result["c_on_ff"], 3200.0 + 31 * 56.0, places=3)
        self.assertAlmostEqual(result["rp_bottom_ohm"], 5000.0, places=3)

    def test_rows_are_taken_by_code(self):
        capacitance = linear_bank()
        capacitance[-1] += 56 * FF
        order = list(reversed(range(bank.CODES)))
        result = bank.figures(bank.read_table(self.write(table_lines(capacitance, order=order))))
        self.assertAlmostEqual(result["dnl_max_lsb"], 2 * 31 / 32 - 1, places=6)
        self.assertAlmostEqual(result["c_on_ff"], 3200.0 + 32 * 56.0, places=3)

    def test_repeated_code_fails(self):
        lines = table_lines(linear_bank())
        lines[5] = lines[4]
        with self.assertRaises(bank.BankError):
            bank.read_table(self.write(lines))

    def test_short_table_fails(self):
        with self.assertRaises(bank.BankError):
            bank.read_table(os.path.join(CASES, "bank_short.dat"))

    def test_garbled_table_fails(self):
        with self.assertRaises(bank.BankError):
            bank.read_table(os.path.join(CASES, "bank_garbled.dat"))

    def test_missing_table_fails(self):
        with self.assertRaises(bank.BankError):
            bank.read_table(os.path.join(CASES, "bank_absent.dat"))

    def test_negative_conductance_fails(self):
        rows = bank.read_table(self.write(table_lines(linear_bank(), conductance=-1e-4)))
        with self.assertRaises(bank.BankError):
            bank.figures(rows)


class ScriptTest(unittest.TestCase):

    def test_empty_run_folder_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("dnl_max_lsb", done.stdout)

    def test_run_folder_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "bank.dat"), "w") as handle:
                handle.write("\n".join(table_lines(linear_bank())) + "\n")
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write("Total analysis time (seconds) = 6\n")
            done = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("mean_step_ff = 56", done.stdout)
        self.assertIn("cpu_min = 0.1\n", done.stdout)


if __name__ == "__main__":
    unittest.main()
