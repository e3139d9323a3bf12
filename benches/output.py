#!/usr/bin/env python3
# ==============================================================================
# output.py             Buffered clock output after the gm trim
# ==============================================================================

import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from aldra import output, service, tuning                  # noqa: E402
from aldra.tuning import harmonic, peak_amplitude          # noqa: E402
from aldra.waveform import WaveformError, average, read_wrdata  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

REF_PERIOD    = 10e-9
REF_RISE      = 5e-9          # first rising edge of the reference source
GM_TOP        = 15
GM_MARGIN     = 3
START_CYCLES  = 2             # tank start and the detector's first rise
JUMP_CODE     = 4             # two codes above the highest fall seen
JUMP_WAITS    = 2             # waits held at JUMP_CODE after the jump
FINAL_CYCLES  = 3             # at the final code, before the window
WINDOW_CYCLES = 16            # tank cycles measured
STEP          = 6.25e-12      # 50 steps a cycle of the 3.2 GHz output
PROBE_STEP    = 12.5e-12      # 50 steps a tank cycle, for its frequency alone
PROBE_STOP    = 12e-9
PROBE_SETTLE  = 5e-9
MIN_SWING     = 0.25          # V peak that the divider needs
TANK_TARGET   = 1.6e9
BANDS_TOTAL   = 32
BAND_MOVES    = 6
COLD          = -40
COLD_VDD      = 1.89          # top of the 1.8 V +-5 % supply
HOT           = 125
HOT_VDD       = 1.71          # bottom of the supply

# First band tried at vctrl = vmid, by corner, temperature and supply. The
# bench moves from it to the band nearest 1.6 GHz at gm 15, as the band search
# does.
BANDS = {
    ("tt", 27, 1.8):        11,
    ("ss_hot", 125, 1.71):  4,
    ("ff_cold", -40, 1.89): 19,
    ("tt", -40, 1.8):       12,

    # the cold trim of the hot-after-cold part
    ("tt", -40, 1.89):      12,
    ("ss_hot", -40, 1.89):  5,

    # crossings of the specified ranges, run outside CI (make crossings)
    ("ss_cold", -40, 1.71):                5,
    ("ss_cold", -40, 1.89):                5,
    ("ff_hot_low", 125, 1.71):             24,
    ("ff_hot_low", -40, 1.89):             19,
    ("ss_hot_passives_low", 125, 1.71):    20,
    ("ss_hot_passives_low", -40, 1.89):    21,
    ("ff_cold_passives_high", -40, 1.89):  4,
}

# Worst falling settling of amp_hi in reference cycles, from the amp_det bench
# at each corner, temperature and supply that the trim runs at (tt at -40 C
# by --at temp=-40, the cold trims by --at temp=-40 --at vdd=1.89). The
# crossings have not been measured, so they take the slowest corner's figure.
FALL_SETTLE = {
    ("tt", 27, 1.8):        1.65,
    ("ss_hot", 125, 1.71):  2.15,
    ("ff_cold", -40, 1.89): 1.39,
    ("tt", -40, 1.8):       1.67,

    # the cold trim of the hot-after-cold part
    ("tt", -40, 1.89):      1.65,
    ("ss_hot", -40, 1.89):  1.91,

    ("ss_cold", -40, 1.71):                2.15,
    ("ss_cold", -40, 1.89):                2.15,
    ("ff_hot_low", 125, 1.71):             2.15,
    ("ff_hot_low", -40, 1.89):             2.15,
    ("ss_hot_passives_low", 125, 1.71):    2.15,
    ("ss_hot_passives_low", -40, 1.89):    2.15,
    ("ff_cold_passives_high", -40, 1.89):  2.15,
}

VECTORS = ["v(tp)", "v(tn)", "v(ct)", "v(ck_out)", "v(amp_hi)", "i(vdd)", "v(vctrl)",
           "v(vmid)", "v(xvco.xvar.gp)", "v(xvco.xvar.gn)"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The shared oscillator fixture carries the divider, output path, filter, bias
# and pump. vset ties its feed to the bias cell's own vmid, as the pump's hold
# does, so vctrl sits at vmid at every corner and sample.
CIRCUIT = """\
.include {root}/spice/vco.spice
.include {root}/benches/vco_loads.spice
.include {root}/benches/drivers.spice

vset   vset  vmid 0
ikick  xvco.xvar.gn xvco.xvar.gp pulse(0 3m 0 100p 100p 300p 1)
vbench bench 0 {{vdd}}

* reference clock into the detector
vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_rise} 50p 50p {ref_high} {ref_period})
xrefdrv refsrc ref bench 0 clock_drive

* amplitude detector and the synchroniser input it drives
xamp   vdd 0 tp tn vref ref amp_hi amp_det
xsyncp amp_sync amp_hi bench bench sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
xsyncn amp_sync amp_hi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42

* wire loads of the top level
cw_ref    ref    0 20f
cw_amp_hi amp_hi 0 10f

.options method=trap klu
.save {vectors}
"""

# The trim acts on the reference's rising edges. amp_hi is read there, half a
# period after the comparator's decision on the falling edge, and the new code
# is set at the same instant.
SET_CODE = """\
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8)
let level0 = bit0*vsup
let level1 = bit1*vsup
let level2 = bit2*vsup
let level3 = bit3*vsup
alter vgm0 dc=$&level0
alter vgm1 dc=$&level1
alter vgm2 dc=$&level2
alter vgm3 dc=$&level3
"""

WAIT = """\
let tnext = tnext + {wait}
stop when time = $&tnext
resume
let hi = v(amp_hi)[length(time) - 1]
"""


def waits(cycles):
    return WAIT.format(wait=f"{cycles * REF_PERIOD:.6e}")


def preamble(vdd, band, code):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"let vsup = {vdd}", f"let code = {code}"]
    for bit in range(5):
        lines.append(f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}")
    return lines + [SET_CODE]


def window():
    # One tank cycle more than the window, so that it holds whole cycles
    span = (WINDOW_CYCLES + 1.5) / TANK_TARGET
    return [f"let tnext = tnext + {span:.6e}",
            "stop when time = $&tnext",
            "resume",
            "wrdata run.txt " + " ".join(VECTORS)]


# The runs jump from gm 15 to JUMP_CODE and walk down from there. amp_hi is
# high at every code above one where it is high, because the tank amplitude
# rises with gm, and every wait outlasts amp_det's falling settling. The
# logic's walk from gm 15 therefore reaches JUMP_CODE in the same settled state
# and takes the same decisions below it. Where amp_hi is low at JUMP_CODE after
# the jump, the fall lies above it, so the run ends there and the bench runs the
# full walk from gm 15 in its place.

def jump_wait(wait):
    """Reference cycles held at JUMP_CODE, for the tank to settle from gm 15."""
    return JUMP_WAITS * wait


def start_lines(vdd, band, stop):
    """Start at gm 15, up to the first rising edge that the trim acts on."""
    first = REF_RISE + START_CYCLES * REF_PERIOD
    return [*preamble(vdd, band, GM_TOP),
            f"let tnext = {first:.6e}",
            "stop when time = $&tnext",
            f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}"]


def jump_lines(wait):
    """The jump to JUMP_CODE and its reading of amp_hi after the settling."""
    return [f"let code = {JUMP_CODE}",
            SET_CODE,
            waits(jump_wait(wait)),
            "echo jump gm $&code amp_hi $&hi"]


def control_trim(vdd, band, margin, measure, wait, jump=True):
    """Control block of the trim by the logic's rule, ending at the final code.

    With measure, the run goes on at the final code into the window. Without
    jump, the walk runs from gm 15. A trim run at 12 ps steps left amp_hi high
    down to gm 0 at ss_hot, where 6.25 ps steps see it fall at gm 2, so every
    trim takes the fine step.
    """
    steps, settle = (JUMP_CODE, jump_wait(wait)) if jump else (GM_TOP, 0)
    walk = [
        "  while fell < 0",
        "    if code < 1",
        "      break",
        "    end",
        "    let code = code - 1",
        SET_CODE,
        waits(wait),
        "    echo trim gm $&code amp_hi $&hi",
        "    if hi < vsup/2",
        "      let fell = code",
        "    end",
        "  end",
    ]
    final = [
        "if fell > -1",
        f"  let code = fell + {margin}",
        f"  if code > {GM_TOP}",
        f"    let code = {GM_TOP}",
        "  end",
        "end",
        SET_CODE,
        waits(FINAL_CYCLES),
        "echo final gm $&code amp_hi $&hi",
        *(window() if measure else []),
    ]
    lines = [*start_lines(vdd, band, trim_stop(steps, wait, settle)),
             "let hi = v(amp_hi)[length(time) - 1]",
             "echo trim gm $&code amp_hi $&hi",
             "let fell = -1"]
    if jump:
        lines += [*jump_lines(wait), "if hi > vsup/2", *walk, *final, "end"]
    else:
        lines += ["if hi > vsup/2", *walk, "end", *final]
    return "\n".join([*lines, "rusage time", ".endc"])


def walk_jumps(code):
    """Whether a walk to this code takes the jump."""
    return code < JUMP_CODE


def control_walk(vdd, band, code, wait, jump=True):
    """Control block of a run that walks down from gm 15 to a code, then the window.

    The walk takes the pace of the trim that gave the code, one code each
    wait, and holds the code itself as long as the trim holds its final code.
    With jump, which needs a code below JUMP_CODE, it starts at JUMP_CODE. At
    ss_hot a walk of one code a nanosecond from gm 15 to gm 0 stops the tank,
    which the trim's pace keeps running.
    """
    if jump and not walk_jumps(code):
        raise BenchError(f"a walk to gm {code} cannot jump to gm {JUMP_CODE}")
    steps, settle = (JUMP_CODE - code, jump_wait(wait)) if jump else (GM_TOP - code, 0)
    walk = [
        f"while code > {code + 1}",
        "  let code = code - 1",
        SET_CODE,
        waits(wait),
        "  echo walk gm $&code amp_hi $&hi",
        "end",
        f"let code = {code}",
        SET_CODE,
        waits(FINAL_CYCLES),
        "let hi = v(amp_hi)[length(time) - 1]",
        "echo held gm $&code amp_hi $&hi",
        *window(),
    ]
    lines = start_lines(vdd, band, trim_stop(steps, wait, settle))
    if jump:
        lines += [*jump_lines(wait), "if hi > vsup/2", *walk, "end"]
    else:
        lines += walk
    return "\n".join([*lines, "rusage time", ".endc"])


def control_probe(vdd, band):
    """Control block of a short run at gm 15 that gives the band's tank frequency."""
    return "\n".join([
        *preamble(vdd, band, GM_TOP),
        f"tran {PROBE_STEP:.3e} {PROBE_STOP:.6e} 0 {PROBE_STEP:.3e}",
        "wrdata run.txt " + " ".join(VECTORS),
        "rusage time",
        ".endc",
    ])


def deck(header, control, vdd):
    lines = ["* ALDRA output path",
             f".include {header}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             CIRCUIT.format(root=ROOT, ref_rise=f"{REF_RISE:.6e}",
                            ref_period=f"{REF_PERIOD:.6e}",
                            ref_high=f"{REF_PERIOD / 2 - 50e-12:.6e}",
                            vectors=" ".join(VECTORS)).replace("{vdd}", f"{vdd}"),
             control, ".end", ""]
    return "\n".join(lines)


def header_at(temp, vdd, name):
    """The corner's header with its temperature and supply replaced."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        try:
            text = service.rewrite_header(handle.read(), temp, vdd)
        except service.ServiceError as error:
            raise BenchError(str(error)) from None
    path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(name, text, data=True):
    work = os.environ["SIGNOFF_DIR"]
    path = os.path.join(work, "run.txt")
    if os.path.exists(path):
        os.remove(path)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(os.path.join(work, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log_path = os.path.join(work, f"{name}.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {name}.log")
    with open(log_path) as log:
        lines = log.readlines()
    for line in lines:
        text = line.lower()
        if text.startswith("error") or "timestep too small" in text or "aborted" in text:
            raise BenchError(f"{name}.log: {line.strip()}")
    if not any(line.startswith("Total analysis time") for line in lines):
        raise BenchError(f"{name}.log: the run did not finish")
    if not data:
        return lines, None, None
    return (lines, *read_run(name))


def read_run(name):
    """Waveforms that the last run wrote, kept under the run's name."""
    work = os.environ["SIGNOFF_DIR"]
    named = os.path.join(work, f"{name}.txt")
    os.replace(os.path.join(work, "run.txt"), named)
    time, values = read_wrdata(named, VECTORS)
    return time, dict(zip(VECTORS, values))


def figures_of(time, waves, vdd):
    """Clock, tank and power figures over the last whole tank cycles."""
    diff = [p - n for p, n in zip(waves["v(tp)"], waves["v(tn)"])]
    window = output.tank_window(time, diff, time[-1], WINDOW_CYCLES)
    start, stop, tank = window["start"], window["stop"], window["frequency"]
    clock = waves["v(ck_out)"]
    swing = output.swing_figures(time, clock, vdd, window["bounds"])
    a2 = harmonic(time, waves["v(ct)"], tank, start, stop, 2)
    a1 = harmonic(time, waves["v(ct)"], tank, start, stop, 1)
    amp_p = peak_amplitude(time, waves["v(tp)"], start, stop)
    amp_n = peak_amplitude(time, waves["v(tn)"], start, stop)
    return {
        "fundamental_dbc": output.line_ratio_db(time, clock, tank, start, stop),
        "duty_pct": output.duty_pct(time, clock, vdd / 2, start, stop),
        "out_swing": swing["full_swing"],
        "out_min_swing_v": swing["swing_v"],
        "a2_mv": a2 * 1e3,
        "ct_fundamental_dbc": output.line_ratio_db(time, waves["v(ct)"], tank, start, stop),
        "ct_a1_mv": a1 * 1e3,
        "tank_amplitude_v": 0.5 * (amp_p + amp_n),
        "tank_balance_pct": 100 * (amp_p - amp_n) / (0.5 * (amp_p + amp_n)),
        "tank_mhz": tank / 1e6,
        "vctrl_v": average(time, waves["v(vctrl)"], start, stop),
        "vmid_v": average(time, waves["v(vmid)"], start, stop),
        "gate_max_v": max(max(v for t, v in zip(time, waves[name]) if start <= t <= stop)
                          for name in ("v(xvco.xvar.gp)", "v(xvco.xvar.gn)")),
        "supply_power_mw": -vdd * average(time, waves["i(vdd)"], start, stop) * 1e3,
    }


def trim_stop(steps, wait, settle=0):
    """Stop time of a run of this many gm steps after settle cycles, with the window."""
    return (REF_RISE + (START_CYCLES + settle + steps * wait + FINAL_CYCLES + 1) * REF_PERIOD
            + (WINDOW_CYCLES + 3) / TANK_TARGET)


def wait_at(corner, temp, vdd):
    """Reference cycles a gm step waits, over amp_hi's falling settling."""
    if (corner, temp, vdd) not in FALL_SETTLE:
        raise BenchError(f"no settling of amp_hi known for {corner} at {temp} C, {vdd} V")
    return output.wait_cycles(FALL_SETTLE[(corner, temp, vdd)])


def probe(name, header, band, vdd):
    lines, time, waves = simulate(name, deck(header, control_probe(vdd, band), vdd))
    diff = [p - n for p, n in zip(waves["v(tp)"], waves["v(tn)"])]
    swing = 0.5 * (peak_amplitude(time, waves["v(tp)"], PROBE_SETTLE, time[-1])
                   + peak_amplitude(time, waves["v(tn)"], PROBE_SETTLE, time[-1]))
    if swing < MIN_SWING:
        raise output.TrimFailure(f"{name}: {swing:.3f} V peak at gm {GM_TOP}, the tank "
                                 "does not oscillate")
    return tuning.frequency(time, diff, PROBE_SETTLE)[0]


def nearest_band(label, header, corner, temp, vdd):
    """Band nearest 1.6 GHz at gm 15, walking from the preset one band at a time."""
    if (corner, temp, vdd) not in BANDS:
        raise BenchError(f"no band preset for {corner} at {temp} C, {vdd} V")
    found = {}

    def tank_at(band):
        if band not in found:
            found[band] = probe(f"{label}_band{band:02d}", header, band, vdd)
        return found[band]

    band = BANDS[(corner, temp, vdd)]
    for _ in range(BAND_MOVES):
        error = abs(tank_at(band) - TANK_TARGET)
        moves = [other for other in (band - 1, band + 1) if 0 <= other < BANDS_TOTAL]
        better = [other for other in moves if abs(tank_at(other) - TANK_TARGET) < error]
        if not better:
            return band, found
        band = min(better, key=lambda other: abs(found[other] - TANK_TARGET))
    raise BenchError(f"no nearest band within {BAND_MOVES} moves of the preset: {found}")


def jump_reading(name, lines):
    """amp_hi at JUMP_CODE after the jump, from the run's log."""
    found = [line.split() for line in lines if line.startswith("jump gm")]
    if len(found) != 1:
        raise BenchError(f"{name}.log: {len(found)} readings at the jump, one expected")
    words = found[0]
    reading = " ".join(words)
    try:
        code, level = int(float(words[2])), float(words[4])
    except (IndexError, ValueError):
        raise BenchError(f"{name}.log: garbled reading at the jump: {reading}") from None
    if len(words) != 5 or words[3] != "amp_hi" or code != JUMP_CODE:
        raise BenchError(f"{name}.log: no reading of amp_hi at gm {JUMP_CODE}: {reading}")
    return level


def run_jumped(name, jumped_text, full_text, vdd):
    """The jumped run, or the full walk in its place where amp_hi is low after the jump.

    Returns the name of the run kept, its log, and the reading at the jump
    (None for the full walk).
    """
    lines, _, _ = simulate(name, jumped_text, data=False)
    level = jump_reading(name, lines)
    if level > vdd / 2:
        print(f"{name}: jump from gm {GM_TOP} to gm {JUMP_CODE}", file=sys.stderr)
        return name, lines, level
    print(f"{name}: full walk from gm {GM_TOP}, amp_hi low at gm {JUMP_CODE} after the jump",
          file=sys.stderr)
    full = f"{name}_full"
    lines, _, _ = simulate(full, full_text, data=False)
    return full, lines, None


def passed_over(readings, level):
    """Trim readings with the codes that the jump passes over, high as at JUMP_CODE."""
    skipped = [(code, level) for code in range(GM_TOP - 1, JUMP_CODE - 1, -1)]
    return readings[:1] + skipped + readings[1:]


def trim_record(lines, vdd, margin, level):
    readings, final = output.parse_trim(lines)
    if level is not None:
        readings = passed_over(readings, level)
    fell = output.check_trim(readings, final, vdd, margin, GM_TOP)
    return final[0], fell


def trim_run(name, header, band, vdd, margin, measure, wait):
    texts = [deck(header, control_trim(vdd, band, margin, measure, wait, jump), vdd)
             for jump in (True, False)]
    return run_jumped(name, *texts, vdd)


def trimmed_code(name, header, band, vdd, margin, wait):
    _, lines, level = trim_run(name, header, band, vdd, margin, False, wait)
    return trim_record(lines, vdd, margin, level)


def trimmed_run(name, header, band, vdd, margin, wait):
    kept, lines, level = trim_run(name, header, band, vdd, margin, True, wait)
    code, fell = trim_record(lines, vdd, margin, level)
    figures = figures_of(*read_run(kept), vdd)
    figures.update({"gm": code, "gm_fell": fell})
    return figures


def walked_run(name, header, band, vdd, code, wait, jump=True):
    """Figures of a walk from gm 15 to code, with the code where amp_hi fell on the way.

    Without jump, the walk runs from gm 15 whatever the code. Where the window
    holds no whole tank cycles, the error gives the fall and the amplitude.
    """
    top = GM_TOP
    full_text = deck(header, control_walk(vdd, band, code, wait, False), vdd)
    if jump and walk_jumps(code):
        jumped_text = deck(header, control_walk(vdd, band, code, wait), vdd)
        name, lines, level = run_jumped(name, jumped_text, full_text, vdd)
        if level is not None:
            top = JUMP_CODE
    else:
        print(f"{name}: full walk from gm {GM_TOP} to gm {code}", file=sys.stderr)
        lines, _, _ = simulate(name, full_text, data=False)
    readings = output.parse_walk(lines, top, code)
    fell = output.walk_fell(readings, vdd)
    time, waves = read_run(name)
    try:
        figures = figures_of(time, waves, vdd)
    except WaveformError as error:
        span = WINDOW_CYCLES / TANK_TARGET
        amplitude = 0.5 * (peak_amplitude(time, waves["v(tp)"], time[-1] - span, time[-1])
                           + peak_amplitude(time, waves["v(tn)"], time[-1] - span, time[-1]))
        raise WaveformError(f"{name}: {error}; amp_hi fell at gm {fell}, "
                            f"{amplitude:.3f} V peak at the end") from None
    figures["amp_hi"] = int(readings[-1][1] > vdd / 2)
    figures["fell"] = -1 if fell is None else fell
    return figures


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def main():
    # trim: the trimmed part alone, for design runs
    if sys.argv[1:] not in ([], ["trim"]):
        sys.exit("usage: output.py [trim]")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = int(float(os.environ["SIGNOFF_TEMP"]))
    corner = os.environ["SIGNOFF_CORNER"]
    sample = os.environ.get("SIGNOFF_SEED", "") not in ("", "0")
    header = os.environ["SIGNOFF_HEADER"]

    wait = wait_at(corner, temp, vdd)
    band, tanks = nearest_band("main", header, corner, temp, vdd)
    figures = trimmed_run("trim", header, band, vdd, GM_MARGIN, wait)
    figures.update({"band": band, "band_tank_mhz": tanks[band] / 1e6, "wait_cycles": wait})

    # A part trimmed cold at the top of the supply and run hot at its bottom,
    # at the corner's process. It runs at the corners alone, not in mismatch
    # samples. A trim that fails at -40 C leaves the hot figures unprinted, so
    # that their rows fail.
    if not sample and not sys.argv[1:]:
        own = (temp, vdd) == (COLD, COLD_VDD)
        cold_header = header if own else header_at(COLD, COLD_VDD, "header_cold.spice")
        cold = None
        cold_wait = wait_at(corner, COLD, COLD_VDD)
        if own:
            cold = (band, figures["gm"], figures["gm_fell"])
        else:
            try:
                cold_band, _ = nearest_band("cold", cold_header, corner, COLD, COLD_VDD)
                cold = (cold_band, *trimmed_code("cold_trim", cold_header, cold_band,
                                                 COLD_VDD, GM_MARGIN, cold_wait))
            except output.TrimFailure as error:
                print(f"hot after cold: the trim at {COLD} C and {COLD_VDD} V failed: {error}",
                      file=sys.stderr)
        figures["hot_after_cold_trimmed"] = int(cold is not None)
        if cold is not None:
            hot = walked_run("hot_run", header_at(HOT, HOT_VDD, "header_hot.spice"), cold[0],
                             HOT_VDD, cold[1], cold_wait)
            figures["cold_band"], figures["cold_gm"], figures["cold_gm_fell"] = cold
            for key in ("out_swing", "out_min_swing_v", "fundamental_dbc", "duty_pct",
                        "a2_mv", "tank_amplitude_v", "amp_hi", "fell"):
                figures[f"hot_after_cold_{key}"] = hot[key]

    # A manual write from gm 15 to the trimmed code, which the logic applies
    # one code per trim wait. The walk waits wait_at cycles a code, as the trim
    # does, well short of the 32 cycles of the trim wait register's reset
    # value, so the tank has less time to follow each step. It runs at the
    # corners alone, and a tank that stops leaves the walk's figures unprinted.
    if not sample and not sys.argv[1:]:
        try:
            walk = walked_run("gm_walk", header, band, vdd, figures["gm"], wait, jump=False)
        except WaveformError as error:
            print(f"gm walk: {error}", file=sys.stderr)
        else:
            for key in ("out_swing", "out_min_swing_v", "tank_amplitude_v", "amp_hi", "fell"):
                figures[f"gm_walk_{key}"] = walk[key]

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (cpu.ru_utime + cpu.ru_stime) / 60
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, KeyError, OSError) as error:
        print(f"output bench failed: {error}", file=sys.stderr)
        sys.exit(1)
