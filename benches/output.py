#!/usr/bin/env python3
# ==============================================================================
# output.py             Buffered clock output after the gm trim
# ==============================================================================

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from aldra import output, tuning                           # noqa: E402
from aldra.tuning import harmonic, peak_amplitude          # noqa: E402
from aldra.waveform import WaveformError, average, read_wrdata  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

REF_PERIOD    = 10e-9
REF_RISE      = 5e-9          # first rising edge of the reference source
GM_TOP        = 15
GM_MARGIN     = 2
START_CYCLES  = 2             # tank start and the detector's first rise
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
HOT           = 125

# First band tried at vctrl = vmid, by corner and temperature. The bench moves
# from it to the band nearest 1.6 GHz at gm 15, as the band search does.
BANDS = {
    ("tt", 27):        13,
    ("ss_hot", 125):   5,
    ("ff_cold", -40):  22,
    ("tt", -40):       13,
    ("ss_hot", -40):   5,
}

# Worst falling settling of amp_hi in reference cycles, from the amp_det bench
# at each corner and temperature that the trim runs at (tt at -40 C by --at
# temp=-40). ss at -40 C has not been measured, so it takes the slowest
# corner's figure.
FALL_SETTLE = {
    ("tt", 27):        1.65,
    ("ss_hot", 125):   2.15,
    ("ff_cold", -40):  1.39,
    ("tt", -40):       1.67,
    ("ss_hot", -40):   2.15,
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


def control_trim(vdd, band, margin, measure, wait):
    """Control block of the trim by the logic's rule, ending at the final code.

    With measure, the run goes on at the final code into the window. A trim
    run at 12 ps steps left amp_hi high down to gm 0 at ss_hot, where 6.25 ps
    steps see it fall at gm 2, so every trim takes the fine step.
    """
    first = REF_RISE + START_CYCLES * REF_PERIOD
    return "\n".join([
        *preamble(vdd, band, GM_TOP),
        f"let tnext = {first:.6e}",
        "stop when time = $&tnext",
        f"tran {STEP:.3e} {trim_stop(GM_TOP, wait):.6e} 0 {STEP:.3e}",
        "let hi = v(amp_hi)[length(time) - 1]",
        "echo trim gm $&code amp_hi $&hi",
        "let fell = -1",
        "if hi > vsup/2",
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
        "end",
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
        "rusage time",
        ".endc",
    ])


def control_walk(vdd, band, code, wait):
    """Control block of a run that walks down from gm 15 to a code, then the window.

    The walk takes the pace of the trim that gave the code, one code each
    wait, and holds the code itself as long as the trim holds its final code.
    At ss_hot a walk of one code a nanosecond from gm 15 to gm 0 stops the
    tank, which the trim's pace keeps running.
    """
    first = REF_RISE + START_CYCLES * REF_PERIOD
    return "\n".join([
        *preamble(vdd, band, GM_TOP),
        f"let tnext = {first:.6e}",
        "stop when time = $&tnext",
        f"tran {STEP:.3e} {trim_stop(GM_TOP - code, wait):.6e} 0 {STEP:.3e}",
        f"while code > {code + 1}",
        "  let code = code - 1",
        SET_CODE,
        waits(wait),
        "end",
        f"let code = {code}",
        SET_CODE,
        waits(FINAL_CYCLES),
        "let hi = v(amp_hi)[length(time) - 1]",
        "echo held gm $&code amp_hi $&hi",
        *window(),
        "rusage time",
        ".endc",
    ])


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


def header_at(temp, name):
    """The corner's header with its temperature replaced."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    if count != 1:
        raise BenchError(f"the header holds {count} .temp lines, one expected")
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
    named = os.path.join(work, f"{name}.txt")
    os.replace(path, named)
    time, values = read_wrdata(named, VECTORS)
    return lines, time, dict(zip(VECTORS, values))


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


def trim_stop(steps, wait):
    """Stop time of a run of this many gm steps, with the window."""
    return (REF_RISE + (START_CYCLES + steps * wait + FINAL_CYCLES + 1) * REF_PERIOD
            + (WINDOW_CYCLES + 3) / TANK_TARGET)


def wait_at(corner, temp):
    """Reference cycles a gm step waits, over amp_hi's falling settling."""
    if (corner, temp) not in FALL_SETTLE:
        raise BenchError(f"no settling of amp_hi known for {corner} at {temp} C")
    return output.wait_cycles(FALL_SETTLE[(corner, temp)])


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
    if (corner, temp) not in BANDS:
        raise BenchError(f"no band preset for {corner} at {temp} C")
    found = {}

    def tank_at(band):
        if band not in found:
            found[band] = probe(f"{label}_band{band:02d}", header, band, vdd)
        return found[band]

    band = BANDS[(corner, temp)]
    for _ in range(BAND_MOVES):
        error = abs(tank_at(band) - TANK_TARGET)
        moves = [other for other in (band - 1, band + 1) if 0 <= other < BANDS_TOTAL]
        better = [other for other in moves if abs(tank_at(other) - TANK_TARGET) < error]
        if not better:
            return band, found
        band = min(better, key=lambda other: abs(found[other] - TANK_TARGET))
    raise BenchError(f"no nearest band within {BAND_MOVES} moves of the preset: {found}")


def trim_record(name, lines, vdd, margin):
    readings, final = output.parse_trim(lines)
    fell = output.check_trim(readings, final, vdd, margin, GM_TOP)
    return final[0], -1 if fell is None else fell


def trimmed_code(name, header, band, vdd, margin, wait):
    text = deck(header, control_trim(vdd, band, margin, False, wait), vdd)
    lines, _, _ = simulate(name, text, data=False)
    return trim_record(name, lines, vdd, margin)


def trimmed_run(name, header, band, vdd, margin, wait):
    text = deck(header, control_trim(vdd, band, margin, True, wait), vdd)
    lines, time, waves = simulate(name, text)
    code, fell = trim_record(name, lines, vdd, margin)
    figures = figures_of(time, waves, vdd)
    figures.update({"gm": code, "gm_fell": fell})
    return figures


def walked_run(name, header, band, vdd, code, wait):
    text = deck(header, control_walk(vdd, band, code, wait), vdd)
    lines, time, waves = simulate(name, text)
    held = [line.split() for line in lines if line.startswith("held gm")]
    if len(held) != 1 or len(held[0]) != 5 or int(float(held[0][2])) != code:
        raise BenchError(f"{name}.log: no reading of amp_hi at gm {code}")
    figures = figures_of(time, waves, vdd)
    figures["amp_hi"] = int(float(held[0][4]) > vdd / 2)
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

    wait = wait_at(corner, temp)
    band, tanks = nearest_band("main", header, corner, temp, vdd)
    figures = trimmed_run("trim", header, band, vdd, GM_MARGIN, wait)
    figures.update({"band": band, "band_tank_mhz": tanks[band] / 1e6, "wait_cycles": wait})

    # A part trimmed cold and run hot, at the corner's process and supply. It
    # runs at the corners alone, not in mismatch samples. A trim that fails at
    # -40 C leaves the hot figures unprinted, so that their rows fail.
    if not sample and not sys.argv[1:]:
        cold_header = header if temp == COLD else header_at(COLD, "header_cold.spice")
        cold = None
        cold_wait = wait_at(corner, COLD)
        if temp == COLD:
            cold = (band, figures["gm"])
        else:
            try:
                cold_band, _ = nearest_band("cold", cold_header, corner, COLD, vdd)
                cold = (cold_band, trimmed_code("cold_trim", cold_header, cold_band, vdd,
                                                GM_MARGIN, cold_wait)[0])
            except output.TrimFailure as error:
                print(f"hot after cold: the trim at {COLD} C failed: {error}", file=sys.stderr)
        figures["hot_after_cold_trimmed"] = int(cold is not None)
        if cold is not None:
            hot = walked_run("hot_run", header_at(HOT, "header_hot.spice"), cold[0], vdd,
                             cold[1], cold_wait)
            figures["cold_band"], figures["cold_gm"] = cold
            for key in ("out_swing", "out_min_swing_v", "fundamental_dbc", "duty_pct",
                        "a2_mv", "tank_amplitude_v", "amp_hi"):
                figures[f"hot_after_cold_{key}"] = hot[key]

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
