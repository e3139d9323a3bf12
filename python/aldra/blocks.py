# ==============================================================================
# blocks.py             Block runs at a corner, the model and the budget
# ==============================================================================

import cmath
import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from aldra import cores, fitting, linloop, modelrun, noise, pushing
from aldra.noise import BOLTZMANN
from aldra.pump import read_table, run_figures, zero_charge_offset
from aldra.tuning import frequency as tank_frequency, peak_amplitude
from aldra.waveform import WaveformError, average, crossings, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

REF_PERIOD     = 10e-9
TANK_TARGET    = 1.6e9
GM_TOP         = 15
GM_MARGIN      = 3                        # reset value of the GM_MARGIN register
BANDS          = 32
COARSE_BANDS   = (8, 24)
CURVE_OFFSETS  = (-0.4, -0.2, 0.2, 0.4)   # V from vmid for the tuning curve
VCO_STOP       = 26e-9
VCO_SETTLE     = 14e-9                    # every run at tt at 90 % swing by 13.9 ns
VCO_STEP       = 10e-12                   # 50 steps a tank cycle at 2 GHz
MIN_SWING      = 0.25                     # V peak the divider needs

KICKS          = 24
KICK_RUNS      = 3                        # runs side by side, the phases interleaved
KICK_START     = 26e-9
KICK_SPACING   = 6e-9
KICK_CHARGE    = 20e-15                   # 0.4 % of the tank's charge swing
KICK_WIDTH     = 4e-12
KICK_SETTLE    = 3e-9                     # amplitude recovers in about 2Q/w0
KICK_SPAN      = 2.5e-9
ISF_STEP       = 4e-12
NOISE_PHASES   = 12
WHITE_AT       = 1e9                      # Hz, above every flicker corner

RIPPLE_SKEWS   = (-80e-12, 80e-12)
DIVIDER_DELAY  = 160e-12                  # clock to fb of the bench's stage at tt
AC_RANGE       = (1e5, 1e9)
LOCK_STEP      = 20e-12                   # phase step of the model runs
LOCK_CYCLES    = 3000

BW_LIMITS      = (1.4e6, 2.6e6)
FILTER_START   = {"r1": 9.75e3, "c1": 128e-12, "c2": 0.5e-12, "c_var": 7e-12,
                  "c_gate": 9e-12, "r_gate": 100.0}   # where the filter fit starts
VIEW           = "schematic, bank extracted"
JOBS_DEFAULT   = 6                        # ngspice runs at once, one thread each
OPTIONAL_DEFAULTS = {
    # Not measured by this bench: the detector's settling comes from its own
    # bench, the bias start from the plan, the rest are bench knobs.
    "det_settle_rise": 20e-9,
    "det_settle_fall": 100e-9,
    "bias_start":      2e-6,
    "ref_error_ppm":   0.0,
    "phase_step_gap":  300e-12,
}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self, name, vdd, temp, folder, header, netlist):
        self.name, self.vdd, self.temp, self.folder = name, vdd, temp, folder
        self.header, self.netlist = header, netlist

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_DIR"],
                       os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}")

    def includes(self, *levels):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {os.path.join(ROOT, level)}" for level in levels]
        return "\n".join(lines)


def job_count(variable="ALDRA_BLOCKS_JOBS"):
    text = os.environ.get(variable, str(JOBS_DEFAULT))
    try:
        jobs = int(text)
    except ValueError:
        raise BenchError(f"{variable}={text} is not a count of runs")
    if jobs < 1:
        raise BenchError(f"{variable}={text}: one run at least")
    return jobs


# The blocks bench gates its runs side by side on free cores (see main). The
# loop bench, whose runs are on the critical path of CI, leaves them ungated.
RUN_GATE = None


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def simulate(corner, name, text):
    """Runs one deck in a folder of its own under the corner's, so that runs
    can go side by side. Any error or non-convergence fails."""
    folder = os.path.join(corner.folder, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, name + ".log")
    with (RUN_GATE.slot() if RUN_GATE else cores.ungated()), open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}, see {name}.log")
    with open(log_path) as log:
        for line in log:
            text = line.lower()
            if text.startswith("error") or "timestep too small" in text or "aborted" in text:
                raise BenchError(f"{name}.log: {line.strip()}")


def path(corner, *parts):
    return os.path.join(corner.folder, *parts)


def code_levels(prefix, value, width):
    return [f"alter v{prefix}{bit} dc={'{vdd}' if value >> bit & 1 else 0}" for bit in range(width)]


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------

# The tank runs in the shared oscillator fixture with its real loads, vctrl
# fed from vset. A short current pulse between the upper varactor gates starts
# it without moving the bias, which an initial condition on the gates would.
KICK = "ikick xvco.xvar.gn xvco.xvar.gp pulse(0 3m 0 100p 100p 300p 1)"

# The varactor gates come last, for the bias that the loop's fitted oscillator follows
GATE_VECTORS = [f"v(xvco.xvar.{gate})" for gate in ("gp", "gn", "gpl", "gnl")]
VCO_VECTORS = ["v(tp)", "v(tn)", "v(vvar_high)", "v(vctrl)", "v(vmid)", "v(vref)",
               "v(vvar_low)", *GATE_VECTORS]


def vco_run(corner, name, band, gm, vset, stop=VCO_STOP, step=VCO_STEP, extra="", vectors=None):
    """One transient run of the oscillator fixture. Returns its waveforms."""
    vectors = vectors or VCO_VECTORS
    lines = [f"* {name}", corner.includes("spice/vco.spice", "benches/vco_loads.spice"),
             "vset vset 0 0.9", KICK, extra, ".control", "set num_threads=1", "set wr_vecnames",
             "set wr_singlescale", "option method=trap"]
    lines += code_levels("b", band, 5) + code_levels("gm", gm, 4)
    lines += [f"alter vset dc={vset:.5f}", f"tran {step:g} {stop:g} 0 {step:g}",
              f"wrdata {name}.txt {' '.join(vectors)}", "destroy all"]
    lines += [".endc", ".end", ""]
    simulate(corner, name, "\n".join(lines).replace("{vdd}", f"{corner.vdd}"))
    return read_wrdata(path(corner, name, name + ".txt"), vectors)


def vco_runs(corner, pool, runs):
    """Runs of the oscillator fixture side by side, each (name, band, gm,
    vset). Returns the waveforms by name."""
    waves = pool.map(lambda run: vco_run(corner, *run), runs)
    return {run[0]: wave for run, wave in zip(runs, waves)}


def tank_figures(waveform, settle=VCO_SETTLE, need_swing=True):
    time, columns = waveform
    tp, tn, vvar_high, vctrl, vmid, vref, vvar_low = columns[:7]
    diff = [p - n for p, n in zip(tp, tn)]
    tank, first, last = tank_frequency(time, diff, settle)
    amplitude = 0.5 * (peak_amplitude(time, tp, first, last) + peak_amplitude(time, tn, first, last))
    if need_swing and amplitude < MIN_SWING:
        raise BenchError(f"tank swing {amplitude:.3f} V: the oscillator does not run")
    middle = 0.5 * (first + last)
    drift = lambda values: average(time, values, middle, last) - average(time, values, first, middle)
    figures = {
        "tank": tank, "amplitude": amplitude,
        "vctrl": average(time, vctrl, first, last),
        "vmid": average(time, vmid, first, last),
        "vref": average(time, vref, first, last),
        "vvar_high": average(time, vvar_high, first, last),
        "vvar_low": average(time, vvar_low, first, last),
        "vvar_drift": max(drift(vvar_high), drift(vvar_low), key=abs),
    }

    # bias: vctrl less the gates' mean
    gates = columns[7:7 + len(GATE_VECTORS)]
    if len(gates) == len(GATE_VECTORS):
        mean = [sum(values) / len(gates) for values in zip(*gates)]
        figures["bias"] = figures["vctrl"] - average(time, mean, first, last)
    return figures


def amplitude_only(waveform, settle=VCO_SETTLE):
    time, columns = waveform
    tp, tn = columns[:2]
    stop = time[-1]
    return 0.5 * (peak_amplitude(time, tp, settle, stop) + peak_amplitude(time, tn, settle, stop))


def band_for(target, coarse):
    """Band code expected at the target, with C linear in the code (1/f^2)."""
    (low_code, low_f), (high_code, high_f) = coarse
    inverse = lambda f: 1.0 / (f * f)
    code = low_code + (high_code - low_code) * (inverse(target) - inverse(low_f)) / (
        inverse(high_f) - inverse(low_f))
    return min(max(int(round(code)), 1), BANDS - 2)


def trim_code(amplitudes_at, threshold, margin=GM_MARGIN):
    """gm as the logic's trim leaves it, and the code where amp_hi fell.

    The logic steps gm down from GM_TOP until amp_hi falls, raises it by the
    margin, and fails when amp_hi is still high at gm 0. With the amplitude
    rising with gm, the fall is at the highest code under the threshold,
    which a search of three codes a round finds. amplitudes_at(codes) gives
    the tank's amplitude at each code. Returns the code, the fall and every
    amplitude read.
    """
    found = {}
    low, high = -1, GM_TOP
    while high - low > 1:
        codes = sorted({low + (high - low) * part // 4 for part in (1, 2, 3)} - {low, high})
        found.update(amplitudes_at(codes))
        high = min([code for code in codes if found[code] >= threshold], default=high)
        low = max([code for code in codes
                   if code < high and found[code] < threshold], default=low)
    if low < 0:
        raise BenchError(f"tank over the {threshold:.3f} V threshold at every gm down to 0, "
                         "where the logic's trim fails")

    # A fall at the code below the top leaves the top itself unread
    if low == GM_TOP - 1:
        found.update(amplitudes_at([GM_TOP]))
        if found[GM_TOP] < threshold:
            raise BenchError(f"tank below the {threshold:.3f} V threshold at gm {GM_TOP}")
    return min(low + margin, GM_TOP), low, found


def calibrate(corner, pool, from_lock=False):
    """Band and gm as calibration leaves them, and the tuning curve there.

    Two bands at the largest gm place the target, the gm trim runs in the
    band found, and the band is then chosen among its neighbours at the
    trimmed gm, as calibration does after its trim. With from_lock, the run
    that gives the tank's shift with gm is left out: a model run from a
    locked state keeps the calibrated gm and never reads the shift.
    """
    coarse = vco_runs(corner, pool, [(f"coarse{band:02d}", band, GM_TOP, corner.vdd / 2)
                                     for band in COARSE_BANDS])
    top = {band: tank_figures(coarse[f"coarse{band:02d}"]) for band in COARSE_BANDS}
    first = top[COARSE_BANDS[0]]
    # amp_det compares the tank's peak with vref about the tank's own common
    # mode, near mid-supply, while vmid comes from the reference
    vmid, threshold = first["vmid"], first["vref"] - corner.vdd / 2
    band = band_for(TANK_TARGET, [(code, top[code]["tank"]) for code in COARSE_BANDS])
    trim_band = band

    # gm trim in the band found
    trims = {}

    def amplitudes_at(codes):
        waves = vco_runs(corner, pool, [(f"trim{code:02d}", band, code, vmid) for code in codes])
        for code in codes:
            wave = waves[f"trim{code:02d}"]
            trims[code] = {"amplitude": amplitude_only(wave)}
            if trims[code]["amplitude"] >= MIN_SWING:
                trims[code] = tank_figures(wave)
        return {code: trims[code]["amplitude"] for code in codes}

    gm, fell, _ = trim_code(amplitudes_at, threshold)

    # The tank shift a gm code is found between the trimmed code and the
    # largest in the first band, where the coarse runs were made.
    top_trim = None
    if gm != GM_TOP and not from_lock:
        top_trim = pool.submit(vco_run, corner, "trim_top", trim_band, GM_TOP, vmid)

    # neighbours at the trimmed gm
    near = {}
    if gm in trims and "tank" in trims[gm]:
        near[band] = trims[gm]
    centre = band
    for _ in range(3):
        wanted = [code for code in (centre - 1, centre, centre + 1)
                  if code not in near and 0 <= code < BANDS]
        if wanted:
            waves = vco_runs(corner, pool, [(f"near{code:02d}", code, gm, vmid)
                                            for code in wanted])
            near.update({code: tank_figures(waves[f"near{code:02d}"]) for code in wanted})
        best = min((code for code in (centre - 1, centre, centre + 1) if code in near),
                   key=lambda code: abs(near[code]["tank"] - TANK_TARGET))
        if best == centre or best in (0, BANDS - 1):
            break
        centre = best
    band = best
    if band - 1 not in near or band + 1 not in near:
        raise BenchError(f"band {band} lacks a measured neighbour")

    # The logic's trim ends only with amp_hi high at the final code
    trimmed = near[trim_band]
    if trimmed["amplitude"] < threshold:
        raise BenchError(f"tank {trimmed['amplitude']:.3f} V at the trimmed gm {gm}, under the "
                         f"{threshold:.3f} V threshold")

    waves = vco_runs(corner, pool, [(f"curve{index}", band, gm, vmid + offset)
                                    for index, offset in enumerate(CURVE_OFFSETS)])
    runs = [near[band]] + [tank_figures(waves[f"curve{index}"])
                           for index in range(len(CURVE_OFFSETS))]
    curve = sorted((figures["vctrl"], figures["tank"]) for figures in runs)
    bias_curve = sorted((figures["bias"], figures["tank"]) for figures in runs
                        if "bias" in figures)

    shift = 0.0
    if top_trim is not None:
        shift = (tank_figures(top_trim.result())["tank"] - trimmed["tank"]) / (GM_TOP - gm)
    return {
        "band": band, "gm": gm, "gm_fell": fell, "vmid": vmid, "threshold": threshold,
        "from_lock": from_lock,
        "f_vmid": near[band]["tank"], "step": 0.5 * abs(near[band - 1]["tank"] - near[band + 1]["tank"]),
        "curve": curve, "bias_curve": bias_curve, "shift": shift,
        "bands": {**{code: figures["tank"] + shift * (gm - GM_TOP) for code, figures in top.items()},
                  **{code: figures["tank"] for code, figures in near.items()}},
        "amplitude_top": {code: figures["amplitude"] for code, figures in top.items()},
        "trim_band": trim_band,
        "amplitudes": {**{code: figures["amplitude"] for code, figures in trims.items()},
                       gm: trimmed["amplitude"]},
        "vvar_drift": max(abs(figures["vvar_drift"]) for figures in near.values()),
        "vvar_high": near[band]["vvar_high"],
        "vvar_low": near[band]["vvar_low"],
    }


# ------------------------------------------------------------------------------
# Tuning curve and lock window
# ------------------------------------------------------------------------------

def tanh_curve(points, vmid):
    """Fit f = f0 + kvco w (tanh((v - c)/w) - tanh((vmid - c)/w)) to points.

    Returns f0, kvco (peak gain), centre, width and the rms error in Hz.
    """
    slopes = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(points, points[1:])]
    f_mid = min(points, key=lambda point: abs(point[0] - vmid))[1]
    start = [f_mid, max(slopes), points[slopes.index(max(slopes))][0] + 0.1, 0.3]
    scale = max(abs(slope) for slope in slopes) * 0.1

    def residuals(parameters):
        f0, kvco, centre, width = parameters
        width = abs(width) + 1e-3
        return [(f0 + kvco * width * (math.tanh((v - centre) / width)
                                      - math.tanh((vmid - centre) / width)) - f) / scale
                for v, f in points]

    (f0, kvco, centre, width), rms = fitting.least_squares(residuals, start)
    return {"f0": f0, "kvco": kvco, "centre": centre, "width": abs(width) + 1e-3,
            "rms_hz": rms * scale}


def curve_value(fit, vmid, vctrl):
    return fit["f0"] + fit["kvco"] * fit["width"] * (
        math.tanh((vctrl - fit["centre"]) / fit["width"])
        - math.tanh((vmid - fit["centre"]) / fit["width"]))


def curve_gain(fit, vctrl):
    return fit["kvco"] / math.cosh((vctrl - fit["centre"]) / fit["width"]) ** 2


def solve_vctrl(fit, vmid, target, low=0.0, high=1.8):
    f_low = curve_value(fit, vmid, low) - target
    f_high = curve_value(fit, vmid, high) - target
    if f_low * f_high > 0:
        raise BenchError(f"the tuning curve does not reach {target / 1e6:.2f} MHz")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if (curve_value(fit, vmid, middle) - target) * f_low > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def lock_window(calibration, fit):
    """vctrl and Kvco at both ends of the lock window and at the target."""
    vmid = calibration["vmid"]
    half = 0.5 * calibration["step"]
    points = {}
    for name, frequency in (("low", calibration["f_vmid"] - half),
                            ("high", calibration["f_vmid"] + half)):
        vctrl = solve_vctrl(fit, vmid, frequency)
        points[name] = {"vctrl": vctrl, "kvco": curve_gain(fit, vctrl),
                        "tank": frequency}
    vctrl = solve_vctrl(fit, vmid, TANK_TARGET)
    points["target"] = {"vctrl": vctrl, "kvco": curve_gain(fit, vctrl), "tank": TANK_TARGET}
    return points


# ------------------------------------------------------------------------------
# Impedance on vctrl
# ------------------------------------------------------------------------------

# The shared fixture cannot serve here, because its 2 kohm feed would load
# vctrl. The pump is on with both switches off, as in lock.
AC_CIRCUIT = """\
vdd     vdd 0 {vdd}
xvco    vdd 0 vctrl vvar_high vvar_low vmid ibias 0 vdd gm0 gm1 gm2 gm3 b0 b1 b2 b3 b4 ct ck tp tn vco
xdiv    vdd 0 ck ck2 ck2b tspc_div2
xtia    vdd 0 ct tia_out tia
xbuf    vdd 0 tia_out ck_out out_buffer
xload   ck_out 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xfilter vctrl 0 loop_filter
xbias   vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias
xpump   vdd 0 0 vdd 0 vdd vctrl icp vmid 0 vdd charge_pump
* DC level only: 1 Tohm is negligible against C1 at 100 kHz
rset    vctrl vset 1e12
vset    vset 0 {vlock}
iac     0 vctrl dc 0 ac 1
"""


def impedance_run(corner, calibration, vlock):
    codes = "\n".join(
        [f"vgm{bit} gm{bit} 0 {corner.vdd if calibration['gm'] >> bit & 1 else 0}" for bit in range(4)]
        + [f"vb{bit} b{bit} 0 {corner.vdd if calibration['band'] >> bit & 1 else 0}" for bit in range(5)])
    gate = "v(xvco.xvar.gp)"
    lines = ["* impedance on vctrl", corner.includes("spice/vco.spice"),
             AC_CIRCUIT.replace("{vlock}", f"{vlock:.5f}"), codes,
             f".nodeset v(vctrl)={vlock:.5f} v(xfilter.zero)={vlock:.5f}",
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
             f"ac dec 10 {AC_RANGE[0]:g} {AC_RANGE[1]:g}",
             "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
             f"let gr = real({gate})", f"let gi = imag({gate})",
             "wrdata impedance.txt zr zi gr gi", ".endc", ".end", ""]
    simulate(corner, "impedance", "\n".join(lines).replace("{vdd}", f"{corner.vdd}"))
    table = read_table(path(corner, "impedance", "impedance.txt"))
    frequencies = table.get("frequency")
    if not frequencies:
        raise BenchError("impedance.txt has no frequency column")
    return [(f, complex(zr, zi), complex(zr, zi) - complex(gr, gi))
            for f, zr, zi, gr, gi in zip(frequencies, table["zr"], table["zi"],
                                         table["gr"], table["gi"])]


def fit_filter(samples, start, gate_starts=(1.0, 10.0, 100.0)):
    """Filter values that best give the measured vctrl and varactor impedances.

    The fit works on logarithms of the values, from a few starting points of
    the gate resistance, since the gate network's corner is not known ahead.
    """
    names = ("r1", "c1", "c2", "c_var", "c_gate", "r_gate")

    def build(parameters):
        return linloop.Filter(*(start[name] * math.exp(min(max(p, -20.0), 20.0))
                                for name, p in zip(names, parameters)))

    def residuals(parameters):
        lowpass = build(parameters)
        errors = []
        for frequency, z, tuning in samples:
            for measured, modelled in ((z, lowpass.impedance(frequency)),
                                       (tuning, lowpass.tuning(frequency))):
                ratio = modelled / measured
                errors += [math.log(abs(ratio)), cmath.phase(ratio)]
        return errors

    best = None
    for factor in gate_starts:
        first = [0.0] * (len(names) - 1) + [math.log(factor)]
        parameters, rms = fitting.least_squares(residuals, first)
        if best is None or rms < best[1]:
            best = (parameters, rms)
    values = {name: start[name] * math.exp(min(max(p, -20.0), 20.0))
              for name, p in zip(names, best[0])}
    return values, best[1]


# ------------------------------------------------------------------------------
# Pump: DC fixtures, noise and the ripple at lock
# ------------------------------------------------------------------------------

# Each fixture pump has a bias cell of its own, since icp feeds one pump. The
# switches are set by DC levels: up, upb, dn, dnb.
FIXTURES = {
    "up":   ("vdd", "0", "0", "vdd", "0"),
    "dn":   ("0", "vdd", "vdd", "0", "0"),
    "both": ("vdd", "0", "vdd", "0", "0"),
    "off":  ("0", "vdd", "0", "vdd", "0"),
    "hold": ("0", "vdd", "0", "vdd", "vdd"),
}


RAIL_LEVELS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3)


def fixture_levels(corner, vmid, points, rails=True):
    """Held vctrl levels: the lock points, both sides of vmid for the hold
    switch, and the ends of the range for the pump's rails."""
    levels = {f"at_{name}": point["vctrl"] for name, point in points.items()}
    levels.update({"hold_below": vmid - 0.05, "hold_above": vmid + 0.05, "vmid": vmid})
    if not rails:
        return levels
    for index, level in enumerate(RAIL_LEVELS):
        levels[f"low{index}"] = level
        levels[f"high{index}"] = corner.vdd - level
    return levels


def fixture_deck(corner, levels, vlock):
    lines = ["* pump fixtures", corner.includes(), "vdd vdd 0 {vdd}", "vfix vfix 0 0.9"]
    for name, (up, upb, dn, dnb, hold) in FIXTURES.items():
        lines += [
            f"xb{name} vdd 0 vdd ib{name} icp{name} vmid{name} vvh{name} vvl{name} vref{name} bias",
            f"xc{name} vdd 0 {up} {upb} {dn} {dnb} o{name} icp{name} vmid{name} {hold} vdd charge_pump",
            f"vs{name} o{name} vfix 0",
        ]
    # the varactor's junctions leak on vctrl in lock too
    lines += ["xvoff vmidoff vmidoff ooff vvhoff vvloff vdd 0 chfoff varactor",
              "xtoff vdd 0 iboff ooff vmidoff 0 vvloff chfoff chf_track",
              ".options klu", ".control", "set num_threads=1", "set wr_vecnames",
              "set wr_singlescale"]
    for name, level in levels.items():
        lines += [f"alter vfix dc={level:.5f}", "op",
                  f"wrdata fix_{name}.txt " + " ".join(f"i(vs{fixture})" for fixture in FIXTURES)
                  + " v(vmidhold)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines).replace("{vdd}", f"{corner.vdd}")


def pump_noise_deck(corner, vlock):
    """Noise current of the pump with both switches on, into a held vctrl."""
    lines = ["* pump noise", corner.includes(), "vdd vdd 0 {vdd}",
             f"vfix vfix 0 {vlock:.5f} ac 1",
             "xb vdd 0 vdd ib icp vmid vvar_high vvar_low vref bias",
             "xc vdd 0 vdd 0 vdd 0 out icp vmid 0 vdd charge_pump",
             "vsense out vfix 0", "hsense inoise 0 vsense 1",
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
             "op", "noise v(inoise) vfix dec 10 1e3 1e9", "setplot noise1",
             "wrdata pump_noise.txt onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines).replace("{vdd}", f"{corner.vdd}")


def read_point(name):
    """The one row of an operating point written by wrdata, by vector name."""
    try:
        with open(name) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {name}: {error}")
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise BenchError(f"{name} does not hold one operating point")
    try:
        return {key: float(value) for key, value in zip(lines[0], lines[1])}
    except ValueError:
        raise BenchError(f"{name}: not a number")


def fixture_figures(corner, vmid, vlock, points, rails=True):
    levels = fixture_levels(corner, vmid, points, rails)
    simulate(corner, "fixtures", fixture_deck(corner, levels, vlock))
    found = {}
    for name in levels:
        row = read_point(path(corner, "fixtures", f"fix_{name}.txt"))
        found[name] = {fixture: row[f"i(vs{fixture})"] for fixture in FIXTURES}
        found[name]["vmid"] = row["v(vmidhold)"]

    # the pump sources current into its output when i(vs) is positive
    figures = {"vmid": found["vmid"]["vmid"]}
    for label in points:
        at = found[f"at_{label}"]
        figures[label] = {"up": at["up"], "dn": -at["dn"], "leak": at["off"],
                          "mismatch": at["both"]}
    figures["r_hold"] = 0.1 / (found["hold_below"]["hold"] - found["hold_above"]["hold"])
    if figures["r_hold"] <= 0:
        raise BenchError("the hold switch does not pull vctrl to vmid")

    # Without the rails' levels the range is the supply's, which a model run
    # from lock, within tens of millivolts of the lock point, never reaches.
    if not rails:
        figures["vctrl_min"], figures["vctrl_max"] = 0.0, corner.vdd
        return figures

    # rails: where each current falls to half its value at vmid
    up_mid, dn_mid = found["vmid"]["up"], -found["vmid"]["dn"]
    if up_mid <= 0 or dn_mid <= 0:
        raise BenchError("the pump gives no current at vmid")
    low = [level for index, level in enumerate(RAIL_LEVELS)
           if -found[f"low{index}"]["dn"] < 0.5 * dn_mid]
    high = [corner.vdd - level for index, level in enumerate(RAIL_LEVELS)
            if found[f"high{index}"]["up"] < 0.5 * up_mid]
    figures["vctrl_min"] = max(low) if low else RAIL_LEVELS[0]
    figures["vctrl_max"] = min(high) if high else corner.vdd - RAIL_LEVELS[0]
    return figures


def pump_noise(corner, vlock):
    """Noise current density of the pump, as frequencies and A^2/Hz."""
    simulate(corner, "pump_noise", pump_noise_deck(corner, vlock))
    table = read_table(path(corner, "pump_noise", "pump_noise.txt"))
    return table["frequency"], [value ** 2 for value in table["onoise_spectrum"]]


# The PFD starts reset (ad low, xu high), as in benches/pump.sp, since a DN
# pulse before the first ref edge would move vctrl off the lock level.
RIPPLE_CIRCUIT = """\
vdd vdd 0 {vdd}
vrefclk refclk 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
xrefdrv refclk ref vdd 0 clock_drive
vdivclk divclk 0 pulse(0 {vdd} {start} 50p 50p 2.45n 5n)
xdivdrv divclk ck8 vdd 0 clock_drive
xdiv vdd 0 ck8 fb fbb tspc_div2
xbias vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias
xpfd  vdd 0 ref fb up upb dn dnb pfd
xcp   vdd 0 up upb dn dnb vout icp vmid 0 vdd charge_pump
vam   vout vctrl 0
xlf   vctrl 0 loop_filter
xvar  vmid vmid vctrl vvar_high vvar_low vdd 0 chf varactor
xtrk  vdd 0 ibias vctrl vmid 0 vvar_low chf chf_track
cwref   ref   0 20f
cwfb    fb    0 15f
cwup    up    0 5f
cwupb   upb   0 5f
cwdn    dn    0 5f
cwdnb   dnb   0 5f
cwvctrl vctrl 0 20f
.ic v(vctrl)={vlock} v(vout)={vlock} v(xlf.zero)={vlock} v(fb)={vdd} v(xpfd.ad)=0 v(xpfd.xu)={vdd}
"""


def fourier(time, value, frequency, start, stop):
    """Complex peak amplitude of value at frequency over [start, stop]."""
    omega = 2 * math.pi * frequency
    total = 0j
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        slope = (value[index] - value[index - 1]) / span
        a = value[index - 1] + slope * (left - time[index - 1])
        b = value[index - 1] + slope * (right - time[index - 1])
        total += 0.5 * (a * cmath.exp(-1j * omega * left) + b * cmath.exp(-1j * omega * right)) * (right - left)
    return 2 * total / (stop - start)


def ripple_run(corner, vlock, index):
    """One run of the PFD and pump at the skew of the given index."""
    start = 10e-9 - 5e-9 - DIVIDER_DELAY + RIPPLE_SKEWS[index]
    circuit = RIPPLE_CIRCUIT.replace("{start}", f"{start:.6e}").replace("{vlock}", f"{vlock:.5f}")
    lines = [f"* ripple at offset {index}", corner.includes("benches/drivers.spice"), circuit,
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
             "option method=trap klu", "save v(ref) v(fb) v(up) v(dn) i(vam)",
             "tran 2p 86n 45n 10p",
             f"wrdata ripple{index}.txt v(ref) v(fb) v(up) v(dn) i(vam)", ".endc", ".end", ""]
    simulate(corner, f"ripple{index}", "\n".join(lines).replace("{vdd}", f"{corner.vdd}"))
    table = read_table(path(corner, f"ripple{index}", f"ripple{index}.txt"))
    figures = run_figures(table, f"ripple{index}")
    time = table["time"]
    edges = crossings(time, table["v(ref)"], corner.vdd / 2, "rise")
    bounds = [edge + 0.5 * REF_PERIOD for edge in edges if edge + 0.5 * REF_PERIOD <= time[-1]]
    # i(vam) flows from the pump into the filter
    figures["first"] = fourier(time, table["i(vam)"], 1 / REF_PERIOD, bounds[0], bounds[-1])
    return figures


def ripple(runs):
    """Pump current at the reference rate with zero net charge, and the reset
    pulse width, from the runs at the two skews about lock."""
    offset, slope = zero_charge_offset(*runs)
    share = (offset - runs[0]["offset"]) / (runs[1]["offset"] - runs[0]["offset"])
    first = runs[0]["first"] + share * (runs[1]["first"] - runs[0]["first"])
    width = runs[0]["width"] + share * (runs[1]["width"] - runs[0]["width"])
    return {"first": first, "offset": offset, "icp_slope": slope, "reset": width}


# ------------------------------------------------------------------------------
# Oscillator noise: kicks for the sensitivity, .noise at the cycle's points
# ------------------------------------------------------------------------------

def kick_source(start, count, spacing, period, charge, width, runs=1, run=0):
    """PWL current into tp: triangles of the given charge, each later in the
    tank cycle by period / count than a whole number of cycles.

    With runs, the kicks are shared out between that many runs, run taking
    every runs-th phase from its own, and each run's kicks follow one another
    at the spacing.
    """
    points = ["0 0"]
    times = []
    for order, index in enumerate(range(run, count, runs)):
        centre = start + order * spacing + index * period / count
        times.append(centre)
        peak = 2 * charge / width
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}",
                   f"{centre + width / 2:.6e} 0"]
    return "iprobe 0 tp pwl(" + " ".join(points) + ")", times


KICK_VECTORS = VCO_VECTORS + ["v(ck)", "v(ck_out)", "v(tia_out)"]


def kick_stop(kicks):
    """End of a kick run: the last kick's settling and span, and two tank
    cycles of margin."""
    return max(kicks) + KICK_SETTLE + KICK_SPAN + 2 / TANK_TARGET


def kick_run(corner, calibration, vlock, run):
    """One run of the kicks, with every KICK_RUNS-th phase. Returns the
    waveform, the kick times and the tank's rising edges from just before
    the first kick."""
    source, kicks = kick_source(KICK_START, KICKS, KICK_SPACING, 1 / TANK_TARGET, KICK_CHARGE,
                                KICK_WIDTH, KICK_RUNS, run)
    wave = vco_run(corner, f"kicks{run}", calibration["band"], calibration["gm"], vlock,
                   stop=kick_stop(kicks), step=ISF_STEP, extra=source, vectors=KICK_VECTORS)
    time, columns = wave
    diff = [p - n for p, n in zip(columns[0], columns[1])]
    edges = [edge for edge in crossings(time, diff, 0.0, "rise") if edge > KICK_START - 4e-9]
    return wave, kicks, edges


def oscillator_noise(corner, calibration, vlock, kick_runs):
    """Tank sensitivity from every kick run, and the device noise at the bias
    points of the first run's cycle before its first kick."""
    response = sorted(point for _, kicks, edges in kick_runs
                      for point in noise.kick_response(edges, kicks, KICK_CHARGE, KICK_SETTLE,
                                                       KICK_SPAN))
    sensitivity = noise.fourier_fit(response)
    (time, columns), kicks, edges = kick_runs[0]
    tp, tn = columns[0], columns[1]
    vectors = KICK_VECTORS

    # slopes of the divider input and the output at their mid-level crossings
    def slope(values):
        middle = corner.vdd / 2
        found = []
        for index in range(1, len(time)):
            if time[index] > KICK_START and values[index - 1] < middle <= values[index]:
                found.append((values[index] - values[index - 1]) / (time[index] - time[index - 1]))
        if not found:
            raise BenchError("no mid-level crossing for a slope")
        return sum(found) / len(found)

    # bias points of one tank cycle before the first kick
    cycle = [edge for edge in edges if edge < kicks[0] - 1e-9][-2:]
    if len(cycle) != 2:
        raise BenchError("no whole tank cycle before the first kick")
    points = []
    for index in range(NOISE_PHASES):
        moment = cycle[0] + (cycle[1] - cycle[0]) * index / NOISE_PHASES
        points.append((2 * math.pi * index / NOISE_PHASES,
                       value_at(time, tp, moment), value_at(time, tn, moment)))
    sources, gate, loads = bias_point_noise(corner, calibration, vlock, points)

    # Each CMOS stage's edge moves by its thermal noise, sqrt(2 kT / C) at the
    # node over the edge's slope. The four TSPC stages and the PFD's input
    # are taken to match the tank buffer, which drives the first of them.
    kt = BOLTZMANN * (273.15 + corner.temp)
    edge = lambda load, rate: math.sqrt(2 * kt / load) / rate
    nodes = dict(zip(vectors, columns))
    divider = math.sqrt(5) * edge(loads["ck"], slope(nodes["v(ck)"]))
    output = math.sqrt(edge(loads["tia_out"], slope(nodes["v(tia_out)"])) ** 2
                       + edge(loads["ck_out"], slope(nodes["v(ck_out)"])) ** 2)
    return {"response": response, "sensitivity": sensitivity, "sources": sources, "gate": gate,
            "divider_sigma": divider, "output_sigma": output, "loads": loads}


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BenchError(f"{moment:g} s lies past the record")


NOISE_CIRCUIT = """\
vset    vset 0 {vlock}
* The tank nodes are held at one point of the cycle, and the current the
* held node takes is the node's noise current. vctrl is held too, since R1's
* noise is a source of its own.
vtp     tph 0 0.9 ac 1
vsense  tph tp 0
vtn     tn 0 0.9
vvc     vctrl 0 {vlock}
hsense  isense 0 vsense 1
iload_ck      0 ck      dc 0 ac 0
iload_tia_out 0 tia_out dc 0 ac 0
iload_ck_out  0 ck_out  dc 0 ac 0
"""

LOAD_NODES = ("ck", "tia_out", "ck_out")
LOAD_AT    = 10e9

# The gate bias moves the tank through the upper gates, the lower gates and the
# fixed section's gate to channel voltage. Per volt of vctrl, the upper and
# lower gates together move it by Kvco, split between them by the lock point,
# and the fixed section by 0.7 to 0.8 of Kvco at tt. Probes at the corners of
# that range (upper or lower alone, the fixed section at 0 or 1 Kvco) give
# densities whose largest bounds every split. The probes observe the gates and
# drive nothing.
GATE_PAIRS = {
    "upper": "(v(xvco.xvar.gp) + v(xvco.xvar.gn)) / 2",
    "lower": "(v(xvco.xvar.gpl) + v(xvco.xvar.gnl)) / 2",
}
GATE_FIXED = "(v(xvco.xvar.gpf) + v(xvco.xvar.gnf)) / 2 - v(xvco.chf)"
GATE_PROBES = {f"gate_{pair}{suffix}": expression + extra
               for pair, expression in GATE_PAIRS.items()
               for suffix, extra in (("", ""), ("_fixed", f" + {GATE_FIXED}"))}


def gate_probe_lines():
    return [f"bprobe_{name} probe_{name} 0 v = {expression}"
            for name, expression in GATE_PROBES.items()]


def gate_density(spectra):
    """Noise density (V^2/Hz) that moves the tank as the gates do: the largest
    of the probes' densities at each frequency. spectra holds the
    (frequencies, density) of each probe, all from one sweep."""
    if len(spectra) < 2:
        raise BenchError("the gate noise needs every probe")
    frequencies = spectra[0][0]
    for others, values in spectra:
        if len(values) != len(others) or len(others) != len(frequencies) or len(others) < 2:
            raise BenchError("a gate probe's spectrum does not match the others' sweep")
        if any(abs(a - b) > 1e-6 * b for a, b in zip(others, frequencies)):
            raise BenchError("a gate probe's spectrum has other frequencies")
        if any(not value >= 0 for value in values):
            raise BenchError("a gate probe's spectrum has a negative or missing density")
    return list(frequencies), [max(column) for column in zip(*(values for _, values in spectra))]


def bias_point_noise(corner, calibration, vlock, points):
    middle = sum(p[1] + p[2] for p in points) / (2 * len(points))
    lines = ["* noise at the cycle's bias points",
             corner.includes("spice/vco.spice", "benches/vco_loads.spice"),
             NOISE_CIRCUIT.replace("{vlock}", f"{vlock:.5f}"), *gate_probe_lines(),
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    lines += code_levels("b", calibration["band"], 5) + code_levels("gm", calibration["gm"], 4)
    for index, (_, tp, tn) in enumerate(points):
        lines += [f"alter vtp dc={tp:.5f}", f"alter vtn dc={tn:.5f}",
                  "noise v(isense) vtp dec 5 1e4 2e9", "setplot noise1",
                  f"wrdata point{index:02d}.txt onoise_spectrum", "setplot const", "destroy all"]
    lines += [f"alter vtp dc={middle:.5f}", f"alter vtn dc={middle:.5f}"]
    for name in GATE_PROBES:
        lines += [f"noise v(probe_{name}) vtp dec 5 1e3 1e9", "setplot noise1",
                  f"wrdata {name}.txt onoise_spectrum", "setplot const", "destroy all"]
    # node capacitance of each stage's output, from its impedance at 10 GHz
    lines.append("alter @vtp[acmag]=0")
    for node in LOAD_NODES:
        lines += [f"alter @iload_{node}[acmag]=1", f"ac lin 1 {LOAD_AT:g} {LOAD_AT:g}",
                  f"let load = abs(imag(1 / v({node}))) / (2 * pi * {LOAD_AT:g})",
                  f"wrdata load_{node}.txt load", "setplot const", "destroy all",
                  f"alter @iload_{node}[acmag]=0"]
    lines += [".endc", ".end", ""]
    simulate(corner, "bias_points", "\n".join(lines).replace("{vdd}", f"{corner.vdd}"))

    sources = []
    for index, (phase, _, _) in enumerate(points):
        table = read_table(path(corner, "bias_points", f"point{index:02d}.txt"))
        frequencies = table["frequency"]
        density = [value ** 2 for value in table["onoise_spectrum"]]
        white = noise.interpolator(frequencies, density)(WHITE_AT)
        spectrum = noise.interpolator(frequencies, density)
        sources.append((phase, white, lambda f, s=spectrum, w=white: s(f) - w))
    spectra = {}
    for name in GATE_PROBES:
        table = read_table(path(corner, "bias_points", f"{name}.txt"))
        spectra[name] = (table["frequency"], [value ** 2 for value in table["onoise_spectrum"]])
    gate = noise.interpolator(*gate_density(list(spectra.values())))

    loads = {node: read_point(path(corner, "bias_points", f"load_{node}.txt"))["load"]
             for node in LOAD_NODES}
    for node, load in loads.items():
        if not 1e-15 < load < 1e-11:
            raise BenchError(f"{node} reads {load:g} F, not a node capacitance")
    return sources, gate, loads


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def start_time(waveform, settled):
    """First time the tank reaches 90 % of its settled amplitude."""
    time, columns = waveform
    tp, tn = columns[0], columns[1]
    for moment, p, n in zip(time, tp, tn):
        if abs(p - n) >= 1.8 * settled:
            return moment
    raise BenchError("the tank never reaches 90 % of its amplitude")


def band_table(measured):
    """Tank at vmid for every band code: a straight line in 1/f^2 through the
    measured codes, which are kept as measured."""
    codes = sorted(measured)
    if len(codes) < 2:
        raise BenchError("two measured bands at least")
    xs, ys = codes, [1.0 / measured[code] ** 2 for code in codes]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    table = {code: 1.0 / math.sqrt(mean_y + slope * (code - mean_x)) for code in range(BANDS)}
    table.update(measured)
    return table


def amplitude_table(measured):
    """Amplitude for every gm code, straight between measured codes."""
    codes = sorted(measured)
    table = {}
    for code in range(GM_TOP + 1):
        if code <= codes[0]:
            low, high = codes[0], codes[1]
        elif code >= codes[-1]:
            low, high = codes[-2], codes[-1]
        else:
            low = max(c for c in codes if c <= code)
            high = min(c for c in codes if c > code) if code not in codes else code
        if high == low:
            table[code] = measured[code]
            continue
        value = measured[low] + (measured[high] - measured[low]) * (code - low) / (high - low)
        table[code] = max(value, 0.0)
    return table


def charge_gain(lock, slope):
    """Ratio of the pump's charge per unit of phase error in the ripple runs
    (slope, A) to the mean of its DC currents at lock."""
    mean = 0.5 * (lock["up"] + lock["dn"])
    if mean <= 0 or slope <= 0:
        raise BenchError("the pump gives no current at lock")
    gain = slope / mean
    if not 0.5 < gain < 2.0:
        raise BenchError(f"the pump's charge per phase error is {gain:.2f} of its DC current")
    return gain


def model_parameters(calibration, fit, filter_values, pump, rippled, start):
    band, gm = calibration["band"], calibration["gm"]
    lock = pump["target"]
    # The model takes the charge per unit of phase error between the ripple
    # runs at -80 and +80 ps, 10 to 20 % above the DC currents of the fixtures,
    # so both currents are scaled to it and their DC mismatch is kept. Within a
    # few picoseconds of lock the pump's charge is steeper than this chord.
    gain = charge_gain(lock, rippled["icp_slope"])
    bands = band_table(calibration["bands"])
    top = calibration["amplitude_top"]
    low_code, high_code = COARSE_BANDS
    trim_band = calibration["trim_band"]
    per_code = (top[high_code] - top[low_code]) / (high_code - low_code)
    at_top = top[low_code] + per_code * (trim_band - low_code)
    amplitudes = amplitude_table({**calibration["amplitudes"], GM_TOP: at_top})
    slope = per_code / at_top

    values = {
        "icp_up": lock["up"] * gain, "icp_dn": lock["dn"] * gain, "leak": lock["leak"],
        "pfd_reset": rippled["reset"],
        **filter_values,
        "r_hold": pump["r_hold"], "vmid": calibration["vmid"],
        "vctrl_min": pump["vctrl_min"], "vctrl_max": pump["vctrl_max"],
    }
    values.update({f"f_band_{code:02d}": bands[code] for code in range(BANDS)})
    values.update({
        "gm_ref": gm, "tank_shift_gm": calibration["shift"],
        "kvco": fit["kvco"], "tune_centre": fit["centre"], "tune_width": fit["width"],
        "kvco_band": band,
    })
    values.update({f"amp_gm_{code:02d}": amplitudes[code] for code in range(GM_TOP + 1)})
    values.update({
        "amp_band": trim_band, "amp_band_slope": slope,
        "det_threshold": calibration["threshold"],
        "vco_start": start,
    })
    for name, value in OPTIONAL_DEFAULTS.items():
        values.setdefault(name, value)
    return values


def locked_at(values, band, gm, vctrl):
    """A copy of values whose band sits at the target with vctrl at the given level."""
    moved = dict(values)
    for _ in range(4):
        error = TANK_TARGET - modelrun.tank_frequency(moved, vctrl, band, gm)
        moved[f"f_band_{band:02d}"] += error
    return moved


# ------------------------------------------------------------------------------
# The bench
# ------------------------------------------------------------------------------

def measure(corner, with_noise=True, jobs=None):
    """Every block run of the corner. Without noise, the oscillator kicks and
    the .noise runs, which only the budget needs, are left out."""
    pool = ThreadPoolExecutor(max_workers=jobs or job_count())
    try:
        measured = measure_with(corner, pool, with_noise)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return measured


def measure_with(corner, pool, with_noise):
    return collect_block_runs(corner, queue_block_runs(corner, pool, calibrate(corner, pool),
                                                       with_noise))


def queue_block_runs(corner, pool, calibration, with_noise):
    """Queues the runs that follow calibration on the pool, and returns them
    with the tuning curve and the lock window that placed them. After a
    calibration for model runs from lock, the pump fixtures hold vctrl at the
    target and about vmid alone."""
    fit = tanh_curve(calibration["curve"], calibration["vmid"])
    points = lock_window(calibration, fit)
    if calibration["from_lock"]:
        points = {"target": points["target"]}
    vlock = points["target"]["vctrl"]

    # longest runs first
    runs = {}
    if with_noise:
        runs["kicks"] = [pool.submit(kick_run, corner, calibration, vlock, run)
                         for run in range(KICK_RUNS)]
    runs["impedance"] = pool.submit(impedance_run, corner, calibration, vlock)
    runs["fixtures"] = pool.submit(fixture_figures, corner, calibration["vmid"], vlock, points,
                                   not calibration["from_lock"])
    runs["ripples"] = [pool.submit(ripple_run, corner, vlock, index)
                       for index in range(len(RIPPLE_SKEWS))]
    if with_noise:
        runs["density"] = pool.submit(pump_noise, corner, vlock)
        runs["pushing"] = pool.submit(supply_pushing, corner, calibration, vlock)
    return {"calibration": calibration, "fit": fit, "points": points, "runs": runs}


def supply_pushing(corner, calibration, vlock):
    """The tank bench's pushing runs, here at the lock point."""
    def run(text, label):
        simulate(corner, label, text)
        return path(corner, label)

    return pushing.measure(run, corner.includes().splitlines(), corner.vdd,
                           calibration["band"], calibration["gm"], vlock)


def collect_block_runs(corner, queued):
    """Everything measured, once the queued runs are done, and the model's values."""
    calibration, fit, points, runs = (queued[key]
                                      for key in ("calibration", "fit", "points", "runs"))
    filter_values, filter_rms = fit_filter(runs["impedance"].result(), FILTER_START)
    lowpass = linloop.Filter(**filter_values)

    pump = runs["fixtures"].result()
    rippled = ripple([run.result() for run in runs["ripples"]])
    name = f"coarse{COARSE_BANDS[0]:02d}"
    coarse = read_wrdata(path(corner, name, name + ".txt"), VCO_VECTORS)
    start = start_time(coarse, tank_figures(coarse)["amplitude"])
    values = model_parameters(calibration, fit, filter_values, pump, rippled, start)
    measured = {"calibration": calibration, "fit": fit, "points": points, "filter": lowpass,
                "filter_values": filter_values, "filter_rms": filter_rms, "pump": pump,
                "ripple": rippled, "values": values}
    if "density" in runs:
        pump["noise"] = runs["density"].result()
    if "pushing" in runs:
        measured["pushing"] = runs["pushing"].result()
    if "kicks" in runs:
        measured["oscillator"] = oscillator_noise(corner, calibration, points["target"]["vctrl"],
                                                  [run.result() for run in runs["kicks"]])
    return measured


def evaluate(corner, measured, jobs=None):
    """Model runs and the budget at each lock point."""
    if "oscillator" not in measured or "pushing" not in measured:
        raise BenchError("the budget needs the noise runs, measured without them")
    values = measured["values"]
    band, gm = measured["calibration"]["band"], measured["calibration"]["gm"]
    pump, rippled, osc = measured["pump"], measured["ripple"], measured["oscillator"]
    lowpass = measured["filter"]
    icp = 0.5 * (values["icp_up"] + values["icp_dn"])
    duty = rippled["reset"] / REF_PERIOD
    kt = noise.BOLTZMANN * (273.15 + corner.temp)

    pump_noise = noise.interpolator(*pump["noise"])
    tank = noise.oscillator_phase(osc["sensitivity"], osc["sources"])
    supply = noise.supply_phase(noise.SUPPLY_DENSITY, measured["pushing"]["pushing"])
    divider_sigma, buffer_sigma = osc["divider_sigma"], osc["output_sigma"]

    # model runs of the lock points side by side, on one build
    model = path(corner, "model")
    modelrun.build(model)
    runs = {}
    with ThreadPoolExecutor(max_workers=jobs or job_count()) as pool:
        for name, point in measured["points"].items():
            params = path(corner, f"params_{name}.txt")
            modelrun.write_parameters(params, locked_at(values, band, gm, point["vctrl"]),
                                      f"benches/loop.py blocks, {corner.name}, lock point {name}")
            state = {"vctrl": point["vctrl"], "vc1": point["vctrl"], "phase_error": LOCK_STEP,
                     "band": band, "gm": gm}
            runs[name] = pool.submit(modelrun.run_from_state, params, state, LOCK_CYCLES,
                                     model, name)
        errors = {name: run.result() for name, run in runs.items()}

    results = {}
    for name, point in measured["points"].items():
        figures = linloop.step_figures(errors[name], REF_PERIOD)

        loop = linloop.Loop(icp, point["kvco"], lowpass)
        linear = linloop.loop_figures(loop)
        sources = noise.output_sources(
            loop,
            reference=noise.reference_phase,
            pump=lambda f: duty * pump_noise(f),
            resistor=lambda f: 4 * kt * lowpass.r1,
            oscillator=tank,
            divider=lambda f: noise.white_jitter_phase(divider_sigma, 1 / REF_PERIOD),
            buffers=lambda f: noise.white_jitter_phase(buffer_sigma, noise.CARRIER),
            gate=noise.gate_phase(osc["gate"], point["kvco"]),
            supply=supply)
        budget = noise.jitter_budget(sources)
        spur = noise.reference_spur_dbc(rippled["first"], lowpass.tuning(1 / REF_PERIOD),
                                        point["kvco"])
        results[name] = {"bw_hz": figures["bw_hz"], "peaking_db": figures["peaking_db"],
                         "linear": linear, "budget": budget, "spur": spur,
                         "tank_1mhz_dbc": 10 * math.log10(tank(1e6) / 2),
                         "gate_1mhz_dbc": 10 * math.log10(
                             noise.gate_phase(osc["gate"], point["kvco"])(1e6) / 2),
                         "sources": sources}
    return results


def report(corner, measured, results):
    calibration, points = measured["calibration"], measured["points"]
    pump, values = measured["pump"], measured["values"]
    print(f"Corner {corner.name}: band {calibration['band']}, gm {calibration['gm']} "
          f"(amp_hi falls at gm {calibration['gm_fell']}), tank at vmid "
          f"{calibration['f_vmid'] / 1e6:.2f} MHz, band step "
          f"{calibration['step'] / 1e6:.2f} MHz, vvar drift in the window "
          f"{calibration['vvar_drift'] * 1e3:.1f} mV ({VIEW})")
    print("Tuning curve (vctrl V, tank MHz): " + ", ".join(
        f"{v:.3f} {f / 1e6:.2f}" for v, f in calibration["curve"])
        + f"; tanh fit within {measured['fit']['rms_hz'] / 1e3:.0f} kHz rms")
    print("Filter fitted to the AC run of vctrl, 100 kHz to 1 GHz "
          f"(rms error {measured['filter_rms']:.3f} in log and radians): " + ", ".join(
              f"{name} {value:.4g}" for name, value in measured["filter_values"].items()))
    print(f"Pump: vmid {pump['vmid']:.4f} V, hold switch {pump['r_hold']:.0f} ohm, "
          f"rails {pump['vctrl_min']:.2f} and {pump['vctrl_max']:.2f} V, reset pulse "
          f"{measured['ripple']['reset'] * 1e12:.1f} ps, zero-charge offset "
          f"{measured['ripple']['offset'] * 1e12:.2f} ps")
    print("point   vctrl_V  kvco_MHz/V  icp_up_uA  icp_dn_uA  leak_nA  bw_MHz  peak_dB  "
          "linear_bw  linear_peak  jitter_ps  spur_dBc")
    for name, point in points.items():
        result, currents = results[name], pump[name]
        print(f"{name:7s} {point['vctrl']:7.3f}  {point['kvco'] / 1e6:10.2f}  "
              f"{currents['up'] * 1e6:9.1f}  {currents['dn'] * 1e6:9.1f}  "
              f"{currents['leak'] * 1e9:7.3f}  {result['bw_hz'] / 1e6:6.3f}  "
              f"{result['peaking_db']:7.2f}  {result['linear']['bw_hz'] / 1e6:9.3f}  "
              f"{result['linear']['peaking_db']:11.2f}  {result['budget']['jitter_ps']:9.3f}  "
              f"{result['spur']:8.1f}")

    _, bandwidth = linloop.worst_bandwidth([(name, r["bw_hz"]) for name, r in results.items()],
                                              *BW_LIMITS)
    peaking = max(r["peaking_db"] for r in results.values())
    jitter_point = max(results, key=lambda key: results[key]["budget"]["jitter_ps"])
    budget = results[jitter_point]["budget"]
    spur = max(r["spur"] for r in results.values())
    parts = budget["parts_ps"]
    quiet = math.sqrt(max(budget["jitter_ps"] ** 2 - parts["supply"] ** 2, 0.0))

    # The supply's part at the worst lock point sets its density limit
    supply_point = max(results, key=lambda key: results[key]["budget"]["parts_ps"]["supply"])
    supply_ps = results[supply_point]["budget"]["parts_ps"]["supply"]
    limit = noise.supply_limit(noise.SUPPLY_DENSITY, supply_ps * 1e-12)
    pushed = measured["pushing"]
    (low_supply, low_tank), (high_supply, high_tank) = pushed["low"], pushed["high"]
    print(f"Supply pushing at band {pushed['band']}, gm {pushed['gm']}, vctrl {pushed['vctrl']:.4f} V:"
          f" tank {low_tank / 1e6:.3f} MHz at {low_supply:.3f} V, {high_tank / 1e6:.3f} MHz at"
          f" {high_supply:.3f} V, {pushed['pushing'] / 1e6:.2f} MHz/V")
    print(f"Jitter at lock point {jitter_point}, 10 kHz to 50 MHz at 3.2 GHz. Random jitter is "
          "estimated from device noise (.noise) and simulated sensitivities, since the "
          "transients are noiseless; the reference is an assumed crystal oscillator and the "
          f"supply an assumed LDO output of {noise.SUPPLY_DENSITY * 1e9:.0f} nV/rtHz.")
    for source, share in budget["shares_pct"].items():
        print(f"  {noise.SOURCES[source]:10s} {parts[source]:7.3f} ps  {share:5.1f} %")
    print(f"  {'total':10s} {budget['jitter_ps']:7.3f} ps, {quiet:.3f} ps without the supply")
    print(f"supply part {supply_ps:.3f} ps at lock point {supply_point}, its largest, and "
          f"{limit * 1e9:.0f} nV/rtHz would give {noise.SUPPLY_SHARE * 1e12:.1f} ps")
    print(f"tank phase noise at 1 MHz {results['target']['tank_1mhz_dbc']:.1f} dBc/Hz from the "
          f"tank's devices and {results['target']['gate_1mhz_dbc']:.1f} dBc/Hz from the noise "
          "at the varactor gates (estimates)")
    names, rows = noise.phase_noise_table(results[jitter_point]["sources"])
    with open(path(corner, "phase_noise.txt"), "w") as handle:
        handle.write(f"# output phase noise by source, dBc/Hz, lock point {jitter_point}, "
                     f"{corner.name}, estimated from device noise ({VIEW})\n")
        handle.write("offset_hz " + " ".join(names) + "\n")
        for offset, levels in rows:
            handle.write(f"{offset:.6g} " + " ".join(f"{level:.2f}" for level in levels) + "\n")

    print(f"bw_mhz = {bandwidth / 1e6:.4f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"jitter_ps = {budget['jitter_ps']:.4f}")
    for source, share in budget["shares_pct"].items():
        print(f"jitter_{source}_pct = {share:.2f}")
    print(f"gate_jitter_ps = {parts['gate_bias']:.4f}")
    print(f"supply_jitter_ps = {supply_ps:.4f}")
    print(f"supply_density_limit_nv = {limit * 1e9:.1f}")
    print(f"pushing_mhz_v = {pushed['pushing'] / 1e6:.2f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"kvco_low_mhz_v = {points['low']['kvco'] / 1e6:.3f}")
    print(f"kvco_high_mhz_v = {points['high']['kvco'] / 1e6:.3f}")
    print(f"icp_ua = {1e6 * 0.5 * (pump['target']['up'] + pump['target']['dn']):.2f}")
    print(f"icp_charge_ua = {1e6 * measured['ripple']['icp_slope']:.2f}")
    print(f"icp_mismatch_pct = {100 * abs(pump['target']['mismatch']) / (0.5 * (pump['target']['up'] + pump['target']['dn'])):.3f}")
    print(f"c_vctrl_pf = {1e12 * (measured['filter_values']['c2'] + measured['filter_values']['c_var']):.3f}")


def corner_parameters(corner, with_noise=True, jobs=None):
    """Measures the blocks at the corner and writes the model's parameters.

    Returns the path of the file and everything measured. The parameters do
    not depend on with_noise, which only leaves out the budget's runs.
    """
    measured = measure(corner, with_noise, jobs)
    return write_model(corner, measured), measured


def write_model(corner, measured):
    """The model's parameter file in the corner's folder, and its path."""
    target = path(corner, f"params_{corner.name}.txt")
    generator = f"benches/loop.py blocks at {corner.name} ({VIEW})"
    if measured["calibration"]["from_lock"]:
        generator = (f"benches/loop.py loop at {corner.name} ({VIEW}), for runs from lock "
                     "alone: no tank shift with gm, pump rails at the supply")
    modelrun.write_parameters(target, measured["values"], generator)
    return target


def main():
    global RUN_GATE
    RUN_GATE = cores.Gate()
    try:
        corner = Corner.from_environment()
        _, measured = corner_parameters(corner)
        results = evaluate(corner, measured)
        report(corner, measured, results)
    except (BenchError, WaveformError, fitting.FitError, linloop.LoopError,
            modelrun.ModelError, noise.NoiseError, OSError, KeyError, StopIteration) as error:
        print(f"blocks bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        minutes = (used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60
        print(f"cpu_min = {minutes:.2f}")
    return 0
