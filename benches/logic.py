#!/usr/bin/env python3
# ==============================================================================
# logic.py              Logic bench: every case around the loop model
# ==============================================================================

import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from aldra.logicrun import LogicRunError, case_params, case_result, read_params, write_params

# ------------------------------------------------------------------------------
# Sources and cases
# ------------------------------------------------------------------------------

RTL = ["rtl/aldra_sync.sv", "rtl/aldra_fb_count.sv", "rtl/aldra_regs.sv", "rtl/aldra_ctrl.sv"]
MODEL = "model/aldra_model.sv"
BENCH = "benches/logic/aldra_logic_tb.sv"
CASE_FOLDER = "tests/cases/logic"
BASE = "base"

# Case name and the file of its model parameters, which overrides the base.
# The pool takes the cases in this order, so the three longest come first.
CASES = [
    ("reset",            "normal"),
    ("drift_back",       "normal"),
    ("drift_down",       "normal"),
    ("drift_up",         "normal"),
    ("normal",           "normal"),
    ("offset_020",       "offset_020"),
    ("offset_045",       "offset_045"),
    ("range_top",        "range_top"),
    ("range_bottom",     "range_bottom"),
    ("railed",           "railed"),
    ("railed_slow",      "railed_slow"),
    ("no_band_holds",    "no_band_holds"),
    ("slip",             "normal"),
    ("manual_band",      "normal"),
    ("gm_tank",          "gm_tank"),
    ("slow_detector",    "slow_detector"),
    ("band_missed",      "band_missed"),
    ("no_amplitude",     "no_amplitude"),
    ("amplitude_stuck",  "amplitude_stuck"),
    ("enable",           "normal"),
    ("track_stop",       "normal"),
    ("track_fade",       "normal"),
    ("amplitude_lock",   "normal"),
    ("amplitude_drift",  "amplitude_drift"),
    ("hold_stop",        "normal"),
    ("hold_fade",        "normal"),
    ("tie_above",        "offset_045"),
    ("tie_below",        "offset_055"),
    ("manual_gm",        "normal"),
    ("restart_limit",    "restart_limit"),
    ("gate_settle",      "gate_settle"),
]

# A case ends on its own simulated-time limit. This wall-clock limit only
# catches a simulator that stops advancing time.
WALL_LIMIT = 600

# Cases run at once. The count is fixed rather than taken from the machine, so
# that every host sees the same load and the same wall-clock margin.
JOBS = 4


def compile_bench(folder, model):
    image = os.path.join(folder, "logic.vvp")
    sources = [os.path.join(ROOT, path) for path in RTL + [model, BENCH]]
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit("logic: the bench does not compile")
    return image


def read_case_file(name):
    path = os.path.join(ROOT, CASE_FOLDER, name + ".txt")
    try:
        with open(path) as handle:
            return read_params(handle.read(), path)
    except OSError as error:
        raise SystemExit(f"logic: cannot read {path}: {error}")


def run_case(image, folder, name, base, case, source):
    case_folder = os.path.join(folder, name)
    os.makedirs(case_folder, exist_ok=True)
    params_path = os.path.join(case_folder, name + ".params")
    with open(params_path, "w") as handle:
        handle.write(write_params(case_params(base, case, source)))
    command = ["vvp", "-n", image, f"+case={name}", f"+model_params={params_path}"]
    log_path = os.path.join(case_folder, name + ".log")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=WALL_LIMIT,
                                cwd=case_folder)
        text = result.stdout + result.stderr
    except subprocess.TimeoutExpired as error:
        text = (error.stdout or b"").decode(errors="replace") + "\nwall-clock limit reached\n"
        result = None
    with open(log_path, "w") as handle:
        handle.write(text)
    if result is None or result.returncode != 0:
        raise LogicRunError(f"the simulation did not finish (log {log_path})")
    return case_result(text)


def main():
    parser = argparse.ArgumentParser(description="Run the logic bench around the loop model.")
    parser.add_argument("--model", default=MODEL, help="loop model source, from the project root")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="cases run at once")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)
    image = compile_bench(folder, options.model)

    # Case files
    base = read_case_file(BASE)
    selected = [(name, read_case_file(params_name), params_name)
                for name, params_name in CASES if not options.case or name in options.case]

    # Runs on the pool, reported in the order of CASES
    failures = 0
    unknown_outputs = None
    unfinished = []
    pool = ThreadPoolExecutor(max_workers=options.jobs)
    try:
        runs = [(name, pool.submit(run_case, image, folder, name, base, case, source))
                for name, case, source in selected]
        for name, run in runs:
            try:
                result = run.result()
            except LogicRunError as error:
                print(f"case {name}: {error}")
                failures += 1
                unfinished.append(name)
                continue
            failures += result["failures"]
            for message in result["messages"]:
                print(f"case {name}: {message}")
            if result["unknown_outputs"] is not None:
                unknown_outputs = result["unknown_outputs"]
            print(f"case {name}: {'passed' if result['failures'] == 0 else 'failed'}")
    finally:
        # Drop the queued cases if the bench is interrupted, rather than start
        # them while the running ones finish.
        pool.shutdown(cancel_futures=True)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    if unknown_outputs is not None:
        print(f"unknown_outputs = {unknown_outputs}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    if unfinished:
        raise SystemExit("logic: cases that did not finish: " + ", ".join(unfinished))
    if unknown_outputs is None and (not options.case or "reset" in options.case):
        raise SystemExit("logic: the reset test printed no unknown_outputs")


if __name__ == "__main__":
    main()
