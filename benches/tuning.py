#!/usr/bin/env python3
# ==============================================================================
# tuning.py             Band coverage, overlap and gain of the oscillator
# ==============================================================================

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from aldra import tuning                       # noqa: E402
from aldra.waveform import WaveformError, average, read_wrdata  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

BANDS          = 32
GM_TOP         = 15
VCTRL_LOW      = 0.4
VCTRL_HIGH     = 1.4
VCTRL_LOCK     = 0.9
VCTRL_DELTA    = 0.1
TANK_TARGET    = 1.6e9
TRIM_THRESHOLD = 0.5          # V peak, vref - vmid of the amplitude detector
MIN_SWING      = 0.25         # V peak that the divider needs
STEP           = 10e-12       # 50 steps a cycle at the highest band
STOP           = 30e-9
SETTLE         = 20e-9        # the varactor gate bias settles in about 12 ns
VECTORS        = ["v(tp)", "v(tn)", "v(ct)", "v(vctrl)", "v(vvar)", "v(xvco.xvar.gp)"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CIRCUIT = """\
.include {root}/spice/vco.spice

vdd   vdd 0 {{vdd}}
xvco  vdd 0 vctrl vvar en gm0 gm1 gm2 gm3 b0 b1 b2 b3 b4 ct ck tp tn vco

* divider on ck
xdiv  vdd 0 ck ck2 ck2b tspc_div2

* amplitude detector inputs, about 10 fF each
xamp_p tp 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xamp_n tn 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* centre tap into the output path
xtia  vdd 0 ct tia_out tia
xbuf  vdd 0 tia_out ck_out out_buffer
xload ck_out 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1

* vctrl: loop filter, fed from the DC level through about 190 kohm
xfilter vctrl 0 loop_filter
xfeed   vctrl vset 0 sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1
vset    vset 0 {vctrl}

* vvar and vmid from the bias cell, and the pump off and out of hold
xbias  vdd 0 vdd ibias icp vmid vvar vref bias
xpump  vdd 0 0 vdd 0 vdd vctrl icp vmid 0 0 charge_pump

* controls
ven  en  0 {{vdd}}
vgm0 gm0 0 0
vgm1 gm1 0 0
vgm2 gm2 0 0
vgm3 gm3 0 0
vb0  b0  0 0
vb1  b1  0 0
vb2  b2  0 0
vb3  b3  0 0
vb4  b4  0 0

* kick: the varactor gates start apart
.ic v(xvco.xvar.gp)=1.65 v(xvco.xvar.gn)=1.15
"""


def deck(runs):
    """One ngspice deck that runs each (name, band, gm, vctrl) in turn."""
    lines = ["* tuning runs", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             CIRCUIT.format(root=ROOT, vctrl=VCTRL_LOCK),
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
             "option interp"]
    for name, band, gm, vctrl in runs:
        lines.append(f"* {name}")
        for bit in range(5):
            lines.append(f"alter vb{bit} dc={'{vdd}' if band >> bit & 1 else '0'}")
        for bit in range(4):
            lines.append(f"alter vgm{bit} dc={'{vdd}' if gm >> bit & 1 else '0'}")
        lines.append(f"alter vset dc={vctrl}")
        lines.append(f"tran {STEP:g} {STOP:g}")
        lines.append(f"wrdata {name}.txt {' '.join(VECTORS)}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines).replace("{vdd}", os.environ["SIGNOFF_VDD"])


def simulate(runs, label, oscillates=True):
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
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(os.path.join(work, f"{label}.sp"), "w") as handle:
        handle.write(deck(runs))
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
    results = {}
    for name, band, gm, vctrl in runs:
        time, (tp, tn, ct, control, vvar, gate) = read_wrdata(os.path.join(work, f"{name}.txt"), VECTORS)
        diff = [p - n for p, n in zip(tp, tn)]
        try:
            tank, first, last = tuning.frequency(time, diff, SETTLE)
        except tuning.TuningError:
            if oscillates:
                raise
            results[name] = {"amplitude": 0.5 * (tuning.peak_amplitude(time, tp, SETTLE, time[-1])
                                                 + tuning.peak_amplitude(time, tn, SETTLE, time[-1]))}
            continue
        amplitude = 0.5 * (tuning.peak_amplitude(time, tp, first, last)
                           + tuning.peak_amplitude(time, tn, first, last))
        if oscillates and amplitude < MIN_SWING:
            raise BenchError(f"{name}: {amplitude:.3f} V peak, the tank does not oscillate")
        results[name] = {
            "band": band, "gm": gm, "tank": tank, "amplitude": amplitude,
            "vctrl": average(time, control, first, last),
            "a2": tuning.harmonic(time, ct, tank, first, last, 2),
            "vvar": average(time, vvar, first, last),
            "gate": max(v for t, v in zip(time, gate) if first <= t <= last),
        }
    return results


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def main():
    sweep = [(f"band{band:02d}_{tag}", band, GM_TOP, vctrl)
             for band in range(BANDS)
             for tag, vctrl in (("low", VCTRL_LOW), ("high", VCTRL_HIGH))]
    found = simulate(sweep, "bands")
    bands = [(found[f"band{band:02d}_low"]["tank"], found[f"band{band:02d}_high"]["tank"])
             for band in range(BANDS)]
    tanks = [f for band in bands for f in band]
    overlap, worst_code = tuning.worst_overlap(bands)

    print(f"Bands at gm {GM_TOP}, vctrl {VCTRL_LOW} and {VCTRL_HIGH} V (tank, MHz)")
    print("band  f_low     f_high    span   amp_V  vctrl_low  vctrl_high  gate_V")
    for band, (low, high) in enumerate(bands):
        low_run, high_run = found[f"band{band:02d}_low"], found[f"band{band:02d}_high"]
        print(f"{band:4d}  {low / 1e6:8.2f}  {high / 1e6:8.2f}  {(high - low) / 1e6:5.2f}"
              f"  {low_run['amplitude']:5.3f}  {low_run['vctrl']:9.3f}  {high_run['vctrl']:10.3f}"
              f"  {max(low_run['gate'], high_run['gate']):6.3f}")
    print(f"vvar {found['band00_low']['vvar']:.3f} V; highest varactor gate"
          f" {max(run['gate'] for run in found.values()):.3f} V")
    print(f"largest step {tuning.largest_step(bands) / 1e6:.2f} MHz at the tank;"
          f" least overlap between bands {worst_code} and {worst_code + 1}")

    # gm trim in the band nearest the lock frequency
    lock_band = tuning.nearest_band(bands, TANK_TARGET)
    trims = {}

    def amplitude_at(gm):
        name = f"trim_gm{gm:02d}"
        trims[gm] = simulate([(name, lock_band, gm, VCTRL_LOCK)], name, oscillates=False)[name]
        return trims[gm]["amplitude"]

    gm = tuning.trim_code(amplitude_at, TRIM_THRESHOLD, GM_TOP)
    lock = trims[gm]
    slope = simulate([("kvco_low", lock_band, gm, VCTRL_LOCK - VCTRL_DELTA),
                      ("kvco_high", lock_band, gm, VCTRL_LOCK + VCTRL_DELTA)], "kvco")
    kvco = tuning.gain(slope["kvco_low"]["tank"], slope["kvco_high"]["tank"],
                       slope["kvco_low"]["vctrl"], slope["kvco_high"]["vctrl"])

    print(f"lock band {lock_band}, trimmed gm {gm}: tank {lock['tank'] / 1e6:.2f} MHz,"
          f" amplitude {lock['amplitude']:.3f} V, a2 at ct {lock['a2'] * 1e3:.1f} mV")
    print(f"f_min_ghz = {2 * min(tanks) / 1e9:.4f}")
    print(f"f_max_ghz = {2 * max(tanks) / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.1f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, KeyError, OSError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
