#!/usr/bin/env python3
# ==============================================================================
# loop.py               Closed-loop transistor run and its figures
# ==============================================================================

import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from aldra.loopmeas import lock_figures, power_mw
from aldra.waveform import WaveformError, crossings, read_wrdata

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

REF_PERIOD   = 10e-9
REF_DELAY    = 1e-9          # reference starts this late on the first fb edge
START_WINDOW = 60e-9         # long enough for the tank to start and fb to toggle
STOP         = 1.4e-6
MAX_STEP     = 6e-12         # 50 steps a cycle of the 3.2 GHz output
LOCK_CYCLES  = 20

# Band and gm codes that calibration picks, and vctrl at lock, at each corner.
PRESETS = {
    "tt":      {"band": 16, "gm": 8, "vctrl": 0.9},
    "ss_hot":  {"band": 16, "gm": 8, "vctrl": 0.9},
    "ff_cold": {"band": 16, "gm": 8, "vctrl": 0.9},
}

# Levels above the leaf cells, by the block whose stand-in replaces them
LEVELS = {
    "vco":     ["spice/coil.spice", "spice/vco.spice"],
    "divider": ["spice/divider.spice"],
}
STAND_INS = ("vco", "divider", "pfd", "charge_pump", "bias", "amp_det", "tia",
             "out_buffer")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def code_nets(value, width):
    return " ".join("vdd" if (value >> bit) & 1 else "0" for bit in range(width))


def top_level(folder, stand_ins):
    """spice/aldra.spice, with the named blocks swapped for their stand-ins."""
    path = os.path.join(ROOT, "spice", "aldra.spice")
    if not stand_ins:
        return path
    with open(path) as handle:
        lines = handle.read().split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX+" and words[-1] in stand_ins:
            lines[number] = line + "_model"
    copy = os.path.join(folder, "aldra_stand_ins.spice")
    with open(copy, "w") as handle:
        handle.write("\n".join(lines))
    return copy


def deck(corner, preset, vdd, ref_start, stop, cp_en, stand_ins, folder):
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    for block, files in LEVELS.items():
        if block not in stand_ins:
            includes += [os.path.join(ROOT, level) for level in files]
    if stand_ins:
        includes.append(os.path.join(ROOT, "benches", "behavioural.spice"))
    includes.append(top_level(folder, stand_ins))
    includes.append(os.path.join(ROOT, "benches", "drivers.spice"))
    lines = [f"* ALDRA closed loop at {corner}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        f"vdd   vdd   0 {vdd}",
        f"vbench bench 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {vdd} {ref_start:.6e} 50p 50p "
        f"{REF_PERIOD / 2 - 50e-12:.6e} {REF_PERIOD:.6e})",
        "xrefdrv refsrc ref bench 0 clock_drive",
        "",
        "xtop vdd 0 ref vdd vdd " + ("vdd" if cp_en else "0") + " 0",
        "+ " + code_nets(preset["band"], 5) + " " + code_nets(preset["gm"], 4),
        "+ ck_out fb amp_hi aldra",
        "",
        "* next stages: 30 fF clock load, synchroniser input on amp_hi",
        "xload ck_out 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87",
        "xsyncp amp_sync amp_hi bench bench sky130_fd_pr__pfet_01v8 l=0.15 w=0.84",
        "xsyncn amp_sync amp_hi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42",
        "",
        f".ic v(xtop.vctrl)={preset['vctrl']} v(xtop.tp)={vdd / 2 + 0.1:.3f} "
        f"v(xtop.tn)={vdd / 2 - 0.1:.3f}",
        ".options method=trap",
        ".save v(ref) v(fb) v(xtop.vctrl) i(vdd)",
        f".tran 2p {stop:.6e} 0 {MAX_STEP:.3e}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt v(ref) v(fb) v(xtop.vctrl) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
    data = os.path.join(folder, "loop.txt")
    named = os.path.join(folder, name + ".txt")
    os.replace(data, named)
    return read_wrdata(named, ["v(ref)", "v(fb)", "v(xtop.vctrl)", "i(vdd)"])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def first_fb_edge(folder, corner, preset, vdd, stand_ins):
    # The pump is off here. Up to the first fb edge the tank and divider run
    # as they will in the closed run, where the reference then follows.
    text = deck(corner, preset, vdd, START_WINDOW + REF_PERIOD, START_WINDOW, False,
                stand_ins, folder)
    time, (_, fb, _, _) = simulate(folder, "start", text)
    edges = crossings(time, fb, vdd / 2, "rise")
    if not edges:
        raise WaveformError("fb never rose in the start window")
    return edges[0]


def closed_loop(folder, corner, preset, vdd, stand_ins=()):
    fb_edge = first_fb_edge(folder, corner, preset, vdd, stand_ins)
    text = deck(corner, preset, vdd, fb_edge + REF_DELAY - 100e-12, STOP, True,
                stand_ins, folder)
    time, (ref, fb, vctrl, supply) = simulate(folder, "loop", text)

    ref_edges = crossings(time, ref, vdd / 2, "rise")
    fb_edges = crossings(time, fb, vdd / 2, "rise")
    figures = lock_figures(ref_edges, fb_edges, REF_PERIOD, LOCK_CYCLES)
    start = ref_edges[-LOCK_CYCLES - 1]
    figures["power_mw"] = power_mw(time, [-current for current in supply], vdd,
                                   start, start + LOCK_CYCLES * REF_PERIOD)
    figures["vctrl_lock_v"] = vctrl[-1]
    figures["first_error_ps"] = (ref_edges[0] - fb_edge) * 1e12
    return figures


def main():
    # Bring-up runs name the blocks that stay behavioural: loop.py loop vco,divider
    if len(sys.argv) not in (2, 3) or sys.argv[1] != "loop":
        sys.exit("usage: loop.py loop [stand-in,...]")
    stand_ins = tuple(sys.argv[2].split(",")) if len(sys.argv) == 3 else ()
    unknown = [block for block in stand_ins if block not in STAND_INS]
    if unknown:
        sys.exit(f"no stand-in for {unknown}")
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = os.environ["SIGNOFF_DIR"]
    if corner not in PRESETS:
        sys.exit(f"no preset codes for corner {corner}")

    figures = closed_loop(folder, corner, PRESETS[corner], vdd, stand_ins)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = cpu.ru_utime + cpu.ru_stime

    for name in ("locked", "worst_error_ps", "power_mw", "vctrl_lock_v",
                 "first_error_ps", "cpu_s"):
        if figures[name] == figures[name]:
            print(f"{name} = {figures[name]:.6g}")
        else:
            print(f"{name} not measured: a cycle slipped in the lock window")


if __name__ == "__main__":
    main()
