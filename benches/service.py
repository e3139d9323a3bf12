#!/usr/bin/env python3
# ==============================================================================
# service.py            Lock points after a temperature and supply move
# ==============================================================================

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from aldra import blocks, cores, fitting, linloop, service, tank  # noqa: E402
from aldra.loopmeas import value_at                           # noqa: E402
from aldra.waveform import WaveformError                      # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

ENDS         = {"cold": -40, "hot": 125}
SUPPLY_MOVE  = 0.03                   # the use supply, either side of the corner's
SUPPLY_RANGE = (1.71, 1.89)           # V, the specified supply bounds the move
WINDOW       = (0.45, 1.35)           # V, the lock point's allowed range
PEAKING_MAX  = 1.5
JOBS         = 6

# The tracking path (chf_track): the oscillator fixture holds track low, so a
# source on chf sets the fixed section where the path would leave it
CHF_NODE     = "xvco.chf"
TRACK_GRID   = 5                      # chf levels across the path's reach
GAIN_STEP    = 0.05                   # V from the lock point for the tuned sections' gain
TRACK_MISS   = 0.1e6                  # Hz from the target that ends a search at a railed chf
TRACK_TRIES  = 3                      # runs of that search after the first two
VCTRL_RANGE  = (0.40, 1.45)           # V, the vctrl range that a railed chf's search may use


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def corner_at(base, label, temp, vdd):
    """The corner's process at another temperature and supply, in a folder of its own."""
    folder = os.path.join(base.folder, label)
    os.makedirs(folder, exist_ok=True)
    with open(base.header) as handle:
        text = service.rewrite_header(handle.read(), temp, vdd)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(text)
    return blocks.Corner(f"{base.name}_{label}", vdd, temp, folder, header, base.netlist)


def loop_at(corner, pool, calibration, vmid, levels):
    """Pump currents at each held level, and the filter fitted at the first."""
    vlock = levels[0]
    points = {f"p{index}": {"vctrl": level} for index, level in enumerate(levels)}
    fixtures = pool.submit(blocks.fixture_figures, corner, vmid, vlock, points, False)
    impedance = pool.submit(blocks.impedance_run, corner, calibration, vlock)
    ripples = [pool.submit(blocks.ripple_run, corner, vlock, index)
               for index in range(len(blocks.RIPPLE_SKEWS))]
    values, rms = blocks.fit_filter(impedance.result(), blocks.FILTER_START)
    pump = fixtures.result()
    rippled = blocks.ripple([run.result() for run in ripples])
    gain = blocks.charge_gain(pump["p0"], rippled["icp_slope"])
    icp = {level: gain * 0.5 * (pump[name]["up"] + pump[name]["dn"])
           for name, level in zip(points, levels)}
    print(f"{corner.name}: filter fitted within {rms:.3f} in log and radians", file=sys.stderr)
    return linloop.Filter(**values), icp


# ------------------------------------------------------------------------------
# The tracking path at one use condition
# ------------------------------------------------------------------------------

def track_run(corner):
    """benches/chf_track.sp at the use condition: vmid, chf's reset and the
    settled input of chf_track at each chf level."""
    text = "\n".join([f"* tracking path at {corner.name}", corner.includes(),
                      f".param vsup = {corner.vdd:.5f}",
                      f".include {os.path.join(ROOT, 'benches', 'chf_track.sp')}", ".end", ""])
    blocks.simulate(corner, "track", text)
    with open(blocks.path(corner, "track", "track.log")) as handle:
        return service.track_levels(handle)


FIXED_GATES = ["v(xvco.xvar.gpf)", "v(xvco.xvar.gnf)"]


def forced_run(corner, pool, name, calibration, vctrl, chf):
    """Tank figures with vset at vctrl and chf held at chf, and the largest
    voltage across the fixed section's gate oxide."""
    vectors = blocks.VCO_VECTORS + FIXED_GATES
    wave = pool.submit(blocks.vco_run, corner, name, calibration["band"], calibration["gm"],
                       vctrl, extra=f"vchf {CHF_NODE} 0 dc {chf:.5f}", vectors=vectors).result()
    figures = blocks.tank_figures(wave)
    time, columns = wave
    gates = [[value for moment, value in zip(time, column) if moment >= blocks.VCO_SETTLE]
             for column in columns[-len(FIXED_GATES):]]
    figures["fixed_oxide"] = max(tank.oxide_max(gate, [chf]) for gate in gates)
    return figures


def railed_search(corner, pool, calibration, name, target, chf, runs):
    """vctrl that meets the target with chf held at the end of the path's
    reach, by secant steps from the two runs given, and the gain there. vctrl
    is None where the tank falls or a step leaves VCTRL_RANGE."""
    points = [(run["vctrl"], run["tank"]) for run in runs]
    inside = lambda vctrl: vctrl is not None and VCTRL_RANGE[0] <= vctrl <= VCTRL_RANGE[1]
    for attempt in range(TRACK_TRIES + 1):
        vctrl, slope = service.secant(points, target)
        if not inside(vctrl):
            return None, slope
        if abs(target - points[-1][1]) < TRACK_MISS or attempt == TRACK_TRIES:
            return vctrl, slope
        run = forced_run(corner, pool, f"{name}_s{attempt}", calibration, vctrl, chf)
        points.append((run["vctrl"], run["tank"]))


def track_point(corner, pool, calibration, track, name, target):
    """Lock point of one target with the tracking path in service.

    Inside the reach the path settles vctrl at its settled input for the chf
    that meets the target; the grid places that chf, and a run there gives
    the tank and, with a second run GAIN_STEP away, the tuned sections' gain.
    Past the reach chf rails at its end and the loop moves vctrl instead.
    """
    grid, span, settled = track["grid"], track["reach"], track["settled"]
    chf = service.chf_for(grid, target)
    railed = chf is None
    if railed:
        chf = span[1] if target > grid[-1][1] else span[0]
    vctrl = service.settled_at(settled, chf)
    centre = forced_run(corner, pool, f"{name}_c", calibration, vctrl, chf)
    side = GAIN_STEP if vctrl < 0.5 * sum(VCTRL_RANGE) else -GAIN_STEP
    other = forced_run(corner, pool, f"{name}_g", calibration, vctrl + side, chf)
    kvco = (other["tank"] - centre["tank"]) / (other["vctrl"] - centre["vctrl"])
    point = {"target": target, "chf": chf, "railed": railed, "tank": centre["tank"],
             "vctrl": centre["vctrl"], "kvco": kvco,
             "fixed_oxide": max(centre["fixed_oxide"], other["fixed_oxide"])}
    if not railed:
        # the grid's straight line misses by a little chf, which the path
        # takes up; it must stay inside the reach
        k_fixed = service.grid_slope(grid, chf)
        if k_fixed > 0:
            point["chf"] = chf + (target - centre["tank"]) / k_fixed
            if span[0] <= point["chf"] <= span[1]:
                return point
        chf = min(max(point["chf"], span[0]), span[1])
        point.update(railed=True, chf=chf)
        centre = forced_run(corner, pool, f"{name}_e", calibration, vctrl, chf)
        other = forced_run(corner, pool, f"{name}_f", calibration, vctrl + side, chf)
        point["fixed_oxide"] = max(centre["fixed_oxide"], other["fixed_oxide"])
    point["vctrl"], point["kvco"] = railed_search(corner, pool, calibration, name, target, chf,
                                                  [centre, other])
    return point


def tracked(corner, pool, calibration, aimed):
    """The tracking path's reach at this use condition, the tank across it at
    the settled input, and the lock point of each target."""
    vmid, reset, settled = track_run(corner)
    span = service.reach(settled, reset)
    if span is None:
        raise blocks.BenchError(f"{corner.name}: chf_track holds no settled input around chf's "
                                f"reset at {reset:.3f} V")
    low, high = span
    levels = [low + (high - low) * index / (TRACK_GRID - 1) for index in range(TRACK_GRID)]
    with ThreadPoolExecutor(TRACK_GRID) as outer:
        runs = [outer.submit(forced_run, corner, pool, f"grid{index}", calibration,
                             service.settled_at(settled, chf), chf)
                for index, chf in enumerate(levels)]
        grid = [(chf, run.result()["tank"]) for chf, run in zip(levels, runs)]
    track = {"vmid": vmid, "reset": reset, "reach": span, "settled": settled, "grid": grid}
    with ThreadPoolExecutor(len(aimed)) as outer:
        runs = {name: outer.submit(track_point, corner, pool, calibration, track, name, target)
                for name, target in aimed.items()}
        track["points"] = {name: run.result() for name, run in runs.items()}
    return track


# ------------------------------------------------------------------------------
# One direction: calibrated at one end, used at the other
# ------------------------------------------------------------------------------

def use_supplies(vdd):
    """The use supplies, 3 % either side of the corner's within the specified range."""
    low, high = SUPPLY_RANGE
    return {"low": max(low, vdd * (1 - SUPPLY_MOVE)), "high": min(high, vdd * (1 + SUPPLY_MOVE))}


def plan(base, mode):
    """Calibration conditions (temp, vdd) by name, and the use conditions of each move.

    temperature: calibrated at each temperature end at the corner's supply and
    used at the other end at both use supplies. supply: calibrated at each end
    of the supply range at the corner's temperature and used at the other end.
    """
    if mode == "temperature":
        ends = {name: (temp, base.vdd) for name, temp in ENDS.items()}
        uses = use_supplies(base.vdd)
        return ends, {(cal, use): {tag: (ENDS[use], vdd) for tag, vdd in uses.items()}
                      for cal, use in (("cold", "hot"), ("hot", "cold"))}
    low, high = SUPPLY_RANGE
    ends = {"low": (base.temp, low), "high": (base.temp, high)}
    return ends, {("low", "high"): {"use": ends["high"]}, ("high", "low"): {"use": ends["low"]}}


def direction(base, pool, calibration, move, uses):
    """Lock points of the three targets at each use condition of one move,
    with the tracking path in service."""
    found = {"points": [], "tracks": {}}
    for tag, (temp, vdd) in uses.items():
        label = f"{move[0]}_to_{move[1]}_{tag}"
        corner = corner_at(base, label, temp, vdd)
        aimed = service.targets(calibration["f_vmid"], calibration["step"])
        track = found["tracks"][tag] = tracked(corner, pool, calibration, aimed)
        levels = [point["vctrl"] for point in track["points"].values() if point["vctrl"]]
        lowpass, icp = loop_at(corner, pool, calibration, track["vmid"], levels or [track["vmid"]])
        for name, target in aimed.items():
            tracked_point = track["points"][name]
            vctrl, kvco = tracked_point["vctrl"], tracked_point["kvco"]
            # a point where the tank has turned flat holds no lock either
            if vctrl is not None and kvco <= 0:
                vctrl = None
            point = {"name": f"{label}_{name}", "vctrl": vctrl, "kvco": kvco, "target": target,
                     "side": None, "chf": tracked_point["chf"],
                     "chf_railed": tracked_point["railed"],
                     "fixed_oxide": tracked_point["fixed_oxide"]}
            if vctrl is None:
                point["side"] = "high" if target > calibration["f_vmid"] else "low"
            else:
                point["icp"] = icp[vctrl]
                point.update(linloop.loop_figures(linloop.Loop(icp[vctrl], kvco, lowpass)))
            found["points"].append(point)
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure(base, pool, mode):
    ends, moves = plan(base, mode)
    with ThreadPoolExecutor(len(ends)) as outer:
        # from_lock leaves out the tank's shift with gm, which no lock point reads
        runs = {end: outer.submit(blocks.calibrate, corner_at(base, f"cal_{end}", *condition),
                                  pool, True) for end, condition in ends.items()}
        calibrations = {end: run.result() for end, run in runs.items()}
        runs = {move: outer.submit(direction, base, pool, calibrations[move[0]], move, uses)
                for move, uses in moves.items()}
        return calibrations, {move: run.result() for move, run in runs.items()}


def at_reset(track):
    """The tank at the settled input with chf at its reset, straight between
    the grid's points: the part as calibration left it, before the path moves."""
    grid = track["grid"]
    return value_at([chf for chf, _ in grid], [f for _, f in grid], track["reset"])


def budget(calibrations, directions):
    """Drift at the hold point and the supply's push there, in Hz, with chf
    at its reset."""
    figures = {}
    for (cal_end, use_end), found in directions.items():
        calibration = calibrations[cal_end]
        at_hold = [at_reset(found["tracks"][tag]) for tag in ("low", "high")]
        figures[f"drift_{cal_end}_to_{use_end}"] = 0.5 * sum(at_hold) - calibration["f_vmid"]
        figures[f"supply_{cal_end}_to_{use_end}"] = 0.5 * (at_hold[0] - at_hold[1])
    return figures


def point_rows(points, title):
    print(f"{title:26s} target_MHz  vctrl_V  kvco_MHz/V  icp_uA  bw_MHz  peak_dB  chf_V")
    for point in points:
        if point["vctrl"] is None:
            print(f"{point['name']:26s} {point['target'] / 1e6:10.2f}   railed")
            continue
        chf = f"  {point['chf']:.3f}{' at its end' if point['chf_railed'] else ''}"
        print(f"{point['name']:26s} {point['target'] / 1e6:10.2f}  {point['vctrl']:7.3f}  "
              f"{point['kvco'] / 1e6:10.2f}  {point['icp'] * 1e6:6.1f}  "
              f"{point['bw_hz'] / 1e6:6.3f}  {point['peaking_db']:7.2f}{chf}")


def figures(points, prefix=""):
    """The window's and the loop's figures of a set of lock points.

    A target outside the reach rails the loop, which leaves the figures of
    that side, and the loop's, unprinted so that their rows fail.
    """
    railed = [point for point in points if point["vctrl"] is None]
    locked = [point for point in points if point["vctrl"] is not None]
    for point in railed:
        print(f"{prefix}railed: {point['name']}, target {point['target'] / 1e6:.2f} MHz")
    if locked:
        name, _ = service.worst_window([(p["name"], p["vctrl"]) for p in locked], *WINDOW)
        print(f"{prefix}worst lock point for the window: {name}")
    if locked and not any(p["side"] == "low" for p in railed):
        print(f"{prefix}vctrl_min_v = {min(p['vctrl'] for p in locked):.4f}")
    if locked and not any(p["side"] == "high" for p in railed):
        print(f"{prefix}vctrl_max_v = {max(p['vctrl'] for p in locked):.4f}")
    if locked and not railed:
        _, bandwidth = linloop.worst_bandwidth([(p["name"], p["bw_hz"]) for p in locked],
                                               *blocks.BW_LIMITS)
        print(f"{prefix}bw_mhz = {bandwidth / 1e6:.4f}")
        print(f"{prefix}peaking_db = {max(p['peaking_db'] for p in locked):.3f}")


def report(base, mode, calibrations, directions):
    ends, moves = plan(base, mode)
    print(f"Corner {base.name}, in service across {mode} (schematic, bank extracted)")
    for end, calibration in calibrations.items():
        temp, vdd = ends[end]
        print(f"  calibrated {end} ({temp:g} C, {vdd:.4g} V): band {calibration['band']}, gm "
              f"{calibration['gm']}, hold {calibration['vmid']:.3f} V at "
              f"{calibration['f_vmid'] / 1e6:.2f} MHz, band step {calibration['step'] / 1e6:.2f} MHz")
    points, spans = [], []
    for move in sorted(directions):
        found = directions[move]
        for tag, (temp, vdd) in moves[move].items():
            track = found["tracks"][tag]
            held = [value for _, value in track["settled"] if value is not None]
            print(f"  {move[0]} to {move[1]} at {temp:g} C, {vdd:.4g} V: chf_track settles "
                  f"vctrl at {min(held):.4f} to {max(held):.4f} V (vmid {track['vmid']:.4f} V), "
                  f"chf resets to {track['reset']:.3f} V and reaches {track['reach'][0]:.2f} to "
                  f"{track['reach'][1]:.2f} V")
            print("    tank at the settled input, chf_V MHz: " + ", ".join(
                f"{chf:.3f} {f / 1e6:.2f}" for chf, f in track["grid"]))
            spans.append(track["grid"][-1][1] - track["grid"][0][1])
        points += found["points"]
    point_rows(points, "point")
    figures(points)
    step = max(calibration["step"] for calibration in calibrations.values())
    print(f"fixed_oxide_v = {max(point['fixed_oxide'] for point in points):.3f}")
    print(f"step_mhz = {step / 1e6:.3f}")
    print(f"tracking_span_mhz = {min(spans) / 1e6:.3f}")
    if mode == "temperature":
        budget_report(base, calibrations, directions, step, min(spans))


def budget_report(base, calibrations, directions, step, span):
    """The step, the drift both ways and the supply both ways, which the
    tracking path's span must hold."""
    parts = budget(calibrations, directions)
    supplies = use_supplies(base.vdd)
    drift = abs(parts["drift_cold_to_hot"]) + abs(parts["drift_hot_to_cold"])
    supply = max(abs(parts["supply_cold_to_hot"]), abs(parts["supply_hot_to_cold"]))
    needed = step + drift + 2 * supply
    delta = ENDS["hot"] - ENDS["cold"]
    reference = calibrations["cold"]["f_vmid"]
    print(f"Budget: step {step / 1e6:.2f} MHz, drift {parts['drift_cold_to_hot'] / 1e6:+.2f} MHz "
          f"cold to hot and {parts['drift_hot_to_cold'] / 1e6:+.2f} MHz hot to cold at the hold "
          f"point, supply {supply / 1e6:.2f} MHz each way: {needed / 1e6:.2f} MHz needed against "
          f"{span / 1e6:.2f} MHz of the tracking path")
    print(f"drift_ppm_c = {1e6 * parts['drift_cold_to_hot'] / reference / delta:.2f}")
    print(f"pushing_mhz_v = {-2 * supply / (supplies['high'] - supplies['low']) / 1e6:.2f}")
    print(f"needed_span_mhz = {needed / 1e6:.3f}")


def main():
    # supply: calibrated at one end of the supply range and used at the other,
    # at the corner's temperature, a run outside CI (make service-supply)
    mode = {(): "temperature", ("supply",): "supply"}.get(tuple(sys.argv[1:]))
    if mode is None:
        sys.exit("usage: service.py [supply]")
    blocks.RUN_GATE = cores.Gate()
    base = blocks.Corner.from_environment()
    try:
        with ThreadPoolExecutor(JOBS) as pool:
            calibrations, directions = measure(base, pool, mode)
        report(base, mode, calibrations, directions)
    except (blocks.BenchError, WaveformError, fitting.FitError, linloop.LoopError,
            OSError, KeyError) as error:
        print(f"service bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        print(f"cpu_min = {(used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
