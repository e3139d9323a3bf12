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

from aldra import blocks, cores, fitting, linloop, service    # noqa: E402
from aldra.waveform import WaveformError                      # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

ENDS         = {"cold": -40, "hot": 125}
SUPPLY_MOVE  = 0.03                   # the use supply, either side of the corner's
SUPPLY_RANGE = (1.71, 1.89)           # V, the specified supply bounds the move
CURVE_VCTRL  = [0.40 + 0.15 * index for index in range(8)]   # 0.40 to 1.45 V
WINDOW       = (0.45, 1.35)           # V, the lock point's allowed range
MARGIN       = 0.05                   # V kept at each side of the usable span
PEAKING_MAX  = 1.5
JOBS         = 6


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


def tuning_curve(corner, pool, band, gm):
    """Measured (vctrl, tank) points of one band at one gm."""
    runs = [(f"curve{index}", band, gm, vctrl) for index, vctrl in enumerate(CURVE_VCTRL)]
    waves = blocks.vco_runs(corner, pool, runs)
    figures = [blocks.tank_figures(waves[run[0]]) for run in runs]
    return [(run["vctrl"], run["tank"]) for run in figures], figures[0]["vmid"]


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


def keeps_loop(icp, kvco, lowpass):
    """Whether the linear loop keeps the bandwidth and peaking rows at this gain."""
    try:
        figures = linloop.loop_figures(linloop.Loop(icp, kvco, lowpass))
    except linloop.LoopError:
        return False
    return (blocks.BW_LIMITS[0] <= figures["bw_hz"] <= blocks.BW_LIMITS[1]
            and figures["peaking_db"] <= PEAKING_MAX)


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
    """Lock points of the three targets at each use condition of one move."""
    found = {"curves": {}, "points": []}
    for tag, (temp, vdd) in uses.items():
        label = f"{move[0]}_to_{move[1]}_{tag}"
        corner = corner_at(base, label, temp, vdd)
        curve, vmid = tuning_curve(corner, pool, calibration["band"], calibration["gm"])
        found["curves"][tag] = curve
        aimed = service.targets(calibration["f_vmid"], calibration["step"])
        locks = {name: service.lock_point(curve, target) for name, target in aimed.items()}
        levels = [locks["hold"][0] or vmid] + [vctrl for vctrl, _ in locks.values()
                                                if vctrl is not None]
        lowpass, icp = loop_at(corner, pool, calibration, vmid, levels)
        for name, (vctrl, kvco) in locks.items():
            # a point where the curve has turned flat holds no lock either
            if vctrl is not None and kvco <= 0:
                vctrl = None
            point = {"name": f"{label}_{name}", "vctrl": vctrl, "kvco": kvco,
                     "target": aimed[name], "side": None}
            if vctrl is None:
                middle = 0.5 * (curve[0][1] + curve[-1][1])
                point["side"] = "high" if aimed[name] > middle else "low"
            else:
                point["icp"] = icp[vctrl]
                point.update(linloop.loop_figures(linloop.Loop(icp[vctrl], kvco, lowpass)))
            found["points"].append(point)

        # the usable span of this curve, at the pump current of the hold target
        keeps = lambda vctrl: keeps_loop(icp[levels[0]], service.gain(curve, vctrl), lowpass)
        found[f"usable_{tag}"] = service.usable_span(curve, keeps, *WINDOW)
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


def budget(calibrations, directions):
    """Drift at the hold point's vctrl and the supply's push there, in Hz."""
    figures = {}
    for (cal_end, use_end), found in directions.items():
        calibration = calibrations[cal_end]
        hold = calibration["vmid"]
        low, high = found["curves"]["low"], found["curves"]["high"]
        at_hold = [service.value(curve, hold) for curve in (low, high)]
        figures[f"drift_{cal_end}_to_{use_end}"] = 0.5 * sum(at_hold) - calibration["f_vmid"]
        figures[f"supply_{cal_end}_to_{use_end}"] = 0.5 * (at_hold[0] - at_hold[1])
    return figures


def report(base, mode, calibrations, directions):
    ends, moves = plan(base, mode)
    print(f"Corner {base.name}, in service across {mode} (schematic, bank extracted)")
    for end, calibration in calibrations.items():
        temp, vdd = ends[end]
        print(f"  calibrated {end} ({temp:g} C, {vdd:.4g} V): band {calibration['band']}, gm "
              f"{calibration['gm']}, hold {calibration['vmid']:.3f} V at "
              f"{calibration['f_vmid'] / 1e6:.2f} MHz, band step {calibration['step'] / 1e6:.2f} MHz")
    points = []
    print("point                      target_MHz  vctrl_V  kvco_MHz/V  icp_uA  bw_MHz  peak_dB")
    for move in sorted(directions):
        found = directions[move]
        for tag, (temp, vdd) in moves[move].items():
            print(f"  curve {move[0]} to {move[1]} at {temp:g} C, {vdd:.4g} V: " + ", ".join(
                f"{v:.3f} {f / 1e6:.2f}" for v, f in found["curves"][tag]))
        for point in found["points"]:
            points.append(point)
            if point["vctrl"] is None:
                print(f"{point['name']:26s} {point['target'] / 1e6:10.2f}   railed")
                continue
            print(f"{point['name']:26s} {point['target'] / 1e6:10.2f}  {point['vctrl']:7.3f}  "
                  f"{point['kvco'] / 1e6:10.2f}  {point['icp'] * 1e6:6.1f}  "
                  f"{point['bw_hz'] / 1e6:6.3f}  {point['peaking_db']:7.2f}")

    spans = []
    for move, found in sorted(directions.items()):
        for tag in moves[move]:
            span = found[f"usable_{tag}"]
            if span is None:
                print(f"  usable span {move[0]} to {move[1]}, {tag}: none")
                spans.append(0.0)
                continue
            spans.append(span[3] - span[2])
            print(f"  usable span {move[0]} to {move[1]}, {tag}: {span[0]:.3f} to "
                  f"{span[1]:.3f} V, {span[2] / 1e6:.2f} to {span[3] / 1e6:.2f} MHz")

    # A target outside the measured curve rails the loop, which leaves the
    # figures of that side, and the loop's, unprinted so that their rows fail
    railed = [point for point in points if point["vctrl"] is None]
    locked = [point for point in points if point["vctrl"] is not None]
    for point in railed:
        print(f"railed: {point['name']}, target {point['target'] / 1e6:.2f} MHz")
    if locked:
        name, _ = service.worst_window([(p["name"], p["vctrl"]) for p in locked], *WINDOW)
        print(f"worst lock point for the window: {name}")
    if locked and not any(p["side"] == "low" for p in railed):
        print(f"vctrl_min_v = {min(p['vctrl'] for p in locked):.4f}")
    if locked and not any(p["side"] == "high" for p in railed):
        print(f"vctrl_max_v = {max(p['vctrl'] for p in locked):.4f}")
    if locked and not railed:
        _, bandwidth = linloop.worst_bandwidth([(p["name"], p["bw_hz"]) for p in locked],
                                               *blocks.BW_LIMITS)
        print(f"bw_mhz = {bandwidth / 1e6:.4f}")
        print(f"peaking_db = {max(p['peaking_db'] for p in locked):.3f}")
    step = max(calibration["step"] for calibration in calibrations.values())
    print(f"step_mhz = {step / 1e6:.3f}")
    print(f"usable_span_mhz = {min(spans) / 1e6:.3f}")
    if mode == "temperature":
        budget_report(base, calibrations, directions, step)


def budget_report(base, calibrations, directions, step):
    """The step, the drift both ways, the supply both ways and MARGIN at each
    side of the hold, which must fit the usable span."""
    parts = budget(calibrations, directions)
    supplies = use_supplies(base.vdd)
    drift = abs(parts["drift_cold_to_hot"]) + abs(parts["drift_hot_to_cold"])
    supply = max(abs(parts["supply_cold_to_hot"]), abs(parts["supply_hot_to_cold"]))
    peak = max(max(service.gain(found["curves"][tag], vctrl) for vctrl in CURVE_VCTRL[1:-1])
               for found in directions.values() for tag in ("low", "high"))
    needed = step + drift + 2 * supply + 2 * MARGIN * peak
    delta = ENDS["hot"] - ENDS["cold"]
    reference = calibrations["cold"]["f_vmid"]
    print(f"Budget: step {step / 1e6:.2f} MHz, drift {parts['drift_cold_to_hot'] / 1e6:+.2f} MHz "
          f"cold to hot and {parts['drift_hot_to_cold'] / 1e6:+.2f} MHz hot to cold at the hold "
          f"point, supply {supply / 1e6:.2f} MHz, margin {MARGIN:g} V at {peak / 1e6:.1f} MHz/V "
          f"each side: {needed / 1e6:.2f} MHz needed")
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
