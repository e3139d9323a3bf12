#!/usr/bin/env python3
# ==============================================================================
# tank.py               Push-push relation, bias, tuning path and enable
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from aldra import pushing, startup, tank, tuning  # noqa: E402
from aldra.waveform import WaveformError, average, read_wrdata  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# Where the lock band search starts, and the gm that the output bench's trim
# leaves on the schematic (ss_cold: its trim at -40 C at ss_hot's process and
# supply). The band that the bench uses is the nearest to 1.6 GHz at vmid at
# that gm, with both neighbours run.
PRESETS = {
    "tt":      {"band": 12, "gm": 3},
    "ss_hot":  {"band": 4,  "gm": 5},
    "ff_cold": {"band": 20, "gm": 3},

    # crossings of the specified ranges, run outside CI (make crossings); their
    # gm codes are the trims of make crossings at GM_MARGIN 2 plus one, not yet rerun
    "ss_cold":               {"band": 5,  "gm": 4},
    "ff_hot_low":            {"band": 20, "gm": 3},
    "ss_hot_passives_low":   {"band": 21, "gm": 5},
    "ff_cold_passives_high": {"band": 4,  "gm": 2},
}

GM_TOP        = 15
TOP_BAND      = 31            # the bank's largest loss, for the start margin in every band
TANK_TARGET   = 1.6e9
STEP          = 10e-12        # 60 steps a tank cycle near 1.6 GHz
RUN_STOP      = 25e-9
RUN_SETTLE    = 12e-9
OXIDE_STOP    = 12e-9
OXIDE_SETTLE  = 5e-9
PROFILE_STEPS = range(-4, 6)  # vctrl = vmid + 0.1 k, about 0.45 to 1.35 V
PROFILE_STEP  = 0.1
A2_STEPS      = (-2, 2)       # the two vctrl values of the a2 check, vmid -+ 0.2 V
SETTLE_STOP   = 100e-9
SETTLE_LIMIT  = 0.005         # V from the final vvar
STEP_SIZE     = 0.05          # V on vset for the tuning dynamics
STEP_AT       = 40e-9
STEP_STOP     = 200e-9
STEP_TIMESTEP = 12e-12
SUPPLY_STEP   = 0.09          # V, 1.80 to 1.71 V at tt
START_RAMP    = 1e-6          # supply ramp of the start-up run
START_STOP    = 5e-6
CAP_FLAT      = 0.1           # the vctrl capacitance may move this much up to 20 MHz
CV_POINTS     = [-0.4 + 0.04 * k for k in range(51)]
ENABLE_RAMP   = 100e-9        # supply ramp of the enable runs
ENABLE_HOLD   = 50e-9         # from the end of the ramp to the end of the run
SWING_SPAN    = 5e-9          # eight tank cycles at the end of the run
SWING_GAP     = 20e-12        # widest sample spacing accepted in that span
CONTROL_SWING = 1.0           # V peak to peak of tp - tn, 0.25 V peak a node for the divider
JOBS          = 3             # ngspice runs side by side, one thread each

# The decks run side by side at a lower priority, so that the loop bench's
# runs, which end the sign-off's rows, keep their cores while the tank's take
# what is left
NICENESS      = 10

VECTORS = ["v(tp)", "v(tn)", "v(ct)", "v(vctrl)", "v(vmid)", "v(vvar_high)", "v(vvar_low)",
           "v(xvco.xvar.ch)"]
SWITCH_NODES = [f"v(xvco.xbank.{node}{bit})" for bit in range(5) for node in ("g", "sa", "sb")]
GATE_NODES = [f"v(xvco.xvar.{gate})" for gate in ("gp", "gn", "gpl", "gnl")]

KICK = "ikick xvco.xvar.gn xvco.xvar.gp pulse(0 3m 0 100p 100p 300p 1)"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist facts
# ------------------------------------------------------------------------------

Section = namedtuple("Section", "gate channel cap nfet")


def section_vector(node, level="xvco."):
    """The vector of a varactor node, by default in the oscillator level: a
    port of the cell (chf) is the level's own net, the rest lie inside xvar."""
    return f"v({level}{node})" if node in VARACTOR_PORTS else f"v({level}xvar.{node})"


VARACTOR_PORTS = ("chf",)


def varactor_nodes(nodes):
    """The varactor's nodes among the vectors of a run."""
    found = [name[len("v(xvco.xvar."):-1] for name in nodes if name.startswith("v(xvco.xvar.")]
    return found + [node for node in VARACTOR_PORTS if section_vector(node) in nodes]


def varactor_sections():
    """Every section on tp: its gate and channel nodes, coupling capacitor and nfet.

    A section is a cap_mim_m3_1 from tp to a gate node and the nfet_01v8 on that
    gate, both read from the netlist so that the relation follows the cell.
    """
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    block = re.search(r"^\.subckt varactor .*?^\.ends", text, re.S | re.M | re.I)
    if not block:
        raise BenchError("no varactor subcircuit in the netlist")
    caps, fets = {}, {}
    for line in block.group(0).splitlines():
        words = line.lower().split()
        if len(words) < 4:
            continue
        params = dict(re.findall(r"(\w+)=([\d.e+-]+)", line.lower()))
        if "cap_mim_m3_1" in line.lower() and words[1] == "tp":
            caps[words[2]] = (float(params["w"]), float(params["l"]))
        if "nfet_01v8" in line.lower():
            fets[words[2]] = (words[1], (float(params["w"]), float(params["l"]), int(float(params["nf"]))))
    sections = [Section(gate, fets[gate][0], cap, fets[gate][1]) for gate, cap in caps.items() if gate in fets]
    if not sections:
        raise BenchError("no varactor section found on tp")
    lengths = {section.nfet[1] for section in sections}
    fingers = {section.nfet[0] / section.nfet[2] for section in sections}
    if len(lengths) != 1 or len(fingers) != 1:
        raise BenchError("sections differ in length or finger width, so one C-V fit cannot serve them")
    return sections


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def header():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT}/spice/vco.spice"]


def codes(band, gm):
    lines = [f"alter vb{bit} dc={'{vdd}' if band >> bit & 1 else '0'}" for bit in range(5)]
    lines += [f"alter vgm{bit} dc={'{vdd}' if gm >> bit & 1 else '0'}" for bit in range(4)]
    return lines


def transient_deck(runs):
    """Runs of (name, band, gm, vctrl, stop, step, vectors, vset step or None)."""
    lines = ["* tank transient runs"] + header()
    lines += [f".include {ROOT}/benches/vco_loads.spice", "vset vset 0 pwl(0 0.85 1 0.85)", KICK,
              ".options method=trap",
              ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for name, band, gm, vctrl, stop, step, vectors, jump in runs:
        lines.append(f"* {name}")
        lines += codes(band, gm)
        if jump:
            lines.append(f"alter @vset[pwl] = [ 0 {vctrl:.4f} {STEP_AT:.4e} {vctrl:.4f} "
                         f"{STEP_AT + 1e-9:.4e} {vctrl + jump:.4f} 1 {vctrl + jump:.4f} ]")
        else:
            lines.append(f"alter @vset[pwl] = [ 0 {vctrl:.4f} 1 {vctrl:.4f} ]")
        lines.append(f"tran {step:g} {stop:g} 0 {step:g}")
        lines.append(f"wrdata {name}.txt {' '.join(vectors)}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines).replace("{vdd}", os.environ["SIGNOFF_VDD"])


def small_signal_deck(band, gm, sections, vdd, vctrls=(), loads=(), full=True):
    """Operating points, common-mode capacitance per tank node, C-V and Cc, vctrl load."""
    fet_w, fet_l, fet_nf = sections[0].nfet
    lines = ["* tank small-signal runs"] + header()

    # nfet C-V, one device a point, source, drain and body together
    for index, vgs in enumerate(CV_POINTS):
        lines.append(f"vcv{index} cv{index} 0 dc {vgs:.3f} ac 1")
        lines.append(f"xcv{index} 0 cv{index} 0 0 sky130_fd_pr__nfet_01v8 L={fet_l} W={fet_w} nf={fet_nf}"
                     " ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'"
                     " pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'"
                     " nrd='0.29 / W' nrs='0.29 / W'")
    for index, section in enumerate(sections):
        lines += [f"vcc{index} cc{index} 0 dc 0 ac 1",
                  f"xcc{index} cc{index} 0 sky130_fd_pr__cap_mim_m3_1 W={section.cap[0]} L={section.cap[1]} MF=1 m=1"]

    # oscillator level with its loads, vctrl on a source of its own for its load
    # and on the fixture's feed for the common-mode capacitance
    lines += [
        "xvco vdd 0 vctrl vvar_high vvar_low vmid ibias 0 en gm0 gm1 gm2 gm3 b0 b1 b2 b3 b4 ct ck tp tn vco",
        "vdd vdd 0 {vdd}",
        "xdiv vdd 0 ck ck2 ck2b tspc_div2",
        "xamp_p tp 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1",
        "xamp_n tn 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1",
        "xtia vdd 0 ct tia_out tia",
        "xbuf vdd 0 tia_out ck_out out_buffer",
        "xload ck_out 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1",
        "xbias vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias",
        "vset vctrl 0 dc 0.85 ac 1",
        "icmp 0 tp dc 0 ac 0",
        "icmn 0 tn dc 0 ac 0",
        "ven en 0 {vdd}",
    ]
    lines += [f"vgm{bit} gm{bit} 0 {'{vdd}' if gm >> bit & 1 else '0'}" for bit in range(4)]
    lines += [f"vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else '0'}" for bit in range(5)]
    lines += [".control", "set num_threads=1", "op",
              "let vm = v(vmid)", "let vh = v(vvar_high)", "let vl = v(vvar_low)",
              "echo op $&vm $&vh $&vl",
              f"alter vdd dc={vdd - SUPPLY_STEP:.4f}", "op",
              "let vm = v(vmid)", "let vh = v(vvar_high)", "let vl = v(vvar_low)",
              "echo supply $&vm $&vh $&vl",
              f"alter vdd dc={vdd:.4f}"]
    if not full:
        return "\n".join(lines + [".endc", ".end", ""]).replace("{vdd}", f"{vdd:.4f}")
    lines += [f"ac lin 1 {TANK_TARGET:g} {TANK_TARGET:g}",
              f"let w = 2 * pi * {TANK_TARGET:g}",
              ]
    for index, _ in enumerate(sections):
        lines += [f"let cc = -imag(i(vcc{index})) / w", f"echo cc $&cc"]
    for index, vgs in enumerate(CV_POINTS):
        lines += [f"let cv = -imag(i(vcv{index})) / w", f"echo cv {vgs:.3f} $&cv"]
    lines += ["alter @icmp[acmag] = 1", "alter @icmn[acmag] = 1", "alter @vset[acmag] = 0"]
    for vctrl in vctrls:
        lines += [f"alter vset dc={vctrl:.4f}", f"ac lin 1 {2 * TANK_TARGET:g} {2 * TANK_TARGET:g}",
                  f"let ccm = imag(1 / v(tp)) / (4 * pi * {TANK_TARGET:g})", f"echo ccm {vctrl:.4f} $&ccm"]
    lines += ["alter @icmp[acmag] = 0", "alter @icmn[acmag] = 0", "alter @vset[acmag] = 1"]
    for vctrl in loads:
        lines += [f"alter vset dc={vctrl:.4f}", "ac dec 10 1e5 1e9",
                  "let cvctrl = -imag(i(vset)) / (2 * pi * frequency)",
                  f"wrdata cvctrl_{vctrl:.3f}.txt cvctrl"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines).replace("{vdd}", f"{vdd:.4f}")


def start_deck(vdd):
    """The bias cell from a supply ramp, with the varactor on its outputs."""
    lines = ["* bias start-up from a supply ramp"] + header()[:2] + [
        f"vdd vdd 0 pwl(0 0 {START_RAMP:g} {vdd:.4f})",
        "xbias vdd 0 vdd ibias icp vmid vvar_high vvar_low vref bias",
        "xvar tq tq vq vvar_high vvar_low vdd 0 chf varactor",
        "xtrk vdd 0 ibias vq vmid 0 vvar_low chf chf_track",
        f"vtq tq 0 {vdd / 2:.4f}",
        "vq vq 0 0.85",
        "cw_vmid vmid 0 10f",
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        f"tran 1n {START_STOP:g}", "wrdata start.txt v(vmid) v(vvar_high) v(vvar_low)",
        ".endc", ".end", ""]
    return "\n".join(lines)


def enable_deck(enable, band, quiet_high, quiet_low):
    """benches/vco_off.sp with vco_en high or low, gm at 15, band at the preset,
    and the varactor's filtered gate bias at its settled levels."""
    lines = [f"* vco_en {'high' if enable else 'low'} from a supply ramp"] + header()[:2] + [
        f".param enable = {enable}",
        f".param band   = {band}",
        f".param quiet_high = {quiet_high:.5f}",
        f".param quiet_low  = {quiet_low:.5f}",
        f".param ramp   = {ENABLE_RAMP:g}",
        f".param hold   = {ENABLE_HOLD:g}",
        f".include {ROOT}/benches/vco_off.sp", ""]
    return "\n".join(lines)


def core_deck(gm, frequency):
    """benches/core_gneg.sp: the pair alone at the tank's DC point."""
    lines = ["* pair's conductance at the tank's DC point"] + header()[:2] + [
        f".param gm   = {gm}",
        f".param freq = {frequency:.6e}",
        f".include {ROOT}/benches/core_gneg.sp", ""]
    return "\n".join(lines)


def loss_deck(band, frequency, level, resistors):
    """benches/tank_loss.sp: coil, bank and varactor at the band code."""
    lines = ["* tank loss at the band code"] + header()[:2] + [
        f".param band = {band}",
        f".param freq = {frequency:.6e}",
        f".param cm   = {level:.4f}"]
    for gate in startup.GATES:
        width, length = resistors[gate]
        lines.append(f".param w_{gate} = {width:g} l_{gate} = {length:g}")
    lines += [f".include {ROOT}/benches/tank_loss.sp", ""]
    return "\n".join(lines)


def start_margin(bands, frequency):
    """Loss of each part and the start margin at gm 15, at each band code.

    The pair runs first, since its DC point is where the parts are driven.
    """
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        resistors = startup.gate_resistors(handle.read())
    log = run_deck(core_deck(GM_TOP, frequency), "core_gneg")
    level, current = startup.echo_values(log, "point", 2)
    core = startup.echo_values(log, "core", 2)[0]
    found = {}
    for band in dict.fromkeys(bands):
        log = run_deck(loss_deck(band, frequency, level, resistors), f"loss{band:02d}")
        coil, bank, varactor, gate = startup.echo_values(log, "loss", 4)
        found[band] = startup.loss_figures(coil, bank, varactor, gate, core)
    return level, current, found


def folder_of(label):
    return os.path.join(os.environ["SIGNOFF_DIR"], label)


def run_deck(text, label):
    """Runs one deck in a folder of its own, so that decks can go side by side."""
    work = folder_of(label)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(os.path.join(work, f"{label}.sp"), "w") as handle:
        handle.write(text)
    log_path = os.path.join(work, f"{label}.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["nice", "-n", str(NICENESS), "ngspice", "-b", f"{label}.sp"],
                              cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {label}.log")
    with open(log_path) as log:
        lines = log.read().splitlines()
    for line in lines:
        text = line.lower()
        if "error" in text or "aborted" in text or "timestep too small" in text:
            raise BenchError(f"{label}.log: {line.strip()}")
    return lines


def run_in_folder(text, label):
    """run_deck for aldra.pushing, which reads the run's folder."""
    run_deck(text, label)
    return folder_of(label)


def echoed(lines, tag):
    """Values of the echo lines that start with tag, as lists of numbers."""
    found = []
    for line in lines:
        words = line.split()
        if words and words[0] == tag:
            try:
                found.append([float(word) for word in words[1:]])
            except ValueError:
                raise BenchError(f"garbled line in the log: {line!r}") from None
    if not found:
        raise BenchError(f"no {tag} line in the log")
    return found


def read_ac(path):
    """frequency and capacitance columns of a wrdata file of the AC run."""
    rows = []
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words or not words[0][0].isdigit() and words[0][0] != "-":
                    continue
                rows.append((float(words[0]), float(words[1])))
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(rows) < 10:
        raise BenchError(f"{path}: too few AC points")
    return [f for f, _ in rows], [c for _, c in rows]


# ------------------------------------------------------------------------------
# Run figures
# ------------------------------------------------------------------------------

def steady(label, name, settle, vectors=VECTORS):
    """Frequency, amplitude, a2 and averages of one run of deck label over its
    steady window."""
    time, columns = read_wrdata(os.path.join(folder_of(label), f"{name}.txt"), vectors)
    nodes = dict(zip(vectors, columns))
    tp, tn = nodes["v(tp)"], nodes["v(tn)"]
    diff = [p - n for p, n in zip(tp, tn)]
    frequency, first, last = tuning.frequency(time, diff, settle)
    amplitude = 0.5 * (tuning.harmonic(time, tp, frequency, first, last, 1)
                       + tuning.harmonic(time, tn, frequency, first, last, 1))
    figures = {
        "time": time, "nodes": nodes, "first": first, "last": last,
        "tank": frequency, "amplitude": amplitude,
        "peak": 0.5 * (tuning.peak_amplitude(time, tp, first, last)
                       + tuning.peak_amplitude(time, tn, first, last)),
        "a2": tuning.harmonic(time, nodes["v(ct)"], frequency, first, last, 2),
        "vctrl": average(time, nodes["v(vctrl)"], first, last),
        "vmid": average(time, nodes["v(vmid)"], first, last),
        "vvar_high": average(time, nodes["v(vvar_high)"], first, last),
        "vvar_low": average(time, nodes["v(vvar_low)"], first, last),
        "ripple": tank.ripple_pp(time, nodes["v(vctrl)"], first, last),
        "means": {node: average(time, nodes[section_vector(node)], first, last)
                  for node in varactor_nodes(nodes)},
    }
    return figures


def oxide(run):
    nodes, first = run["nodes"], run["first"]
    keep = [index for index, t in enumerate(run["time"]) if t >= first]

    def late(name):
        return [nodes[name][index] for index in keep]

    worst = 0.0
    for bit in range(5):
        worst = max(worst, tank.oxide_max(late(f"v(xvco.xbank.g{bit})"),
                                          [late(f"v(xvco.xbank.sa{bit})"),
                                           late(f"v(xvco.xbank.sb{bit})"), 0.0]))
    for gate in GATE_NODES:
        worst = max(worst, tank.oxide_max(late(gate), [late("v(xvco.xvar.ch)")]))
    return worst


def cycle_track(run):
    """Frequency and vctrl of every cycle, each a running mean over 8 cycles."""
    time, nodes = run["time"], run["nodes"]
    diff = [p - n for p, n in zip(nodes["v(tp)"], nodes["v(tn)"])]
    cycles = tank.cycle_frequencies(time, diff, RUN_SETTLE)
    control = []
    edges = [t - 0.5 / f for t, f in cycles] + [cycles[-1][0] + 0.5 / cycles[-1][1]]
    for (moment, _), start, stop in zip(cycles, edges, edges[1:]):
        control.append((moment, average(time, nodes["v(vctrl)"], start, stop)))
    return tank.smooth(cycles, 8), tank.smooth(control, 8)


def tracking(run, flat):
    """Tracking time of the frequency after the vset step, the step's gain, and
    the time the frequency takes to stay within 2 % of its change.

    The tank is still drifting from its start when vset steps, so frequency
    and vctrl are taken less those of a run without the step, whose drift is
    the same.
    """
    stepped, flat = cycle_track(run), cycle_track(flat)
    frequency = [tank.less_reference(points, reference) for points, reference in zip(stepped, flat)]
    track, gain = tank.tracking_time(*frequency, STEP_AT)
    return track, gain, tank.step_settle_time(frequency[0], STEP_AT)


# ------------------------------------------------------------------------------
# Gate settling
# ------------------------------------------------------------------------------

GATE_STOP    = 300e-6         # about three times the settling at tt
GATE_STEP    = 20e-9          # the tank is held, so no RF to resolve
GATE_LIMIT   = 1e-3           # V from the settled level
GATE_TAIL    = 20e-6          # settled at least this long before the end of the run
SETTLE_NODES = ["quiet_high", "quiet_low", "gp", "gn", "gpl", "gnl", "chf"]


def gate_settle_deck(vdd):
    """benches/gate_settle.sp at the corner's supply, from the start-up run's ramp."""
    lines = ["* varactor gate settling from a supply ramp"] + header()[:2] + [
        f".param supply = {vdd:.4f}",
        f".param ramp   = {START_RAMP:g}",
        f".param stop   = {GATE_STOP:g}",
        f".param step   = {GATE_STEP:g}",
        f".include {ROOT}/benches/gate_settle.sp", ""]
    return "\n".join(lines)


def gate_settle_time(time, columns, settled, ramp, limit=GATE_LIMIT, tail=GATE_TAIL):
    """Time from the end of the ramp until every column stays within limit of
    its settled level. A column still outside in the last tail of the run fails."""
    if len(columns) != len(settled) or not columns:
        raise BenchError(f"{len(columns)} gate waveforms for {len(settled)} settled levels")
    if not time or time[-1] - tail <= ramp:
        raise BenchError("the gate run is too short to show the settling")
    last = ramp
    for values, level in zip(columns, settled):
        if len(values) != len(time):
            raise BenchError("a gate waveform is shorter than its time axis")
        outside = [t for t, v in zip(time, values) if t >= ramp and not abs(v - level) <= limit]
        if outside and outside[-1] > time[-1] - tail:
            raise BenchError(f"a gate is more than {limit * 1e3:g} mV from its settled level"
                             f" within {tail * 1e6:g} us of the end of the run")
        if outside:
            last = max(last, outside[-1])
    return last - ramp


def gate_figures(log):
    """Settling time after the supply ramp, the largest DC shift of a tuning
    gate or its filter node from its vvar, and that of the fixed section's
    channel, from the gate run's log and waveforms."""
    settled, shifts = echoed(log, "settled")[0], echoed(log, "shift")[0]
    channel = echoed(log, "channel")[0]
    if len(settled) != len(SETTLE_NODES) or len(shifts) != len(SETTLE_NODES) - 1 or len(channel) != 1:
        raise BenchError(f"{len(settled)} settled levels and {len(shifts) + len(channel)} shifts for"
                         f" {len(SETTLE_NODES)} gate nodes")
    shift = 1e-6 * max(abs(value) for value in shifts)
    # the gate deck holds the varactor at its top level
    vectors = [section_vector(node, level="") for node in SETTLE_NODES]
    time, columns = read_wrdata(os.path.join(folder_of("gate_settle"), "gate_settle.txt"), vectors)
    return gate_settle_time(time, columns, settled, START_RAMP), shift, 1e-6 * abs(channel[0])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in PRESETS:
        raise BenchError(f"no preset codes for corner {corner}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    preset = PRESETS[corner]
    band, gm = preset["band"], preset["gm"]
    sections = varactor_sections()
    vectors = VECTORS + sorted({section_vector(node) for section in sections
                                for node in (section.gate, section.channel)} - set(VECTORS))

    # Operating point, supply step and small-signal figures
    log = run_deck(small_signal_deck(band, gm, sections, vdd, full=False), "bias")
    vmid, vvar_high, vvar_low = echoed(log, "op")[0]
    _, step_high, step_low = echoed(log, "supply")[0]
    vctrls = [vmid + k * PROFILE_STEP for k in A2_STEPS]
    gm_codes = (gm, (gm + GM_TOP) // 2, GM_TOP)

    # The start-up and small-signal decks run beside the band runs
    pool = ThreadPoolExecutor(max_workers=JOBS)
    started = pool.submit(run_deck, start_deck(vdd), "start")
    gates = pool.submit(run_deck, gate_settle_deck(vdd), "gate_settle")
    small = pool.submit(run_deck, small_signal_deck(band, gm, sections, vdd, vctrls,
                                                    (0.4, vmid, 1.4)), "small_signal")
    enables = {enable: pool.submit(run_deck, enable_deck(enable, band, vvar_high, vvar_low),
                                   f"vco_{state}")
               for enable, state in ((0, "off"), (1, "on"))}

    # Lock band: calibration compares the band with its neighbours again at the
    # trimmed gm, so the band nearest 1.6 GHz at vmid with both neighbours run
    # is the one the loop locks in. The preset is where the search starts.
    at_vmid = {}

    def run_bands(codes):
        codes = [b for b in codes if 0 <= b < 32 and b not in at_vmid]
        if codes:
            runs = [(f"band{b:02d}", b, gm, vmid, RUN_STOP, STEP, vectors, None) for b in codes]
            label = f"bands{codes[0]:02d}"
            run_deck(transient_deck(runs), label)
            at_vmid.update({b: steady(label, f"band{b:02d}", RUN_SETTLE, vectors) for b in codes})

    run_bands([band - 1, band, band + 1])
    for _ in range(32):             # the walk moves one band a step, and the bank has 32
        band = min(at_vmid, key=lambda b: abs(at_vmid[b]["tank"] - TANK_TARGET))
        missing = [b for b in (band - 1, band + 1) if 0 <= b < 32 and b not in at_vmid]
        if not missing:
            break
        run_bands(missing)
    else:
        raise BenchError(f"no band settles as nearest near the preset {preset['band']}")
    steps = [abs(at_vmid[b]["tank"] - at_vmid[band]["tank"]) for b in (band - 1, band + 1) if b in at_vmid]
    half_step = 0.5 * min(steps)
    tank_cm, core_current, losses = start_margin((band, TOP_BAND), at_vmid[band]["tank"])

    # Kvco profile, a2 points, vvar settling, oxide and tuning dynamics, in
    # three decks of about the same length side by side
    profile_runs = [(f"profile{k:+d}", band, gm, vmid + k * PROFILE_STEP, RUN_STOP, STEP, vectors,
                     None) for k in PROFILE_STEPS]
    a2_runs = [(f"a2_gm{code:02d}{k:+d}", band, code, vmid + k * PROFILE_STEP, RUN_STOP, STEP,
                vectors, None) for code in gm_codes[1:] for k in A2_STEPS]
    a2_runs.append(("settle", band, GM_TOP, vmid, SETTLE_STOP, STEP, VECTORS, None))
    oxide_runs = [(f"oxide{b:02d}_{vctrl}", b, GM_TOP, vctrl, OXIDE_STOP, STEP,
                   VECTORS + GATE_NODES + SWITCH_NODES, None) for b in (0, 31) for vctrl in (0.4, 1.4)]
    oxide_runs.append(("step", band, gm, vmid, STEP_STOP, STEP_TIMESTEP, VECTORS, STEP_SIZE))

    # The tank is still settling from its start when the step comes, at ss_hot
    # by 8 % of the step's frequency change, so a run without the step gives
    # that drift to take out of the step's gain
    flat_runs = [("flat", band, gm, vmid, STEP_STOP, STEP_TIMESTEP, VECTORS, None)]
    decks = {"profile": profile_runs, "a2": a2_runs, "oxide": oxide_runs, "flat": flat_runs}
    done = {label: pool.submit(run_deck, transient_deck(runs), label) for label, runs in decks.items()}
    pushed = pool.submit(pushing.measure, run_in_folder, header()[:2], vdd, band, gm, vmid)

    # Bias start-up from the supply ramp, against the operating point
    started.result()
    time, columns = read_wrdata(os.path.join(folder_of("start"), "start.txt"),
                                ["v(vmid)", "v(vvar_high)", "v(vvar_low)"])
    start_us = 0.0
    for values, target in zip(columns, (vmid, vvar_high, vvar_low)):
        outside = [t for t, v in zip(time, values) if abs(v - target) > SETTLE_LIMIT]
        if outside and outside[-1] >= time[-1] - 0.5e-6:
            raise BenchError(f"the bias has not started {START_STOP * 1e6:g} us after the supply ramp")
        start_us = max(start_us, (outside[-1] if outside else 0.0) * 1e6)

    gate_settle, gate_shift, channel_shift = gate_figures(gates.result())

    log = small.result()
    couples = [row[0] for row in echoed(log, "cc")]
    if len(couples) != len(sections):
        raise BenchError(f"{len(couples)} coupling capacitances for {len(sections)} sections")
    curve = echoed(log, "cv")
    volts, caps = [point[0] for point in curve], [point[1] for point in curve]
    lowest = caps.index(min(caps))
    fit = tank.fit_tanh(volts[lowest:], caps[lowest:])
    c_cm = {round(point[0], 4): point[1] for point in echoed(log, "ccm")}

    loads = {}
    for vctrl in (0.4, vmid, 1.4):
        freqs, cap_values = read_ac(os.path.join(folder_of("small_signal"), f"cvctrl_{vctrl:.3f}.txt"))
        loads[vctrl] = (cap_values[0], tank.flat_bandwidth(freqs, cap_values, CAP_FLAT),
                        tank.value_at_frequency(freqs, cap_values, 20e6) / cap_values[0])

    for future in list(done.values()) + list(enables.values()):
        future.result()
    push = pushed.result()
    pool.shutdown()

    # Tank swing 50 ns after the supply ramp, vco_en low and high
    swings, ends = {}, {}
    for enable, state in ((0, "off"), (1, "on")):
        path = os.path.join(folder_of(f"vco_{state}"), "vco_off.txt")
        swings[enable] = tank.tank_swing(path, ENABLE_RAMP + ENABLE_HOLD, SWING_SPAN, SWING_GAP)
        time, (supply_current, vmid_run) = read_wrdata(path, ["i(vdd)", "v(vmid)"])
        ends[enable] = (-average(time, supply_current, time[-1] - SWING_SPAN, time[-1]), vmid_run[-1])

    profile = [steady("profile", f"profile{k:+d}", RUN_SETTLE, vectors) for k in PROFILE_STEPS]
    slopes = [((a["vctrl"] + b["vctrl"]) / 2, tuning.gain(a["tank"], b["tank"], a["vctrl"], b["vctrl"]))
              for a, b in zip(profile, profile[1:])]
    centre = profile[list(PROFILE_STEPS).index(0)]
    v_low, v_high, kvco_min, kvco_max = tank.lock_window(
        [(run["vctrl"], run["tank"]) for run in profile], centre["vctrl"], half_step)

    # a2 against the relation
    points = []
    for code in gm_codes:
        for k in A2_STEPS:
            if code == gm:
                run = profile[list(PROFILE_STEPS).index(k)]
            else:
                run = steady("a2", f"a2_gm{code:02d}{k:+d}", RUN_SETTLE, vectors)
            c_bias = 4 / 3 * c_cm[round(vmid + k * PROFILE_STEP, 4)]
            slope = 0.0
            for section, c_couple in zip(sections, couples):
                scale = section.nfet[0] / sections[0].nfet[0]
                scaled = fit._replace(c_center=fit.c_center * scale, k=fit.k * scale)
                vgs = run["means"][section.gate] - run["means"][section.channel]
                slope += tank.tank_slope(scaled, [(c_couple, vgs)], run["amplitude"])
            predicted = tank.a2_relation(slope, run["amplitude"], c_bias)
            points.append((code, run["vctrl"], run["amplitude"], slope, c_bias, predicted, run["a2"]))

    # vvar settling after the tank reaches full swing at the largest gm
    settle = steady("a2", "settle", RUN_SETTLE)
    time, nodes = settle["time"], settle["nodes"]
    swing_at = tank.full_swing_time(time, [p - n for p, n in zip(nodes["v(tp)"], nodes["v(tn)"])])
    settle_ns = 1e9 * max(tank.settle_time(time, nodes[name], SETTLE_LIMIT, swing_at, 10e-9)
                          for name in ("v(vvar_high)", "v(vvar_low)"))
    dip = 0.0
    for name in ("v(vvar_high)", "v(vvar_low)"):
        final = average(time, nodes[name], time[-1] - 10e-9, time[-1])
        dip = max(dip, max(abs(v - final) for t, v in zip(time, nodes[name]) if t >= 1e-9))

    oxides = {}
    for b in (0, 31):
        for vctrl in (0.4, 1.4):
            name = f"oxide{b:02d}_{vctrl}"
            oxides[name] = oxide(steady("oxide", name, OXIDE_SETTLE,
                                        VECTORS + GATE_NODES + SWITCH_NODES))

    jump = steady("oxide", "step", RUN_SETTLE)
    flat = steady("flat", "flat", RUN_SETTLE)
    track, step_gain, step_settle = tracking(jump, flat)

    # The step runs from vmid to vmid + 50 mV, so its static gain is the slope
    # at the middle of that span
    paired = tank.paired_gain(tank.step_change(*cycle_track(jump), STEP_AT),
                              tank.step_change(*cycle_track(flat), STEP_AT))
    gain_ratio, static_gain = tank.step_gain_ratio(slopes, centre["vctrl"] + 0.5 * STEP_SIZE, paired)
    static_at_vmid = tank.interpolate(slopes, centre["vctrl"])

    # Report
    print(f"Tank at {corner}: band {band} (preset {preset['band']}), trimmed gm {gm}, vmid {vmid:.4f} V,"
          f" full swing {swing_at * 1e9:.1f} ns after the kick,"
          f" vvar_high {vvar_high:.4f} V, vvar_low {vvar_low:.4f} V")
    print(f"nfet C-V fit (W {sections[0].nfet[0]:g} um): C_center {fit.c_center * 1e12:.3f} pF,"
          f" K {fit.k * 1e12:.3f} pF, alpha {fit.alpha:.2f} /V, V0 {fit.v0:.3f} V,"
          f" rms {fit.rms * 1e15:.1f} fF")
    for section, c_couple in zip(sections, couples):
        print(f"  section {section.gate}: nfet W {section.nfet[0]:g} um, Cc {c_couple * 1e12:.3f} pF,"
              f" channel {section.channel}")
    print("Kvco at the tank over vctrl (MHz/V), trimmed gm")
    for v, k in slopes:
        inside = "  lock window" if v_low < v < v_high else ""
        print(f"  vctrl {v:.3f}  {k / 1e6:6.1f}{inside}")
    print(f"lock window {v_low:.3f} to {v_high:.3f} V: Kvco {kvco_min / 1e6:.1f} to {kvco_max / 1e6:.1f} MHz/V")
    print(f"band step at vmid {2 * half_step / 1e6:.2f} MHz; tank at vmid {centre['tank'] / 1e6:.2f} MHz,"
          f" amplitude {centre['amplitude']:.3f} V, a2 {centre['a2'] * 1e3:.1f} mV")
    print("a2 check: gm  vctrl  A_V    alphaK_pF/V  C_bias_pF  relation_mV  transient_mV")
    for code, vctrl, amplitude, slope, c_bias, predicted, measured in points:
        print(f"          {code:2d}  {vctrl:.3f}  {amplitude:.3f}  {slope * 1e12:10.3f}  {c_bias * 1e12:9.3f}"
              f"  {predicted * 1e3:11.1f}  {measured * 1e3:12.1f}")
    print("vctrl load: vctrl  C_pF  C(20 MHz)/C  flat_to_MHz")
    for vctrl, (c_low, flat_to, ratio) in loads.items():
        print(f"            {vctrl:.3f}  {c_low * 1e12:5.2f}  {ratio:10.3f}  {flat_to / 1e6:10.1f}")
    print(f"largest oxide voltages at gm {GM_TOP}: "
          + ", ".join(f"{name} {value:.3f} V" for name, value in oxides.items()))
    print(f"step of {STEP_SIZE * 1e3:.0f} mV on vset: gain {step_gain / 1e6:.1f} MHz/V, {paired / 1e6:.1f}"
          f" MHz/V without the drift, static {static_gain / 1e6:.1f} MHz/V over the step,"
          f" {static_at_vmid / 1e6:.1f} MHz/V at vmid")
    print(f"tank loss at gm {GM_TOP}, {at_vmid[band]['tank'] / 1e6:.1f} MHz, DC point {tank_cm:.3f} V,"
          f" core {core_current * 1e3:.2f} mA: band  coil_mS  bank_mS  varactor_mS  gate_mS"
          "  added_%  gneg_mS  margin")
    for code, figures in losses.items():
        print(f"  {code:2d}  " + "  ".join(f"{figures[key]:.3f}" for key in (
            "loss_coil_ms", "loss_bank_ms", "loss_varactor_ms", "loss_gate_ms", "loss_added_pct",
            "gneg_ms", "start_margin")))
    print(f"supply ramp of {ENABLE_RAMP * 1e9:g} ns, gm {GM_TOP}, band {preset['band']}, after"
          f" {ENABLE_HOLD * 1e9:g} ns: vco_en  swing_mV  supply_mA  vmid_V (operating point {vmid:.4f})")
    for enable, state in ((0, "low"), (1, "high")):
        current, vmid_end = ends[enable]
        print(f"  {state:>4}  {swings[enable] * 1e3:9.3f}  {current * 1e3:8.2f}  {vmid_end:.4f}")

    (low_supply, low_tank), (high_supply, high_tank) = push["low"], push["high"]
    print(f"supply pushing at band {band}, gm {gm}, vctrl {vmid:.4f} V: tank {low_tank / 1e6:.3f} MHz"
          f" at {low_supply:.3f} V, {high_tank / 1e6:.3f} MHz at {high_supply:.3f} V")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"a2_error_pct = {tank.relation_error_pct([(p[5], p[6]) for p in points]):.1f}")
    print(f"alpha_v = {fit.alpha:.3f}")
    print(f"k_pf = {fit.k * 1e12:.4f}")
    print(f"c_bias_pf = {4 / 3 * c_cm[round(vctrls[0], 4)] * 1e12:.3f}")
    print(f"a2_trim_mv = {centre['a2'] * 1e3:.2f}")
    print(f"kvco_lock_min_mhz_v = {kvco_min / 1e6:.2f}")
    print(f"kvco_lock_max_mhz_v = {kvco_max / 1e6:.2f}")
    print(f"vvar_settle_ns = {settle_ns:.1f}")
    print(f"vvar_dip_mv = {dip * 1e3:.2f}")
    print(f"vvar_supply_mv = {1e3 * max(abs(step_high - vvar_high), abs(step_low - vvar_low)):.2f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"bias_start_us = {start_us:.2f}")
    print(f"gate_settle_us = {gate_settle * 1e6:.2f}")
    print(f"gate_shift_mv = {gate_shift * 1e3:.3f}")
    print(f"channel_shift_mv = {channel_shift * 1e3:.3f}")
    print(f"vctrl_ripple_mv = {centre['ripple'] * 1e3:.2f}")
    print(f"cvctrl_pf = {loads[vmid][0] * 1e12:.3f}")
    print(f"cvctrl_flat_mhz = {min(flat for _, flat, _ in loads.values()) / 1e6:.1f}")
    print(f"oxide_max_v = {max(oxides.values()):.3f}")
    print(f"tracking_ns = {track * 1e9:.1f}")
    print(f"step_98_ns = {step_settle * 1e9:.1f}")
    print(f"step_gain_ratio = {gain_ratio:.4f}")
    print(f"enabled_swing_mv = {swings[1] * 1e3:.1f}")
    print(f"pushing_mhz_v = {push['pushing'] / 1e6:.2f}")
    for key, value in losses[band].items():
        print(f"{key} = {value:.4g}")
    print(f"start_margin_top_band = {losses[TOP_BAND]['start_margin']:.4g}")

    # A deck in which the tank cannot start would pass the disabled case, so
    # that figure stands only beside a control run that oscillates.
    if swings[1] >= CONTROL_SWING:
        print(f"disabled_swing_mv = {swings[0] * 1e3:.3f}")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    if swings[1] < CONTROL_SWING:
        raise BenchError(f"the control run with vco_en high swings {swings[1] * 1e3:.1f} mV, under"
                         f" {CONTROL_SWING * 1e3:.0f} mV, so the disabled case proves nothing")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, KeyError, OSError, ValueError) as error:
        print(f"tank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
