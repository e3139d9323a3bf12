#!/usr/bin/env python3
# ==============================================================================
# tuning.py             Band coverage, overlap and gain of the oscillator
# ==============================================================================

import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from aldra import tank, tuning                  # noqa: E402
from aldra.waveform import WaveformError, average, read_wrdata  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

BANDS          = 32
GM_TOP         = 15
VCTRL_LOW      = 0.4
VCTRL_HIGH     = 1.4
VCTRL_DELTA    = 0.1
TANK_TARGET    = 1.6e9
TRIM_THRESHOLD = 0.5          # V peak, vref - vdd / 2 of the amplitude detector
MIN_SWING      = 0.25         # V peak that the divider needs
STEP           = 11e-12       # 50 steps a cycle at the highest band
BAND_STOP      = 12e-9        # the kick starts the tank near full swing at gm 15
BAND_SETTLE    = 5e-9
TRIM_STOP      = 30e-9        # weak codes need longer to reach their own swing
TRIM_SETTLE    = 20e-9

SWITCH_NODES   = [f"v(xvco.xbank.{node}{bit})" for bit in range(5) for node in ("g", "sa", "sb")]
GATE_NODES     = [f"v(xvco.xvar.{gate})" for gate in ("gp", "gn", "gpl", "gnl")]
VECTORS        = (["v(tp)", "v(tn)", "v(ct)", "v(vctrl)", "v(vmid)", "v(vvar_high)", "v(vvar_low)",
                   "v(xvco.xvar.ch)"] + GATE_NODES + SWITCH_NODES)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# A short current pulse between the upper gates starts the tank from its true
# operating point. It moves no common-mode charge, which an initial condition
# on the gates would, so vvar_high and vvar_low are not disturbed by the kick.
KICK = "ikick xvco.xvar.gn xvco.xvar.gp pulse(0 3m 0 100p 100p 300p 1)"


def deck(runs):
    """One ngspice deck that runs each (name, band, gm, vctrl, stop) in turn."""
    lines = ["* tuning runs", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/spice/vco.spice", f".include {ROOT}/benches/vco_loads.spice",
             "vset vset 0 0.85", KICK, ".options method=trap",
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for name, band, gm, vctrl, stop in runs:
        lines.append(f"* {name}")
        for bit in range(5):
            lines.append(f"alter vb{bit} dc={'{vdd}' if band >> bit & 1 else '0'}")
        for bit in range(4):
            lines.append(f"alter vgm{bit} dc={'{vdd}' if gm >> bit & 1 else '0'}")
        lines.append(f"alter vset dc={vctrl:.4f}")
        lines.append(f"tran {STEP:g} {stop:g} 0 {STEP:g}")
        lines.append(f"wrdata {name}.txt {' '.join(VECTORS)}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines).replace("{vdd}", os.environ["SIGNOFF_VDD"])


def run_deck(text, label):
    work = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(os.path.join(work, f"{label}.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(work, f"{label}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=work,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {label}.log")
    with open(os.path.join(work, f"{label}.log")) as log:
        for line in log:
            text = line.lower()
            if "error" in text or "aborted" in text or "timestep too small" in text:
                raise BenchError(f"{label}.log: {line.strip()}")


def oxide(columns):
    """Largest voltage across a 1.8 V gate oxide in the bank and the varactor."""
    nodes = dict(zip(VECTORS, columns))
    worst = 0.0
    for bit in range(5):
        gate = nodes[f"v(xvco.xbank.g{bit})"]
        worst = max(worst, tank.oxide_max(gate, [nodes[f"v(xvco.xbank.sa{bit})"],
                                                 nodes[f"v(xvco.xbank.sb{bit})"], 0.0]))
    for gate in GATE_NODES:
        worst = max(worst, tank.oxide_max(nodes[gate], [nodes["v(xvco.xvar.ch)"]]))
    return worst


def simulate(runs, label, settle, oscillates=True):
    """Run the deck in the bench folder and read back every run.

    A run that must oscillate and gives no frequency, or rings down below the
    divider's input swing, fails the bench. A trim probe may stay quiet, and
    then reads as the amplitude it has.
    """
    work = os.environ["SIGNOFF_DIR"]
    for name, *_ in runs:
        path = os.path.join(work, f"{name}.txt")
        if os.path.exists(path):
            os.remove(path)
    run_deck(deck(runs), label)
    results = {}
    for name, band, gm, vctrl, stop in runs:
        time, columns = read_wrdata(os.path.join(work, f"{name}.txt"), VECTORS)
        tp, tn, ct, control, vmid, vvar_high, vvar_low = columns[:7]
        diff = [p - n for p, n in zip(tp, tn)]
        try:
            frequency, first, last = tuning.frequency(time, diff, settle)
        except tuning.TuningError:
            if oscillates:
                raise
            results[name] = {"amplitude": 0.5 * (tuning.peak_amplitude(time, tp, settle, time[-1])
                                                 + tuning.peak_amplitude(time, tn, settle, time[-1]))}
            continue
        amplitude = 0.5 * (tuning.peak_amplitude(time, tp, first, last)
                           + tuning.peak_amplitude(time, tn, first, last))
        if oscillates and amplitude < MIN_SWING:
            raise BenchError(f"{name}: {amplitude:.3f} V peak, the tank does not oscillate")
        results[name] = {
            "band": band, "gm": gm, "tank": frequency, "amplitude": amplitude,
            "vctrl": average(time, control, first, last),
            "vmid": average(time, vmid, first, last),
            "vvar_high": average(time, vvar_high, first, last),
            "vvar_low": average(time, vvar_low, first, last),
            "a2": tuning.harmonic(time, ct, frequency, first, last, 2),
            "oxide": oxide([[v for t, v in zip(time, column) if t >= first] for column in columns]),
        }
    return results


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def main():
    sweep = [(f"band{band:02d}_{tag}", band, GM_TOP, vctrl, BAND_STOP)
             for band in range(BANDS)
             for tag, vctrl in (("low", VCTRL_LOW), ("high", VCTRL_HIGH))]
    found = simulate(sweep, "bands", BAND_SETTLE)
    bands = [(found[f"band{band:02d}_low"]["tank"], found[f"band{band:02d}_high"]["tank"])
             for band in range(BANDS)]
    tanks = [f for band in bands for f in band]
    overlap, worst_code = tuning.worst_overlap(bands)

    print(f"Bands at gm {GM_TOP}, vctrl {VCTRL_LOW} and {VCTRL_HIGH} V (tank, MHz)")
    print("band  f_low     f_high    span   amp_V  vctrl_low  vctrl_high  oxide_V")
    for band, (low, high) in enumerate(bands):
        low_run, high_run = found[f"band{band:02d}_low"], found[f"band{band:02d}_high"]
        print(f"{band:4d}  {low / 1e6:8.2f}  {high / 1e6:8.2f}  {(high - low) / 1e6:5.2f}"
              f"  {low_run['amplitude']:5.3f}  {low_run['vctrl']:9.3f}  {high_run['vctrl']:10.3f}"
              f"  {max(low_run['oxide'], high_run['oxide']):7.3f}")
    first = found["band00_low"]
    vmid = first["vmid"]
    print(f"vmid {vmid:.3f} V, vvar_high {first['vvar_high']:.3f} V, vvar_low {first['vvar_low']:.3f} V")
    print(f"largest step {tuning.largest_step(bands) / 1e6:.2f} MHz at the tank;"
          f" least overlap between bands {worst_code} and {worst_code + 1}")

    # Band at vmid and gm trim, as calibration does them
    # The f(vctrl) curve is not straight, so the band found by interpolation is
    # run at vmid beside its neighbours.
    share = (vmid - VCTRL_LOW) / (VCTRL_HIGH - VCTRL_LOW)
    guess = min(range(BANDS), key=lambda band: abs(bands[band][0] + share * (bands[band][1] - bands[band][0])
                                                   - TANK_TARGET))
    near = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < BANDS]
    at_vmid = simulate([(f"vmid{band:02d}", band, GM_TOP, vmid, BAND_STOP) for band in near],
                       "vmid", BAND_SETTLE)
    lock_band = min(near, key=lambda band: abs(at_vmid[f"vmid{band:02d}"]["tank"] - TANK_TARGET))
    trims = {}

    def amplitude_at(gm):
        name = f"trim_gm{gm:02d}"
        trims[gm] = simulate([(name, lock_band, gm, vmid, TRIM_STOP)], name, TRIM_SETTLE,
                             oscillates=False)[name]
        return trims[gm]["amplitude"]

    gm = tuning.trim_code(amplitude_at, TRIM_THRESHOLD, GM_TOP)
    lock = trims[gm]
    slope = simulate([("kvco_low", lock_band, gm, vmid - VCTRL_DELTA, TRIM_STOP),
                      ("kvco_high", lock_band, gm, vmid + VCTRL_DELTA, TRIM_STOP)], "kvco", TRIM_SETTLE)
    kvco = tuning.gain(slope["kvco_low"]["tank"], slope["kvco_high"]["tank"],
                       slope["kvco_low"]["vctrl"], slope["kvco_high"]["vctrl"])

    print(f"lock band {lock_band}, trimmed gm {gm}: tank {lock['tank'] / 1e6:.2f} MHz,"
          f" amplitude {lock['amplitude']:.3f} V, a2 at ct {lock['a2'] * 1e3:.1f} mV")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"f_min_ghz = {2 * min(tanks) / 1e9:.4f}")
    print(f"f_max_ghz = {2 * max(tanks) / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.1f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"oxide_max_v = {max(run['oxide'] for run in found.values()):.3f}")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, KeyError, OSError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
