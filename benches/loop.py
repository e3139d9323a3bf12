#!/usr/bin/env python3
# ==============================================================================
# loop.py               Closed-loop runs and their figures
# ==============================================================================

import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from aldra import blocks
from aldra.loopmeas import clock_figures, fit_quadratic, lock_figures, power_mw, ten_cycle_checks
from aldra.tuning import harmonic, peak_amplitude
from aldra.waveform import WaveformError, crossings, read_wrdata

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

REF_PERIOD   = 10e-9
REF_DELAY    = 1e-9          # phase error at the first pumped edge
CHECK_DELAY  = 100e-12       # phase error of the ten-cycle transistor run
CHECK_CYCLES = 10
START_SETTLE = 40e-9         # tank started and fb driven by it
START_STOP   = 70e-9
STOP         = 2.4e-6
MAX_STEP     = 6e-12         # 50 steps a cycle of the 3.2 GHz output
PROBE_STEP   = 12e-12        # 50 steps a tank cycle, for frequency alone
SETTLE_STEP  = 100e-12       # nothing in the settling run runs at the tank rate
LOCK_CYCLES  = 20
SWING_MIN    = 0.2           # V above mid-supply on tp once the tank runs
TRIM_THRESHOLD = 0.5         # V peak on the tank, amp_det's threshold
GM_TOP       = 15
TANK_TARGET  = 1.6e9
VMID         = 0.9           # vctrl held during band search
KVCO_TANK    = 40e6          # Hz/V at the tank, first step of the vctrl preset
VCTRL_RANGE  = (0.35, 1.45)
FIT_SPAN     = 0.15          # V each side of lock for the oscillator fit
PRESET_PPM   = 500           # largest tank error left before a closed run

# Band and gm codes at each corner as the tuning bench found them on the
# schematic: the band nearest 1.6 GHz at vctrl 0.9 V and the lowest gm with
# 0.5 V peak on the tank. The run then compares the band with both neighbours
# and steps gm from the preset, as calibration does.
PRESETS = {
    "tt":      {"band": 13, "gm": 1},
    "ss_hot":  {"band": 5,  "gm": 2},
    "ff_cold": {"band": 24, "gm": 1},
}

# Levels above the leaf cells, by the block whose stand-in replaces them
LEVELS = {
    "vco":     ["spice/vco.spice"],
    "divider": ["spice/divider.spice"],
}
STAND_INS = ("vco", "divider", "pfd", "charge_pump", "bias", "amp_det", "tia",
             "out_buffer")

# Blocks of the settling run that are not transistors. The amplitude detector
# and the output path hang off the oscillator's outputs and take no part in
# settling. The ten-cycle run has them all on transistors.
SETTLE_STAND_INS = ("vco", "divider", "amp_det", "tia", "out_buffer")

VECTORS = ["v(ref)", "v(fb)", "v(xtop.vctrl)", "v(xtop.tp)", "i(vdd)", "v(ck_out)",
           "v(xtop.ct)", "v(xtop.tn)"]


class Setup:
    """What every deck of one corner shares."""

    def __init__(self, corner, vdd, folder, stand_ins=(), fitted=None):
        self.corner = corner
        self.vdd = vdd
        self.folder = folder
        self.stand_ins = stand_ins
        self.fitted = fitted

    def with_fit(self, fitted):
        return Setup(self.corner, self.vdd, self.folder, SETTLE_STAND_INS, fitted)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def code_nets(value, width):
    return " ".join("vdd" if (value >> bit) & 1 else "0" for bit in range(width))


def top_level(setup):
    """spice/aldra.spice, with the named blocks swapped for their stand-ins."""
    path = os.path.join(ROOT, "spice", "aldra.spice")
    if not setup.stand_ins:
        return path
    with open(path) as handle:
        lines = handle.read().split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "xX+" or words[-1] not in setup.stand_ins:
            continue
        if words[-1] == "vco" and setup.fitted:
            fit = setup.fitted
            lines[number] = (line + f"_fitted f0={fit['f0']:.6e} k1={fit['k1']:.6e}"
                             f" k2={fit['k2']:.6e} v0={fit['v0']:.4f}")
        elif words[-1] == "divider" and setup.fitted:
            lines[number] = line + "_fitted"
        else:
            lines[number] = line + "_model"
    copy = os.path.join(setup.folder, "aldra_stand_ins.spice")
    with open(copy, "w") as handle:
        handle.write("\n".join(lines))
    return copy


def deck(setup, codes, ref_delay, pump_on, stop, max_step=MAX_STEP):
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    for block, files in LEVELS.items():
        if block not in setup.stand_ins:
            includes += [os.path.join(ROOT, level) for level in files]
    if setup.stand_ins:
        includes.append(os.path.join(ROOT, "benches", "behavioural.spice"))
    includes.append(top_level(setup))
    includes.append(os.path.join(ROOT, "benches", "drivers.spice"))
    vdd = setup.vdd

    # The pump enable stands for the calibration logic's cp_en, which goes
    # high once the codes are set. It reaches the pump through a kit driver.
    lines = [f"* ALDRA closed loop at {setup.corner}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        f"vdd    vdd   0 {vdd}",
        f"vbench bench 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay:.6e} 50p 50p "
        f"{REF_PERIOD / 2 - 50e-12:.6e} {REF_PERIOD:.6e})",
        "xrefdrv refsrc ref bench 0 clock_drive",
        f"vcpsrc cpsrc 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 100e-12:.6e} {vdd})",
        "xcpdrv cpsrc cp_en bench 0 clock_drive",
        "",
        "xtop vdd 0 ref vdd vdd cp_en 0",
        "+ " + code_nets(codes["band"], 5) + " " + code_nets(codes["gm"], 4),
        "+ ck_out fb amp_hi aldra",
        "",
        "* Next stages: 30 fF clock load, synchroniser input on amp_hi",
        "xload ck_out 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87",
        "xsyncp amp_sync amp_hi bench bench sky130_fd_pr__pfet_01v8 l=0.15 w=0.84",
        "xsyncn amp_sync amp_hi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42",
        "",
        f".ic v(xtop.vctrl)={codes['vctrl']}",
        "" if "vco" in setup.stand_ins else
        "* Kick on the varactor gates: on tp and tn it drives the coil too hard\n"
        ".ic v(xtop.xvco.xvar.gp)=1.65 v(xtop.xvco.xvar.gn)=1.15",
        ".options method=trap",
        ".save " + " ".join(VECTORS),
        f".tran 2p {stop:.6e} 0 {max_step:.3e}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata run.txt " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(setup, name, text):
    folder = setup.folder
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
    with open(log_path) as log:
        for line in log:
            if "timestep too small" in line.lower() or line.lower().startswith("error"):
                raise RuntimeError(f"{name}.log: {line.strip()}")
    named = os.path.join(folder, name + ".txt")
    os.replace(os.path.join(folder, "run.txt"), named)
    return read_wrdata(named, VECTORS)


# ------------------------------------------------------------------------------
# Open-loop runs: band, vctrl preset and the oscillator fit
# ------------------------------------------------------------------------------

def start_run(setup, name, codes, max_step=MAX_STEP):
    """Tank frequency, swing and the first fb edge after start-up, pump off.

    With the tank at rest the divider's first stage rings near 100 MHz on its
    own, so an fb edge alone does not show that the tank runs.
    """
    text = deck(setup, codes, 0.5 * REF_PERIOD, 2 * START_STOP, START_STOP, max_step)
    time, (_, fb, _, tank, _, _, _, other) = simulate(setup, name, text)
    swing = max(v for t, v in zip(time, tank) if t >= START_SETTLE) - setup.vdd / 2
    if swing < SWING_MIN:
        raise WaveformError(f"{name}: tank swing {swing:.3f} V after "
                            f"{START_SETTLE * 1e9:g} ns: the oscillator did not start")
    middle = setup.vdd / 2
    cycles = [edge for edge in crossings(time, tank, middle, "rise") if edge >= START_SETTLE]
    fb_edges = [edge for edge in crossings(time, fb, middle, "rise") if edge >= START_SETTLE]
    if len(cycles) < 2 or not fb_edges:
        raise WaveformError(f"{name}: no tank cycles or fb edge after start-up")
    frequency = (len(cycles) - 1) / (cycles[-1] - cycles[0])
    amplitude = 0.5 * (peak_amplitude(time, tank, cycles[0], cycles[-1])
                       + peak_amplitude(time, other, cycles[0], cycles[-1]))
    return {"frequency": frequency, "fb_edge": fb_edges[0], "swing": swing,
            "amplitude": amplitude}


def pick_band(setup, preset):
    """Band nearest the target at vmid among the preset and its neighbours."""
    found = {}
    for band in (preset["band"] - 1, preset["band"], preset["band"] + 1):
        if 0 <= band < 32:
            codes = dict(preset, band=band, vctrl=VMID)
            found[band] = start_run(setup, f"band{band:02d}", codes, PROBE_STEP)
    band = min(found, key=lambda code: abs(found[code]["frequency"] - TANK_TARGET))
    return dict(preset, band=band, vctrl=VMID), found[band]


def pick_gm(setup, codes, at_code):
    """Lowest gm code with the tank at amp_det's threshold, stepping from the preset.

    Returns the codes and the start run at the chosen gm.
    """
    gm, run = codes["gm"], at_code
    if run["amplitude"] >= TRIM_THRESHOLD:
        while gm > 0:
            # A code too weak to start the tank is below the threshold too
            try:
                lower = start_run(setup, f"gm{gm - 1:02d}", dict(codes, gm=gm - 1), PROBE_STEP)
            except WaveformError:
                break
            if lower["amplitude"] < TRIM_THRESHOLD:
                break
            gm, run = gm - 1, lower
    else:
        while run["amplitude"] < TRIM_THRESHOLD:
            if gm == GM_TOP:
                raise WaveformError(f"tank below {TRIM_THRESHOLD} V peak at gm {GM_TOP}")
            gm += 1
            run = start_run(setup, f"gm{gm:02d}", dict(codes, gm=gm), PROBE_STEP)
    return dict(codes, gm=gm), run


def calibrate(setup, preset):
    """Band and gm as calibration picks them, at vctrl = vmid.

    The band is compared with its neighbours again at the trimmed gm, since
    the tank moves with the amplitude.
    """
    codes, at_vmid = pick_band(setup, preset)
    trimmed, at_vmid = pick_gm(setup, codes, at_vmid)
    if trimmed["gm"] != codes["gm"]:
        trimmed, at_vmid = pick_band(setup, trimmed)
    return trimmed, at_vmid


def preset_vctrl(setup, codes, at_vmid):
    """vctrl at lock by secant steps from vmid, and the start run there.

    Returns the codes, the last start run and every (vctrl, frequency) point.
    """
    points = [(VMID, at_vmid["frequency"])]
    guess = VMID + (TANK_TARGET - at_vmid["frequency"]) / KVCO_TANK
    for attempt in range(3):
        guess = min(max(guess, VCTRL_RANGE[0]), VCTRL_RANGE[1])
        codes = dict(codes, vctrl=guess)
        start = start_run(setup, f"start{attempt}", codes)
        points.append((guess, start["frequency"]))
        if abs(start["frequency"] / TANK_TARGET - 1) * 1e6 <= PRESET_PPM:
            break
        (v_old, f_old), (v_new, f_new) = points[-2], points[-1]
        if f_new == f_old:
            break
        guess = v_new + (TANK_TARGET - f_new) * (v_new - v_old) / (f_new - f_old)
    return codes, start, points


def fit_oscillator(setup, codes, points):
    """Quadratic f(vctrl) of the band about its lock value, from transistors."""
    lock = codes["vctrl"]
    for side, vctrl in (("below", lock - FIT_SPAN), ("above", lock + FIT_SPAN)):
        vctrl = min(max(vctrl, VCTRL_RANGE[0]), VCTRL_RANGE[1])
        run = start_run(setup, f"fit_{side}", dict(codes, vctrl=vctrl), PROBE_STEP)
        points.append((vctrl, run["frequency"]))
    f0, k1, k2 = fit_quadratic(points, lock)
    return {"f0": f0, "k1": k1, "k2": k2, "v0": lock}


# ------------------------------------------------------------------------------
# Closed-loop runs
# ------------------------------------------------------------------------------

def model_fb_edge(setup, codes):
    """First fb edge of the fitted oscillator, with the pump off."""
    text = deck(setup, codes, 0.5 * REF_PERIOD, 2 * START_STOP, START_STOP, SETTLE_STEP)
    time, (_, fb, _, _, _, _, _, _) = simulate(setup, "settle_start", text)
    edges = [edge for edge in crossings(time, fb, setup.vdd / 2, "rise")
             if edge >= START_SETTLE]
    if not edges:
        raise WaveformError("settle_start: the fitted oscillator gave no fb edge")
    return edges[0]


def closed_run(setup, name, codes, fb_edge, delay, stop, max_step=MAX_STEP):
    # Up to fb_edge the tank and divider run as in the start run. The pump comes
    # on half a period before it, and the reference edge that follows it by
    # delay is the first to be pumped against.
    ref_delay = (fb_edge + delay - 100e-12) % REF_PERIOD
    text = deck(setup, codes, ref_delay, fb_edge - 0.5 * REF_PERIOD, stop, max_step)
    time, (ref, fb, vctrl, tank, supply, clock, tap, _) = simulate(setup, name, text)
    middle = setup.vdd / 2
    return {
        "time": time, "vctrl": vctrl, "supply": supply, "clock": clock, "tap": tap,
        "ref_edges": crossings(time, ref, middle, "rise"),
        "fb_edges": crossings(time, fb, middle, "rise"),
        "tank_edges": crossings(time, tank, middle, "rise"),
    }


def settling(setup, codes, fb_edge, max_step):
    run = closed_run(setup, "settle", codes, fb_edge, REF_DELAY, STOP, max_step)
    figures = lock_figures(run["ref_edges"], run["fb_edges"], REF_PERIOD, LOCK_CYCLES)
    first_ref = min(edge for edge in run["ref_edges"] if edge > fb_edge)
    figures["first_error_ps"] = (fb_edge - first_ref) * 1e12
    figures["vctrl_lock_v"] = run["vctrl"][-1]
    return run, figures


def power_in_lock(setup, run, cycles):
    start = run["ref_edges"][-cycles - 1]
    return power_mw(run["time"], [-current for current in run["supply"]], setup.vdd,
                    start, start + cycles * REF_PERIOD)


def output_in_lock(setup, run, cycles):
    """Frequency and swing at ck_out, and the 2f component at the centre tap."""
    start = run["ref_edges"][-cycles - 1]
    stop = start + cycles * REF_PERIOD
    clock = clock_figures(run["time"], run["clock"], setup.vdd, start, stop)

    # The harmonic is taken over whole tank cycles, which ck_out may not show
    cycles = [edge for edge in run["tank_edges"] if start <= edge <= stop]
    if len(cycles) < 2:
        raise WaveformError("no tank cycles in the lock window")
    tank = (len(cycles) - 1) / (cycles[-1] - cycles[0])
    a2 = harmonic(run["time"], run["tap"], tank, cycles[0], cycles[-1], 2)
    return {
        "f_out_ghz": clock["frequency"] / 1e9,
        "out_swing_v": clock["swing_v"],
        "out_full_swing": clock["full_swing"],
        "a2_mv": a2 * 1e3,
    }


def two_runs(setup, preset):
    """Settling run on the fitted oscillator, then ten cycles on transistors."""
    codes, at_vmid = calibrate(setup, preset)
    codes, start, points = preset_vctrl(setup, codes, at_vmid)
    fitted = fit_oscillator(setup, codes, points)

    model = setup.with_fit(fitted)
    _, settle = settling(model, codes, model_fb_edge(model, codes), SETTLE_STEP)

    check = closed_run(setup, "check", codes, start["fb_edge"], CHECK_DELAY,
                       start["fb_edge"] + (CHECK_CYCLES + 0.5) * REF_PERIOD)
    checks = ten_cycle_checks(check["ref_edges"], check["fb_edges"], check["tank_edges"],
                              check["time"], check["vctrl"], start["fb_edge"],
                              REF_PERIOD, CHECK_CYCLES, 16)

    figures = {
        "locked": int(settle["locked"] and checks["count_ok"] and checks["correction_ok"]),
        "settle_locked": settle["locked"],
        "settle_worst_error_ps": settle["worst_error_ps"],
        "first_error_ps": settle["first_error_ps"],
        "vctrl_lock_v": settle["vctrl_lock_v"],
        "check_count_ok": checks["count_ok"],
        "check_correction_ok": checks["correction_ok"],
        "check_vctrl_step_mv": checks["vctrl_step_mv"],
        "power_mw": power_in_lock(setup, check, CHECK_CYCLES - 2),
        **output_in_lock(setup, check, CHECK_CYCLES - 2),
        "band": codes["band"],
        "gm": codes["gm"],
        "vctrl_start_v": codes["vctrl"],
        "start_error_ppm": (start["frequency"] / TANK_TARGET - 1) * 1e6,
        "kvco_mhz_v": fitted["k1"] / 1e6,
    }
    return figures


def full_run(setup, preset):
    """The whole transistor loop through its settling (a make target)."""
    codes, at_vmid = calibrate(setup, preset)
    codes, start, _ = preset_vctrl(setup, codes, at_vmid)
    run, figures = settling(setup, codes, start["fb_edge"], MAX_STEP)
    figures["power_mw"] = power_in_lock(setup, run, LOCK_CYCLES)
    figures.update(output_in_lock(setup, run, LOCK_CYCLES))
    figures["band"] = codes["band"]
    figures["gm"] = codes["gm"]
    figures["vctrl_start_v"] = codes["vctrl"]
    figures["start_error_ppm"] = (start["frequency"] / TANK_TARGET - 1) * 1e6
    return figures


def main():
    # blocks: block runs, the model and the noise budget; loop: the two-run
    # form; full: the whole transistor loop. Bring-up runs of the full loop
    # name the blocks that stay behavioural: full vco,divider
    arguments = sys.argv[1:]
    if arguments == ["blocks"]:
        sys.exit(blocks.main())
    if not arguments or arguments[0] not in ("loop", "full") or len(arguments) > 2:
        sys.exit("usage: loop.py blocks | loop | full [stand-in,...]")
    stand_ins = tuple(arguments[1].split(",")) if len(arguments) == 2 else ()
    unknown = [block for block in stand_ins if block not in STAND_INS]
    if unknown or (stand_ins and arguments[0] == "loop"):
        sys.exit(f"stand-ins serve full runs alone, and only {STAND_INS}")
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in PRESETS:
        sys.exit(f"no preset codes for corner {corner}")
    setup = Setup(corner, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"],
                  stand_ins)

    try:
        if arguments[0] == "loop":
            figures = two_runs(setup, PRESETS[corner])
        else:
            figures = full_run(setup, PRESETS[corner])
    except (RuntimeError, WaveformError) as error:
        sys.exit(f"loop run failed: {error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (cpu.ru_utime + cpu.ru_stime) / 60

    for name, value in figures.items():
        if value == value:
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} not measured: a cycle slipped in the lock window")


if __name__ == "__main__":
    main()
