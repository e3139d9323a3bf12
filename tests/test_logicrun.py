# ==============================================================================
# test_logicrun.py      Tests of the logic bench's result reading
# ==============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from aldra.logicrun import LogicRunError, case_result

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


if __name__ == "__main__":
    unittest.main()
