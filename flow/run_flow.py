#!/usr/bin/env python3
# ==============================================================================
# run_flow.py           Logic through the OpenROAD flow, and its figures
# ==============================================================================

import os
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from aldra.flowreport import (FlowReportError, antenna_violations, cell_count, clock_period,
                              corner_timing, derate_pct, design_area, route_violations,
                              section, sections)

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CONFIG = "flow/config.mk"
SDC = "flow/aldra_ctrl.sdc"
DESIGN = "aldra_ctrl"
PLATFORM = "sky130hd"
CORES = 2

KIT_LIB_DIR = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def fail(message):
    raise SystemExit(f"flow: {message}")


def run(command, log_path, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        for line in text.splitlines()[-30:]:
            print(f"| {line}")
        fail(f"{' '.join(command[:2])} ended with status {result.returncode} (log {log_path})")
    return text


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow_run")
    folder = os.path.abspath(folder)
    work = os.path.join(folder, "orfs")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")

    # Fresh work area, so make rebuilds every step
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    start = time.time()

    # --------------------------------------------------------------------------
    # Flow
    # --------------------------------------------------------------------------

    run(["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
         f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"],
        os.path.join(folder, "make.log"))

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    odb = os.path.join(results, "6_final.odb")
    spef = os.path.join(results, "6_final.spef")
    for path in (odb, spef):
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            fail(f"the flow left no {path}")

    # --------------------------------------------------------------------------
    # Sign-off sessions, one corner loaded in each
    # --------------------------------------------------------------------------

    base_env = dict(os.environ, ALDRA_ODB=odb, ALDRA_SPEF=spef, ALDRA_SDC=os.path.join(ROOT, SDC))
    openroad = ["openroad", "-exit", "-no_init", "-threads", str(CORES)]
    timing = {}
    used_sdc = {}
    for corner, lib in CORNERS.items():
        used_sdc[corner] = os.path.join(folder, f"used_{corner}.sdc")
        env = dict(base_env, ALDRA_CORNER=corner, ALDRA_SDC_USED=used_sdc[corner],
                   ALDRA_LIB=os.path.join(os.environ["PDK_ROOT"], KIT_LIB_DIR, lib))
        report = os.path.join(folder, f"timing_{corner}.rpt")
        text = run(openroad + ["flow/timing.tcl"], report, env)
        timing[corner] = corner_timing(text)
        if timing[corner]["corner"] != corner:
            fail(f"the {corner} session reports corner {timing[corner]['corner']}")

    env = dict(base_env, ALDRA_ANTENNA_REPORT=os.path.join(folder, "antennas.rpt"))
    layout = sections(run(openroad + ["flow/layout.tcl"], os.path.join(folder, "layout.rpt"), env))

    # --------------------------------------------------------------------------
    # Figures
    # --------------------------------------------------------------------------

    # The worst of both sessions' constraints
    period = max(clock_period(read(path), "clk") for path in used_sdc.values())
    derate = min(derate_pct(read(path)) for path in used_sdc.values())

    figures = {
        "period_ns": f"{period:.3f}",
        "derate_pct": f"{derate:.2f}",
        "setup_slack_slow_ns": f"{timing['slow']['setup']:.3f}",
        "hold_slack_slow_ns": f"{timing['slow']['hold']:.3f}",
        "setup_slack_fast_ns": f"{timing['fast']['setup']:.3f}",
        "hold_slack_fast_ns": f"{timing['fast']['hold']:.3f}",
        "route_violations": route_violations(read(os.path.join(logs, "5_2_route.log"))),
        "antenna_violations": antenna_violations(section(layout, "antennas")),
        "area_um2": f"{design_area(section(layout, 'area')):.0f}",
        "cell_count": cell_count(section(layout, "cells")),
    }
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = f"{(usage.ru_utime + usage.ru_stime) / 60:.2f}"

    print(f"flow and sessions took {(time.time() - start) / 60:.1f} minutes of wall time")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowReportError as error:
        fail(str(error))
