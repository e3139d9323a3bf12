# ==============================================================================
# bank.py               Capacitor bank steps from its admittance table
# ==============================================================================

import math
import os
import sys

CODES = 32


class BankError(Exception):
    pass


# ------------------------------------------------------------------------------
# Table from bench bank
# ------------------------------------------------------------------------------

def read_table(path):
    """Rows of (frequency, code, real, imaginary) admittance, sorted by code.

    Every code from 0 to 31 must appear once, at one frequency.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BankError(f"cannot read {path}: {error}")
    rows = {}
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 4:
            raise BankError(f"{path} line {number}: {len(fields)} fields, 4 expected")
        try:
            frequency, code, real, imaginary = map(float, fields)
        except ValueError:
            raise BankError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise BankError(f"{path} line {number}: value not finite")
        if code != round(code) or not 0 <= code < CODES:
            raise BankError(f"{path} line {number}: code {code:g} out of range")
        if int(code) in rows:
            raise BankError(f"{path}: code {int(code)} appears twice")
        rows[int(code)] = (frequency, real, imaginary)
    if len(rows) != CODES:
        raise BankError(f"{path} holds {len(rows)} codes, {CODES} expected")
    if len({row[0] for row in rows.values()}) != 1 or rows[0][0] <= 0:
        raise BankError(f"{path}: codes were not run at one positive frequency")
    return [rows[code] for code in range(CODES)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def capacitances(rows):
    """Differential capacitance in farads of each code."""
    return [imaginary / (2 * math.pi * frequency) for frequency, _, imaginary in rows]


def step_figures(capacitance):
    """(largest |step / mean step - 1|, mean step) over consecutive codes."""
    if len(capacitance) < 2:
        raise BankError("a bank needs at least two codes")
    steps = [high - low for low, high in zip(capacitance, capacitance[1:])]
    mean = (capacitance[-1] - capacitance[0]) / len(steps)
    if mean <= 0:
        raise BankError(f"capacitance falls from the first code to the last ({mean:.3g} F a step)")
    return max(abs(step / mean - 1) for step in steps), mean


def parallel_resistance(row):
    """Parallel resistance in ohms of one code's admittance."""
    _, real, _ = row
    if real <= 0:
        raise BankError(f"conductance {real:.3g} S is not positive")
    return 1 / real


def figures(rows):
    capacitance = capacitances(rows)
    dnl, mean = step_figures(capacitance)
    return {
        "dnl_max_lsb": dnl,
        "mean_step_ff": mean * 1e15,
        "c_off_ff": capacitance[0] * 1e15,
        "c_on_ff": capacitance[-1] * 1e15,
        "rp_bottom_ohm": parallel_resistance(rows[0]),
        "rp_top_ohm": parallel_resistance(rows[-1]),
    }


def analysis_minutes(path):
    """CPU minutes of the deck's analyses, from the `rusage time` line of its log."""
    try:
        with open(path) as handle:
            found = [line for line in handle if line.startswith("Total analysis time")]
    except OSError as error:
        raise BankError(f"cannot read {path}: {error}")
    if not found:
        raise BankError(f"{path} has no analysis time")
    try:
        return sum(float(line.split("=")[1]) for line in found) / 60.0
    except (IndexError, ValueError):
        raise BankError(f"{path}: garbled analysis time")


# ------------------------------------------------------------------------------
# Post script of bench bank
# ------------------------------------------------------------------------------

def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("bank.py: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        result = figures(read_table(os.path.join(directory, "bank.dat")))
        result["cpu_min"] = analysis_minutes(os.path.join(directory, "run.log"))
    except BankError as error:
        print(f"bank.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
