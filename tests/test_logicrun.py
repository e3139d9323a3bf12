# ==============================================================================
# test_logicrun.py      Tests of the logic bench's result reading
# ==============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra.logicrun import BANDS, LogicRunError, case_params, case_result, read_params, write_params

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class CaseResult(unittest.TestCase):

    def test_failures_and_messages(self):
        result = case_result(read("logic_two_failures.log"))
        self.assertEqual(result["failures"], 2)
        self.assertIsNone(result["unknown_outputs"])
        self.assertEqual(result["messages"][0], "gm trim must stop at code 7, stopped at 6")

    def test_reset_figure(self):
        result = case_result(read("logic_reset.log"))
        self.assertEqual(result["unknown_outputs"], 3)
        self.assertEqual(result["failures"], 0)

    def test_run_cut_short(self):
        with self.assertRaises(LogicRunError):
            case_result(read("logic_truncated.log"))

    def test_garbled_count(self):
        with self.assertRaises(LogicRunError):
            case_result(read("logic_garbled.log"))

    def test_count_against_messages(self):
        with self.assertRaises(LogicRunError):
            case_result(read("logic_miscounted.log"))

    def test_printed_twice(self):
        with self.assertRaises(LogicRunError):
            case_result("failures = 0\nfailures = 0\n")

    def test_empty(self):
        with self.assertRaises(LogicRunError):
            case_result("")


class CaseParams(unittest.TestCase):

    def setUp(self):
        self.base = read_params(read("logic_params_base.txt"), "base")
        for code in range(BANDS):
            self.base.setdefault(f"f_band_{code:02d}", "1e9")

    def test_base_read(self):
        params = read_params(read("logic_params_base.txt"), "base")
        self.assertEqual(params, {"vmid": "0.9", "kvco": "42e6", "f_band_00": "1.70e9"})

    def test_band_table(self):
        merged = case_params(self.base, {"band_0": "1.73e9", "band_step": "10e6"})
        self.assertAlmostEqual(float(merged["f_band_00"]), 1.73e9)
        self.assertAlmostEqual(float(merged["f_band_13"]), 1.60e9)
        self.assertAlmostEqual(float(merged["f_band_31"]), 1.42e9)
        self.assertNotIn("band_0", merged)

    def test_override_and_base_kept(self):
        merged = case_params(self.base, {"kvco": "30e6"})
        self.assertEqual(merged["kvco"], "30e6")
        self.assertEqual(merged["vmid"], "0.9")
        self.assertEqual(self.base["kvco"], "42e6")

    def test_written_back(self):
        merged = case_params(self.base, {"kvco": "30e6"})
        self.assertEqual(read_params(write_params(merged), "written"), merged)

    def test_unknown_name(self):
        with self.assertRaises(LogicRunError):
            case_params(self.base, {"kvco_typo": "30e6"})

    def test_band_step_alone(self):
        with self.assertRaises(LogicRunError):
            case_params(self.base, {"band_step": "10e6"})

    def test_garbled_file(self):
        with self.assertRaises(LogicRunError):
            read_params(read("logic_params_garbled.txt"), "garbled")

    def test_not_a_number(self):
        with self.assertRaises(LogicRunError):
            read_params("vmid high\n", "text")

    def test_given_twice(self):
        with self.assertRaises(LogicRunError):
            read_params("vmid 0.9\nvmid 0.8\n", "text")


if __name__ == "__main__":
    unittest.main()
