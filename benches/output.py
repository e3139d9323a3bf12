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

from aldra import output                                   # noqa: E402
from aldra.tuning import harmonic, peak_amplitude          # noqa: E402
from aldra.waveform import WaveformError, average, read_wrdata  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

REF_PERIOD    = 10e-9
REF_RISE      = 5e-9          # first rising edge of the reference source
GM_TOP        = 15
GM_MARGIN     = 2
START_CYCLES  = 4             # tank start and the detector's first rise
WAIT_CYCLES   = 3             # after each gm step, over amp_det's worst settling
SETTLE_CYCLES = 6             # at the final code, before the window
WINDOW_CYCLES = 16            # tank cycles measured
MAX_STEP      = 6e-12         # 50 steps a cycle of the 3.2 GHz output
TANK_TARGET   = 1.6e9
BAND_STEP     = 9e6           # at the tank, near 1.6 GHz
COLD          = -40
HOT           = 125

# Band nearest 1.6 GHz at vctrl = vmid, by corner and temperature, from band
# probes of this bench at gm 15
BANDS = {
    ("tt", 27):        14,
    ("ss_hot", 125):   5,
    ("ff_cold", -40):  25,
    ("tt", -40):       14,
    ("ss_hot", -40):   4,
}

VECTORS = ["v(tp)", "v(tn)", "v(ct)", "v(ck_out)", "v(amp_hi)", "i(vout)", "i(vdd)",
           "v(vctrl)", "v(xvco.xvar.gp)", "v(xvco.xvar.gn)"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CIRCUIT = """\
.include {root}/spice/vco.spice
.include {root}/spice/divider.spice
.include {root}/benches/drivers.spice

vdd    vdd   0 {vdd}
vout   vout  0 {vdd}
vbench bench 0 {vdd}

* reference clock
vrefsrc refsrc 0 pulse(0 {vdd} {ref_rise} 50p 50p {ref_high} {ref_period})
xrefdrv refsrc ref bench 0 clock_drive

* gm code from the trim, through drivers
vgm0   gmsrc0 0 dc={vdd}
vgm1   gmsrc1 0 dc={vdd}
vgm2   gmsrc2 0 dc={vdd}
vgm3   gmsrc3 0 dc={vdd}
xgmd0  gmsrc0 gm0 bench 0 clock_drive
xgmd1  gmsrc1 gm1 bench 0 clock_drive
xgmd2  gmsrc2 gm2 bench 0 clock_drive
xgmd3  gmsrc3 gm3 bench 0 clock_drive

* bias, phase detector, pump in hold and loop filter
xbias   vdd 0 vdd ibias icp vmid vvar vref bias
xpfd    vdd 0 ref fb up upb dn dnb pfd
xpump   vdd 0 up upb dn dnb vctrl icp vmid vdd 0 charge_pump
xfilter vctrl 0 loop_filter

* oscillator and divider
xvco vdd 0 vctrl vvar vdd gm0 gm1 gm2 gm3 {band} ct ck tp tn vco
xdiv vdd 0 ck fb divider

* amplitude detector and its synchroniser input
xamp   vdd 0 tp tn vref ref amp_hi amp_det
xsyncp amp_sync amp_hi bench bench sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
xsyncn amp_sync amp_hi 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42

* output path on its own supply, into 30 fF
xtia  vout 0 ct tia_out tia
xbuf  vout 0 tia_out ck_out out_buffer
xload ck_out 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

* wire loads of the top level
cw_ref    ref     0 20f
cw_fb     fb      0 15f
cw_up     up      0 5f
cw_upb    upb     0 5f
cw_dn     dn      0 5f
cw_dnb    dnb     0 5f
cw_vctrl  vctrl   0 20f
cw_icp    icp     0 10f
cw_vmid   vmid    0 10f
cw_vvar   vvar    0 10f
cw_vref   vref    0 10f
cw_tia    tia_out 0 3f
cw_amp_hi amp_hi  0 10f

* kick on the varactor gates: on tp and tn it drives the coil too hard
.ic v(xvco.xvar.gp)=1.65 v(xvco.xvar.gn)=1.15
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


def control_trim(vdd, margin, stop):
    """Control block of the trim by the logic's rule, then the window."""
    first = REF_RISE + START_CYCLES * REF_PERIOD
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let vsup = {vdd}",
        f"let tnext = {first:.6e}",
        "stop when time = $&tnext",
        f"tran 2p {stop:.6e} 0 {MAX_STEP:.3e}",
        "let hi = v(amp_hi)[length(time) - 1]",
        f"let code = {GM_TOP}",
        "echo trim gm $&code amp_hi $&hi",
        "let fell = -1",
        "if hi > vsup/2",
        "  while fell < 0",
        "    if code < 1",
        "      break",
        "    end",
        "    let code = code - 1",
        SET_CODE,
        waits(WAIT_CYCLES),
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
        waits(SETTLE_CYCLES),
        "echo final gm $&code amp_hi $&hi",
        *measure_window(),
        ".endc",
    ])


def control_fixed(vdd, code, stop):
    """Control block of a run at a fixed code, reached from gm 15."""
    first = REF_RISE + START_CYCLES * REF_PERIOD
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let vsup = {vdd}",
        f"let tnext = {first:.6e}",
        "stop when time = $&tnext",
        f"tran 2p {stop:.6e} 0 {MAX_STEP:.3e}",
        f"let code = {code}",
        SET_CODE,
        waits(SETTLE_CYCLES),
        "echo held gm $&code amp_hi $&hi",
        *measure_window(),
        ".endc",
    ])


def measure_window():
    # One tank cycle more than the window, so that it holds whole cycles
    span = (WINDOW_CYCLES + 1.5) / TANK_TARGET
    return [
        f"let tnext = tnext + {span:.6e}",
        "stop when time = $&tnext",
        "resume",
        "wrdata run.txt " + " ".join(VECTORS),
    ]


def band_nets(band):
    return " ".join("vdd" if band >> bit & 1 else "0" for bit in range(5))


def deck(header, band, control, vdd):
    lines = [f"* ALDRA output path, band {band}",
             f".include {header}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             CIRCUIT.format(root=ROOT, vdd=vdd, band=band_nets(band),
                            ref_rise=f"{REF_RISE:.6e}", ref_period=f"{REF_PERIOD:.6e}",
                            ref_high=f"{REF_PERIOD / 2 - 50e-12:.6e}",
                            vectors=" ".join(VECTORS)),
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

def simulate(name, text):
    work = os.environ["SIGNOFF_DIR"]
    data = os.path.join(work, "run.txt")
    if os.path.exists(data):
        os.remove(data)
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
    named = os.path.join(work, f"{name}.txt")
    os.replace(data, named)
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
        "gate_max_v": max(max(v for t, v in zip(time, waves[name]) if start <= t <= stop)
                          for name in ("v(xvco.xvar.gp)", "v(xvco.xvar.gn)")),
        "out_power_mw": -vdd * average(time, waves["i(vout)"], start, stop) * 1e3,
        "core_power_mw": -vdd * average(time, waves["i(vdd)"], start, stop) * 1e3,
    }


def stop_time(steps):
    return (REF_RISE + (START_CYCLES + steps * WAIT_CYCLES + SETTLE_CYCLES + 1) * REF_PERIOD
            + (WINDOW_CYCLES + 3) / TANK_TARGET)


def band_for(corner, temp):
    if (corner, temp) not in BANDS:
        raise BenchError(f"no band preset for {corner} at {temp} C")
    return BANDS[(corner, temp)]


def trimmed_run(name, header, band, vdd, margin):
    text = deck(header, band, control_trim(vdd, margin, stop_time(GM_TOP)), vdd)
    lines, time, waves = simulate(name, text)
    readings, final = output.parse_trim(lines)
    fell = output.check_trim(readings, final, vdd, margin, GM_TOP)
    figures = figures_of(time, waves, vdd)
    figures["gm"] = final[0]
    figures["gm_fell"] = -1 if fell is None else fell
    return figures


def fixed_run(name, header, band, vdd, code):
    text = deck(header, band, control_fixed(vdd, code, stop_time(0)), vdd)
    lines, time, waves = simulate(name, text)
    held = [line.split() for line in lines if line.startswith("held gm")]
    if len(held) != 1:
        raise BenchError(f"{name}.log: no reading of amp_hi at the held code")
    figures = figures_of(time, waves, vdd)
    figures["amp_hi"] = int(float(held[0][4]) > vdd / 2)
    return figures


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def main():
    # trim: the trimmed run alone, for design runs
    if sys.argv[1:] not in ([], ["trim"]):
        sys.exit("usage: output.py [trim]")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = int(float(os.environ["SIGNOFF_TEMP"]))
    corner = os.environ["SIGNOFF_CORNER"]
    sample = os.environ.get("SIGNOFF_SEED", "") not in ("", "0")

    band = band_for(corner, temp)
    figures = trimmed_run("trim", os.environ["SIGNOFF_HEADER"], band, vdd, GM_MARGIN)
    figures["band"] = band
    if abs(figures["tank_mhz"] * 1e6 - TANK_TARGET) > BAND_STEP:
        raise BenchError(f"tank at {figures['tank_mhz']:.1f} MHz in band {band}: the preset "
                         "is not the band nearest 1.6 GHz")

    # A part trimmed cold and run hot, at the corner's process and supply. It
    # runs at the corners alone, not in mismatch samples. A trim that fails at
    # -40 C leaves the hot figures unprinted, so that their rows fail.
    if not sample and not sys.argv[1:]:
        cold_band = band_for(corner, COLD)
        cold = None
        if temp == COLD:
            cold = figures
        else:
            try:
                cold = trimmed_run("cold_trim", header_at(COLD, "header_cold.spice"),
                                   cold_band, vdd, GM_MARGIN)
            except output.TrimFailure as error:
                print(f"hot after cold: the trim at {COLD} C failed: {error}", file=sys.stderr)
        figures["hot_after_cold_trimmed"] = int(cold is not None)
        if cold is not None:
            hot = fixed_run("hot_run", header_at(HOT, "header_hot.spice"), cold_band, vdd,
                            cold["gm"])
            figures["cold_gm"] = cold["gm"]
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
