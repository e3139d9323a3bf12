#!/usr/bin/env python3
# ==============================================================================
# loop.py               Closed-loop runs and their figures
# ==============================================================================

import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from aldra import blocks, fitting, modelrun                                     # noqa: E402
from aldra.loopmeas import (clock_figures, disturbance_figures, lock_figures,   # noqa: E402
                            phase_errors, power_mw, standin_fit, step_error_pct,
                            step_figures, ten_cycle_checks, value_at)
from aldra.tuning import harmonic, peak_amplitude                               # noqa: E402
from aldra.waveform import WaveformError, average, crossings, read_wrdata       # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

REF_PERIOD     = 10e-9
EDGE           = 50e-12        # reference source edges
SETTLE_STEP    = 1e-9          # phase step of the settling and whole-loop runs
CHECK_STEP     = 100e-12       # phase step of the transistor step run
CHECK_CYCLES   = 10            # count and correction
MATCH_CYCLES   = 20            # compared with the loop model
LOCK_CYCLES    = 20
LOCK_TOLERANCE = 50e-12
SETTLE_SPAN    = 2.4e-6        # settling and whole-loop runs, from the step
START_SETTLE   = 40e-9         # tank started and fb driven by it
START_STOP     = 62e-9         # an fb edge after STEP_AFTER at least
STEP_AFTER     = 50e-9         # the step falls on the first fb edge after this
MAX_STEP       = 6e-12         # 50 steps a cycle of the 3.2 GHz output
MODEL_STEP     = 100e-12       # nothing in the settling run runs at the tank rate
SWING_MIN      = 0.2           # V above mid-supply on tp once the tank runs
TANK_TARGET    = 1.6e9
VCTRL_RANGE    = (0.35, 1.45)
PRESET_PPM     = 300           # largest tank error left before a closed run
PRESET_TRIES   = 3

# With the pump off, the tank's start leaves vctrl 5 to 7 mV above its .ic
# at every corner, so the first start run is placed that much below the level
# read off the oscillator fixture's curve, where vset holds vctrl.
START_RISE     = 6e-3

# cp_en is high from the operating point in every closed run, because the
# pump's replica servo takes about 100 ns to settle after its enable and
# dumps charge on vctrl meanwhile. The PFD starts reset, and the reference
# follows fb edge for edge from the first fb edge until the step.
PFD_RESET      = {"xtop.xpfd.xu": 1, "xtop.xpfd.xd": 1, "xtop.xpfd.ad": 0}

# Supply step of the supply run (make loop-supply)
SUPPLY_AT        = 300e-9    # from the fb edge the reference is placed on
SUPPLY_EDGE      = 5e-9
SUPPLY_DROP      = 0.05
SUPPLY_SPAN      = 2.0e-6
SUPPLY_TOLERANCE = 10e-12    # settled to within this of the final error

# ngspice runs side by side, one thread each
JOBS = int(os.environ.get("ALDRA_LOOP_JOBS", "3"))

# Levels above the leaf cells, by the block whose stand-in replaces them
LEVELS = {
    "vco":     ["spice/vco.spice"],
    "divider": ["spice/divider.spice"],
}
STAND_INS = ("vco", "divider", "pfd", "charge_pump", "bias", "amp_det", "tia",
             "out_buffer")

# Blocks of the settling run that are not transistors. The output path hangs
# off the centre tap and takes no part in settling. The amplitude detector
# stays, because it loads vref and so moves vmid and vvar.
SETTLE_STAND_INS = ("vco", "divider", "tia", "out_buffer")

# Varactor gates that tune (upper and lower sections) and their biases
GATES   = [f"v(xtop.xvco.xvar.{gate})" for gate in ("gp", "gn", "gpl", "gnl")]
VVARS   = ["v(xtop.vvar_high)", "v(xtop.vvar_low)"]
VECTORS = ["v(ref)", "v(fb)", "v(xtop.vctrl)", "v(xtop.tp)", "i(vdd)", "v(ck_out)",
           "v(xtop.ct)", "v(xtop.tn)", *VVARS, *GATES, "v(xtop.xfilter.zero)", "v(refsrc)",
           "v(xtop.vmid)"]

# Start-up kick across the tank through the gates, as the tuning bench gives it.
# A current leaves vvar_high and vvar_low undisturbed, as an .ic on the gates
# would not.
KICK = "ikick xtop.xvco.xvar.gn xtop.xvco.xvar.gp pulse(0 3m 0 100p 100p 300p 1)"

# Loop model, run from a transistor state, and its loop-gain parameters
MODEL_KNOBS  = {"kvco": ["kvco"], "icp": ["icp_up", "icp_dn"]}
MODEL_SCALES = [("kvco", 2.0), ("kvco", 0.5), ("icp", 2.0), ("icp", 0.5)]
HANDOVER_CYCLES = 32          # tank cycles averaged for the handover state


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

def mean_of(wave, names):
    return [sum(values) / len(names) for values in zip(*(wave[name] for name in names))]


def code_nets(value, width):
    return " ".join("vdd" if (value >> bit) & 1 else "0" for bit in range(width))


def top_level(setup, name):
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
                             f" k2={fit['k2']:.6e} vcg0={fit['vcg0']:.5f}")
        elif words[-1] == "divider" and setup.fitted:
            lines[number] = line + "_fitted"
        else:
            lines[number] = line + "_model"
    os.makedirs(os.path.join(setup.folder, name), exist_ok=True)
    copy = os.path.join(setup.folder, name, "aldra_stand_ins.spice")
    with open(copy, "w") as handle:
        handle.write("\n".join(lines))
    return copy


def pwl(points):
    text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
    words = text.split()
    rows = [" ".join(words[index:index + 12]) for index in range(0, len(words), 12)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def reference(vdd, rises, stop):
    """Reference source with its rising edges starting at the given times."""
    points = [(0.0, 0.0)]
    for rise in rises:
        if rise + REF_PERIOD / 2 + EDGE > stop:
            break
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + REF_PERIOD / 2, vdd),
                   (rise + REF_PERIOD / 2 + EDGE, 0.0)]
    return pwl(points)


def track_source(vdd, pumped):
    """The logic's track, which rises one reference cycle after the pump comes
    on out of hold. It starts low, so the operating point finds chf at its
    reset, as calibration leaves it; with the pump off it stays low."""
    if not pumped:
        return "vtrsrc trsrc 0 0"
    return (f"vtrsrc trsrc 0 pulse(0 {vdd} {REF_PERIOD:.6e} {EDGE:.3e} {EDGE:.3e} 1 2)")


def deck(setup, name, codes, ref_text, pumped, stop, max_step, supply=None):
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    for block, files in LEVELS.items():
        if block not in setup.stand_ins:
            includes += [os.path.join(ROOT, level) for level in files]
    if setup.stand_ins:
        includes.append(os.path.join(ROOT, "benches", "behavioural.spice"))
    includes.append(top_level(setup, name))
    includes.append(os.path.join(ROOT, "benches", "drivers.spice"))
    vdd = setup.vdd
    supply_text = f"{vdd}" if supply is None else pwl(supply)

    # The pump enable stands for the calibration logic's cp_en, high once the
    # codes are set. It reaches the pump through a kit driver.
    lines = [f"* ALDRA closed loop at {setup.corner}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        f"vdd    vdd   0 {supply_text}",
        f"vbench bench 0 {vdd}",
        f"vrefsrc refsrc 0 {ref_text}",
        "xrefdrv refsrc ref bench 0 clock_drive",
        f"vcpsrc cpsrc 0 {vdd if pumped else 0}",
        "xcpdrv cpsrc cp_en bench 0 clock_drive",
        track_source(vdd, pumped),
        "xtrdrv trsrc track bench 0 clock_drive",
        "",
        "xtop vdd 0 ref vdd vdd cp_en 0 track",
        "+ " + code_nets(codes["band"], 5) + " " + code_nets(codes["gm"], 4),
        "+ ck_out fb amp_hi aldra",
        "",
        "* Next stages: 30 fF clock load, synchroniser input on amp_hi",
        "xload ck_out 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87",
        "xsyncp amp_sync amp_hi bench bench sky130_fd_pr__pfet_01v8 l=0.15 w=0.84",
        "xsyncn amp_sync amp_hi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42",
        "",
        f".ic v(xtop.vctrl)={codes['vctrl']}",
        "" if not pumped else
        "* Both PFD flip-flops reset, since the operating point leaves them anywhere\n"
        ".ic " + " ".join(f"v({node})={level * vdd}" for node, level in PFD_RESET.items()),
        "" if "vco" in setup.stand_ins else KICK,
        # KLU takes 8 % less CPU on the transistor loop, but four times as much
        # with the behavioural stand-ins
        ".options method=trap" + ("" if setup.stand_ins else " klu"),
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
    """Run one deck in its own folder and read back its vectors by name."""
    folder = os.path.join(setup.folder, name)
    os.makedirs(folder, exist_ok=True)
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
        raise RuntimeError(f"ngspice failed on {name}, see {name}/{name}.log")
    with open(log_path) as log:
        for line in log:
            if "timestep too small" in line.lower() or line.lower().startswith("error"):
                raise RuntimeError(f"{name}.log: {line.strip()}")
    named = os.path.join(folder, name + ".txt")
    os.replace(os.path.join(folder, "run.txt"), named)
    time, columns = read_wrdata(named, VECTORS)
    return time, dict(zip(VECTORS, columns))


# ------------------------------------------------------------------------------
# Open-loop runs: vctrl preset and the oscillator fit
# ------------------------------------------------------------------------------

def start_run(setup, name, codes, max_step, stop=START_STOP):
    """Tank frequency, swing, varactor bias and fb edges after start-up, pump off."""
    source = REF_PERIOD / 2
    text = deck(setup, name, codes, f"pulse(0 {setup.vdd} {source:.6e} {EDGE:.3e} "
                f"{EDGE:.3e} {REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})",
                False, stop, max_step)
    time, wave = simulate(setup, name, text)
    middle = setup.vdd / 2
    tank, other = wave["v(xtop.tp)"], wave["v(xtop.tn)"]
    swing = max(v for t, v in zip(time, tank) if t >= START_SETTLE) - middle
    if swing < SWING_MIN:
        raise WaveformError(f"{name}: tank swing {swing:.3f} V after "
                            f"{START_SETTLE * 1e9:g} ns: the oscillator did not start")
    cycles = [edge for edge in crossings(time, tank, middle, "rise") if edge >= START_SETTLE]
    fb_edges = crossings(time, wave["v(fb)"], middle, "rise")
    if len(cycles) < 2 or not [edge for edge in fb_edges if edge >= START_SETTLE]:
        raise WaveformError(f"{name}: no tank cycles or fb edge after start-up")
    first, last = cycles[0], cycles[-1]
    amplitude = 0.5 * (peak_amplitude(time, tank, first, last)
                       + peak_amplitude(time, other, first, last))

    # The varactor's bias is vctrl less its gates' mean, over whole tank cycles
    gates = mean_of(wave, GATES)
    vctrl = average(time, wave["v(xtop.vctrl)"], first, last)
    bias = vctrl - average(time, gates, first, last)

    # Driver delay of the reference, from the source's mid-swing to ref's
    ref_edges = crossings(time, wave["v(ref)"], middle, "rise")
    source_edges = crossings(time, wave["v(refsrc)"], middle, "rise")
    if not ref_edges or not source_edges:
        raise WaveformError(f"{name}: no reference edge")
    return {
        "frequency": (len(cycles) - 1) / (last - first),
        "fb_edges": fb_edges,
        "swing": swing,
        "amplitude": amplitude,
        "vctrl": vctrl,
        "bias": bias,
        "vvar_offset": max((average(time, wave[vvar], first, last) - wave[vvar][0]
                            for vvar in VVARS), key=abs),
        "ref_delay": ref_edges[0] - source_edges[0],
        "vmid": wave["v(xtop.vmid)"][0],
    }


def fixture_scale(frequency):
    """Frequency of the transistor deck over the oscillator fixture's, from
    their time steps alone, since trap slows an LC tank with its step."""
    return 1 + trap_shift(frequency, MAX_STEP) - trap_shift(frequency, blocks.VCO_STEP)


def trap_shift(frequency, step):
    """Relative frequency error of an LC tank integrated by trap at a fixed step."""
    return -(2 * math.pi * frequency * step) ** 2 / 12


def clamp(vctrl):
    return round(min(max(vctrl, VCTRL_RANGE[0]), VCTRL_RANGE[1]), 5)


def first_level(curve, vmid):
    """vctrl of the first start run, from the fixture's tuning curve."""
    level = blocks.solve_vctrl(curve, vmid, TANK_TARGET / fixture_scale(TANK_TARGET))
    return clamp(level - START_RISE)


def preset_vctrl(setup, pool, codes, curve, level, first):
    """vctrl at lock on transistor start runs, from the first one at level.

    Each further run steps vctrl by the tank's error over the fixture
    curve's gain, until the tank is within PRESET_PPM. Returns the codes and
    the start run at lock.
    """
    def ppm(run):
        return (run["frequency"] / TANK_TARGET - 1) * 1e6

    start = first.result()
    attempt = 0
    while abs(ppm(start)) > PRESET_PPM:
        if attempt == PRESET_TRIES:
            raise WaveformError(f"tank still {ppm(start):.0f} ppm off after {PRESET_TRIES} "
                                "preset steps")
        gain = blocks.curve_gain(curve, start["vctrl"])
        level = clamp(level + (TANK_TARGET - start["frequency"]) / gain)
        attempt += 1
        start = pool.submit(start_run, setup, f"start{attempt}", dict(codes, vctrl=level),
                            MAX_STEP).result()
    return dict(codes, vctrl=level), start


def fit_oscillator(start, bias_curve):
    """Quadratic f(vcg) of the band about lock, vcg being vctrl less the
    varactor gates' mean, so the stand-in follows the gate network and vvar
    as the varactor does, and not vctrl alone.

    The slope and curvature are the oscillator fixture's at the trimmed band
    and gm, and the start run at lock places the curve.
    """
    points = [(bias, frequency * fixture_scale(frequency)) for bias, frequency in bias_curve]
    return standin_fit(points, start["bias"], start["frequency"])


# ------------------------------------------------------------------------------
# Closed-loop runs
# ------------------------------------------------------------------------------

def step_plan(start, step, span):
    """Reference edges on the start run's fb edges until a step, and its time.

    The reference keeps its own period, placed on the fb edge of the step,
    and starts with the first fb edge, so the PFD sees no edge before it.
    """
    after = [edge for edge in start["fb_edges"] if edge > STEP_AFTER]
    if not after:
        raise WaveformError(f"no fb edge after {STEP_AFTER * 1e9:g} ns in the start run")
    anchor = after[0] - start["ref_delay"] - EDGE / 2

    # An fb edge in the first half period comes before the PFD has settled
    # from its operating point, so the reference starts with the next one
    first = [edge for edge in start["fb_edges"] if edge > REF_PERIOD / 2][0]
    first -= start["ref_delay"] + EDGE / 2
    before = int(round((anchor - first) / REF_PERIOD))
    if anchor - before * REF_PERIOD < EDGE:
        before -= 1
    rises = [anchor + (index - before) * REF_PERIOD for index in range(before)]
    stop = anchor + span
    rises += [anchor + step + index * REF_PERIOD
              for index in range(int(span / REF_PERIOD) + 2)]
    return rises, after[0], stop


def closed_run(setup, name, codes, start, step, span, max_step, supply=None):
    rises, at, stop = step_plan(start, step, span)
    text = deck(setup, name, codes, reference(setup.vdd, rises, stop), True, stop,
                max_step, supply)
    time, wave = simulate(setup, name, text)
    middle = setup.vdd / 2
    ref_edges = crossings(time, wave["v(ref)"], middle, "rise")
    stepped = [index for index, edge in enumerate(ref_edges) if edge > at + step / 2]
    if not stepped:
        raise WaveformError(f"{name}: no reference edge after the step")
    return {
        "time": time, "wave": wave, "at": at, "step": step,
        "ref_edges": ref_edges, "first": stepped[0],
        "fb_edges": crossings(time, wave["v(fb)"], middle, "rise"),
        "tank_edges": crossings(time, wave["v(xtop.tp)"], middle, "rise"),
    }


def errors_from_step(run, cycles=None):
    edges = run["ref_edges"][run["first"]:]
    errors = phase_errors(edges, run["fb_edges"], REF_PERIOD)
    if cycles is not None:
        if len(errors) < cycles:
            raise WaveformError(f"{len(errors)} cycles after the step, {cycles} needed")
        edges, errors = edges[:cycles], errors[:cycles]
    return edges, errors


def handover_state(run, codes):
    """The transistor loop's state just ahead of the stepped reference edge.

    vctrl, the gates and the tank frequency are averaged over the same whole
    tank cycles, since vctrl carries the tank's 2f ripple.
    """
    time, wave = run["time"], run["wave"]
    moment = run["ref_edges"][run["first"]] - 0.1 * REF_PERIOD
    _, errors = errors_from_step(run, 1)
    cycles = [edge for edge in run["tank_edges"] if edge <= moment][-HANDOVER_CYCLES - 1:]
    if len(cycles) <= HANDOVER_CYCLES:
        raise WaveformError(f"fewer than {HANDOVER_CYCLES} tank cycles before the step")
    first, last = cycles[0], cycles[-1]
    return {
        "vctrl": average(time, wave["v(xtop.vctrl)"], first, last),
        "vc1": value_at(time, wave["v(xtop.xfilter.zero)"], moment),
        "vgate": average(time, mean_of(wave, GATES), first, last)
                 - average(time, mean_of(wave, VVARS), first, last),
        "tank_frequency": HANDOVER_CYCLES / (last - first),
        "phase_error": errors[0],
        "band": codes["band"],
        "gm": codes["gm"],
    }


def write_errors(setup, name, run, errors, edges):
    """Phase error and vctrl at each reference edge from the step, for plots."""
    path = os.path.join(setup.folder, f"{name}_errors.txt")
    with open(path, "w") as handle:
        handle.write("time error vctrl\n")
        for edge, error in zip(edges, errors):
            if error is None:
                continue
            vctrl = value_at(run["time"], run["wave"]["v(xtop.vctrl)"], edge)
            handle.write(f"{edge - run['at']:.6e} {error:.6e} {vctrl:.6f}\n")


def settling(setup, codes, start, step, max_step, name="settle"):
    run = closed_run(setup, name, codes, start, step, SETTLE_SPAN, max_step)
    figures = lock_figures(run["ref_edges"], run["fb_edges"], REF_PERIOD, LOCK_CYCLES)
    edges, errors = errors_from_step(run)
    write_errors(setup, name, run, errors, edges)
    try:
        figures.update(step_figures(errors, REF_PERIOD))
        figures["settle_10pct_ns"] = step_figures(errors, REF_PERIOD, 0.1 * step)["settle_ns"]
    except WaveformError as error:
        print(f"{name}: {error}", file=sys.stderr)
    figures["errors"] = errors
    figures["first_error_ps"] = errors[0] * 1e12 if errors[0] is not None else float("nan")
    figures["vctrl_lock_v"] = run["wave"]["v(xtop.vctrl)"][-1]
    return run, figures


def fitted_settling(setup, codes, fitted):
    """The settling run on the fitted oscillator and divider, placed on its own fb."""
    model = setup.with_fit(fitted)
    start = start_run_fitted(model, codes)
    return settling(model, codes, start, SETTLE_STEP, MODEL_STEP)


def start_run_fitted(setup, codes):
    source = REF_PERIOD / 2
    text = deck(setup, "settle_start", codes, f"pulse(0 {setup.vdd} {source:.6e} {EDGE:.3e} "
                f"{EDGE:.3e} {REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})",
                False, START_STOP, MODEL_STEP)
    time, wave = simulate(setup, "settle_start", text)
    middle = setup.vdd / 2
    ref_edges = crossings(time, wave["v(ref)"], middle, "rise")
    source_edges = crossings(time, wave["v(refsrc)"], middle, "rise")
    if not ref_edges or not source_edges:
        raise WaveformError("settle_start: no reference edge")
    return {"fb_edges": crossings(time, wave["v(fb)"], middle, "rise"),
            "ref_delay": ref_edges[0] - source_edges[0]}


def power_in_lock(setup, run, start, cycles):
    return power_mw(run["time"], [-current for current in run["wave"]["i(vdd)"]], setup.vdd,
                    start, start + cycles * REF_PERIOD)


def output_in_lock(setup, run, start, cycles):
    """Frequency and swing at ck_out, and the 2f component at the centre tap."""
    stop = start + cycles * REF_PERIOD
    clock = clock_figures(run["time"], run["wave"]["v(ck_out)"], setup.vdd, start, stop)

    # The harmonic is taken over whole tank cycles, which ck_out may not show
    tank_cycles = [edge for edge in run["tank_edges"] if start <= edge <= stop]
    if len(tank_cycles) < 2:
        raise WaveformError("no tank cycles in the lock window")
    tank = (len(tank_cycles) - 1) / (tank_cycles[-1] - tank_cycles[0])
    a2 = harmonic(run["time"], run["wave"]["v(xtop.ct)"], tank, tank_cycles[0],
                  tank_cycles[-1], 2)
    return {
        "f_out_ghz": clock["frequency"] / 1e9,
        "out_swing_v": clock["swing_v"],
        "out_full_swing": clock["full_swing"],
        "a2_mv": a2 * 1e3,
    }


# ------------------------------------------------------------------------------
# Loop model
# ------------------------------------------------------------------------------

def running_at(values, state):
    """A copy of the model's values whose band runs at the transistor tank's
    frequency in the handover state."""
    moved = dict(values)
    band = f"f_band_{state['band']:02d}"
    for _ in range(4):
        frequency = modelrun.tank_frequency(moved, state["vctrl"], state["band"], state["gm"],
                                            state["vgate"])
        moved[band] += state["tank_frequency"] - frequency
    return moved


def model_response(setup, params, state, cycles, name, scale=None):
    """Phase error per reference cycle of the loop model from a transistor state.

    The transistor loop is seldom at rest at the handover, since the charge
    that the tank's start puts on vctrl is still leaving through R1. The
    model's band is therefore moved to the transistor tank's frequency at the
    handover, not to lock, and scale multiplies its loop-gain parameters.
    """
    values = modelrun.read_parameters(params)
    for knob, factor in (scale or {}).items():
        for parameter in MODEL_KNOBS[knob]:
            values[parameter] *= factor
    values = running_at(values, state)
    folder = os.path.join(setup.folder, "model")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"params_{name}.txt")
    modelrun.write_parameters(path, values, f"benches/loop.py at {setup.corner}, run {name}")
    return modelrun.run_from_state(path, state, cycles, folder, name)


def model_match(setup, params, codes, run, figures):
    """step_error_pct of the transistor step run against the model, and at tt
    the same with the model's loop gain moved, which must fail."""
    _, measured = errors_from_step(run, MATCH_CYCLES)
    state = handover_state(run, codes)
    try:
        modelled = model_response(setup, params.result(), state, MATCH_CYCLES, "match")
        figures["step_error_pct"] = step_error_pct(measured, modelled, run["step"])
        if setup.corner == "tt":
            for knob, factor in MODEL_SCALES:
                label = f"{knob}_{'double' if factor > 1 else 'half'}"
                moved = model_response(setup, params.result(), state, MATCH_CYCLES, label,
                                       {knob: factor})
                figures[f"step_error_{label}_pct"] = step_error_pct(measured, moved,
                                                                    run["step"])
    # Whatever stops the model leaves model_match without a figure, so the row
    # fails and the lock figures still print
    except Exception as error:
        print(f"step_error_pct not measured: {type(error).__name__}: {error}",
              file=sys.stderr)


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------

def common(setup, pool, closed=None, model=False):
    """Band, gm and the tuning curve from the blocks' calibration, made in
    this bench's folder, then vctrl at lock and the oscillator fit on the
    transistor deck.

    closed(codes, start) queues the mode's long closed run on the pool as
    soon as the lock point is known, and its future is returned. With model,
    the model's other block runs are queued beside the first start run and
    returned for blocks.collect_block_runs.
    """
    corner = blocks.Corner.from_environment()
    calibration = blocks.calibrate(corner, pool, from_lock=True)
    curve = blocks.tanh_curve(calibration["curve"], calibration["vmid"])
    codes = {"band": calibration["band"], "gm": calibration["gm"]}
    level = first_level(curve, calibration["vmid"])
    first = pool.submit(start_run, setup, "start0", dict(codes, vctrl=level), MAX_STEP)
    queued = blocks.queue_block_runs(corner, pool, calibration, False) if model else None
    codes, start = preset_vctrl(setup, pool, codes, curve, level, first)
    early = closed(codes, start) if closed else None
    fitted = fit_oscillator(start, calibration["bias_curve"])
    figures = {
        "band": codes["band"],
        "gm": codes["gm"],
        "vctrl_start_v": codes["vctrl"],
        "start_error_ppm": (start["frequency"] / TANK_TARGET - 1) * 1e6,
        "kvco_mhz_v": fitted["k1"] / 1e6,
        "vvar_offset_mv": start["vvar_offset"] * 1e3,
    }
    return codes, start, fitted, figures, early, queued


def model_file(queued):
    """The loop model's parameter file from its block runs at this corner."""
    corner = blocks.Corner.from_environment()
    return blocks.write_model(corner, blocks.collect_block_runs(corner, queued))


def two_runs(setup, pool):
    """Settling run on the fitted oscillator, and the step run on transistors."""
    span = (MATCH_CYCLES + 0.5) * REF_PERIOD

    def closed(codes, start):
        return pool.submit(closed_run, setup, "check", codes, start, CHECK_STEP, span, MAX_STEP)

    # The step run is the longest, so it starts first and the rest share the other slots
    codes, start, fitted, common_figures, check, queued = common(setup, pool, closed, True)
    settle = pool.submit(fitted_settling, setup, codes, fitted)
    params = pool.submit(model_file, queued)
    _, settle = settle.result()
    check = check.result()

    edges = check["ref_edges"]
    checks = ten_cycle_checks(edges, check["fb_edges"], check["tank_edges"], check["time"],
                              check["wave"]["v(xtop.vctrl)"], check["at"], REF_PERIOD,
                              CHECK_CYCLES, 16)
    window = edges[check["first"] + MATCH_CYCLES - 9]
    settle.pop("errors")
    figures = {
        "locked": int(settle["locked"] and checks["count_ok"] and checks["correction_ok"]),
        "settle_locked": settle["locked"],
        "settle_worst_error_ps": settle["worst_error_ps"],
        "settle_overshoot_ps": settle.get("overshoot_ps", float("nan")),
        "settle_time_ns": settle.get("settle_ns", float("nan")),
        "first_error_ps": settle["first_error_ps"],
        "vctrl_lock_v": settle["vctrl_lock_v"],
        "check_count_ok": checks["count_ok"],
        "check_correction_ok": checks["correction_ok"],
        "check_first_error_ps": checks["first_error_ps"],
        "check_vctrl_step_mv": checks["vctrl_step_mv"],
        "power_mw": power_in_lock(setup, check, window, 8),
        **output_in_lock(setup, check, window, 8),
        **common_figures,
    }
    model_match(setup, params, codes, check, figures)
    return figures


def ratio(part, whole):
    return part / whole if whole else float("nan")


def full_run(setup, pool):
    """The whole transistor loop through its settling, beside the settling run
    on the fitted stand-in and the model from the same step."""
    def closed(codes, start):
        return pool.submit(settling, setup, codes, start, SETTLE_STEP, MAX_STEP, "full")

    codes, start, fitted, figures, transistors, queued = common(setup, pool, closed, True)
    settle = pool.submit(fitted_settling, setup, codes, fitted)
    params = pool.submit(model_file, queued)
    _, settle = settle.result()
    run, full = transistors.result()
    window = run["ref_edges"][-LOCK_CYCLES - 1]
    measured, stand_in = full.pop("errors"), settle.pop("errors")
    figures.update({
        "locked": full["locked"],
        "worst_error_ps": full["worst_error_ps"],
        "first_error_ps": full["first_error_ps"],
        "power_mw": power_in_lock(setup, run, window, LOCK_CYCLES),
        **output_in_lock(setup, run, window, LOCK_CYCLES),
    })
    responses = {"": full, "standin_": settle}

    # The model from the same step, over the run
    edges, _ = errors_from_step(run)
    try:
        modelled = model_response(setup, params.result(), handover_state(run, codes),
                                  len(measured), "full")
        responses["model_"] = step_figures(modelled, REF_PERIOD)
        responses["model_"]["locked"] = int(all(abs(error) <= LOCK_TOLERANCE
                                                for error in modelled[-LOCK_CYCLES:]))
        responses["model_"]["settle_10pct_ns"] = step_figures(
            modelled, REF_PERIOD, 0.1 * SETTLE_STEP)["settle_ns"]
        figures["model_step_error_pct"] = step_error_pct(measured, modelled, SETTLE_STEP)
        with open(os.path.join(setup.folder, "model_errors.txt"), "w") as handle:
            handle.write("time error\n")
            for edge, error in zip(edges, modelled):
                handle.write(f"{edge - run['at']:.6e} {error:.6e}\n")
    except Exception as error:
        print(f"model figures not measured: {type(error).__name__}: {error}", file=sys.stderr)

    for prefix, response in responses.items():
        figures[f"{prefix}locked"] = response["locked"]
        for name in ("overshoot_ps", "settle_ns", "settle_10pct_ns"):
            figures[prefix + name] = response.get(name, float("nan"))
    count = min(len(measured), len(stand_in))
    figures["standin_step_error_pct"] = step_error_pct(measured[:count], stand_in[:count],
                                                       SETTLE_STEP)
    for prefix in [prefix for prefix in responses if prefix]:
        for name in ("overshoot_ps", "settle_ns", "settle_10pct_ns"):
            figures[f"{prefix}{name[:-3]}_ratio"] = ratio(figures[prefix + name], figures[name])
    return figures


def supply_run(setup, pool):
    """The whole transistor loop in lock, with vdd stepped down by 5 %."""
    codes, start, _, figures, _, _ = common(setup, pool)
    vdd = setup.vdd
    rises, at, stop = step_plan(start, 0.0, SUPPLY_AT + SUPPLY_SPAN)
    drop = at + SUPPLY_AT
    supply = [(0.0, vdd), (drop, vdd), (drop + SUPPLY_EDGE, vdd * (1 - SUPPLY_DROP))]
    text = deck(setup, "supply", codes, reference(vdd, rises, stop), True, stop, MAX_STEP,
                supply)
    time, wave = simulate(setup, "supply", text)
    middle = vdd / 2
    ref_edges = crossings(time, wave["v(ref)"], middle, "rise")
    fb_edges = crossings(time, wave["v(fb)"], middle, "rise")
    errors = phase_errors(ref_edges, fb_edges, REF_PERIOD)
    disturbance = disturbance_figures(ref_edges, errors, drop, REF_PERIOD, SUPPLY_TOLERANCE)
    figures.update({f"supply_{name}": value for name, value in disturbance.items()})
    with open(os.path.join(setup.folder, "supply_errors.txt"), "w") as handle:
        handle.write("time error vctrl\n")
        for edge, error in zip(ref_edges, errors):
            if error is not None:
                vctrl = value_at(time, wave["v(xtop.vctrl)"], edge)
                handle.write(f"{edge - drop:.6e} {error:.6e} {vctrl:.6f}\n")
    figures.update(lock_figures(ref_edges, fb_edges, REF_PERIOD, LOCK_CYCLES))
    return figures


def main():
    # blocks: block runs, the model and the noise budget; loop: the two-run
    # form; full: the whole transistor loop; supply: the whole loop under a
    # supply step. Bring-up runs of the full loop name the blocks that stay
    # behavioural: full vco,divider
    modes = {"loop": two_runs, "full": full_run, "supply": supply_run}
    arguments = sys.argv[1:]
    if arguments == ["blocks"]:
        sys.exit(blocks.main())
    if not arguments or arguments[0] not in modes or len(arguments) > 2:
        sys.exit(f"usage: loop.py blocks | {' | '.join(modes)} [stand-in,...]")
    stand_ins = tuple(arguments[1].split(",")) if len(arguments) == 2 else ()
    unknown = [block for block in stand_ins if block not in STAND_INS]
    if unknown or (stand_ins and arguments[0] != "full"):
        sys.exit(f"stand-ins serve full runs alone, and only {STAND_INS}")
    setup = Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                  os.environ["SIGNOFF_DIR"], stand_ins)

    try:
        with ThreadPoolExecutor(JOBS) as pool:
            figures = modes[arguments[0]](setup, pool)
    except (RuntimeError, WaveformError, fitting.FitError) as error:
        sys.exit(f"loop run failed: {error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (cpu.ru_utime + cpu.ru_stime) / 60

    for name, value in figures.items():
        if value == value:
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} not measured", file=sys.stderr)


if __name__ == "__main__":
    main()
