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
BW_LIMITS    = (1.4e6, 2.6e6)
PEAKING_MAX  = 1.5
JOBS         = 6


class BenchError(RuntimeError):
    pass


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
    nominal = {"r1": 9.75e3, "c1": 128e-12, "c2": 0.5e-12, "c_var": 7e-12,
               "c_gate": 9e-12, "r_gate": 100.0}
    values, rms = blocks.fit_filter(impedance.result(), nominal)
    pump = fixtures.result()
    rippled = blocks.ripple([run.result() for run in ripples])
    gain = blocks.charge_gain(pump["p0"], rippled["icp_slope"])
    icp = {level: gain * 0.5 * (pump[name]["up"] + pump[name]["dn"])
           for name, level in zip(points, levels)}
    return linloop.Filter(**values), icp, rms


def loop_figures(icp, kvco, lowpass):
    """Bandwidth and peaking of the linear loop; a railed or flat point has none."""
    if kvco is None or kvco <= 0:
        return {"bw_hz": 0.0, "peaking_db": float("inf")}
    try:
        return linloop.loop_figures(linloop.Loop(icp, kvco, lowpass))
    except linloop.LoopError:
        return {"bw_hz": 0.0, "peaking_db": float("inf")}


# ------------------------------------------------------------------------------
# One direction: calibrated at one end, used at the other
# ------------------------------------------------------------------------------

def use_supplies(vdd):
    """The use supplies, 3 % either side of the corner's within the specified range."""
    low, high = SUPPLY_RANGE
    return {"low": max(low, vdd * (1 - SUPPLY_MOVE)), "high": min(high, vdd * (1 + SUPPLY_MOVE))}


def direction(base, pool, calibration, cal_end, use_end):
    """Lock points of the three targets at the use end, at both use supplies."""
    found = {"curves": {}, "points": []}
    for tag, vdd in use_supplies(base.vdd).items():
        label = f"{cal_end}_to_{use_end}_{tag}"
        corner = corner_at(base, label, ENDS[use_end], vdd)
        curve, vmid = tuning_curve(corner, pool, calibration["band"], calibration["gm"])
        found["curves"][tag] = curve
        aimed = service.targets(calibration["f_vmid"], calibration["step"])
        locks = {name: service.lock_point(curve, target) for name, target in aimed.items()}
        levels = [locks["hold"][0] or vmid] + [vctrl for vctrl, _ in locks.values()
                                                if vctrl is not None]
        lowpass, icp, rms = loop_at(corner, pool, calibration, vmid, levels)
        for name, (vctrl, kvco) in locks.items():
            current = icp.get(vctrl, icp[levels[0]])
            figures = loop_figures(current, kvco, lowpass)
            side = None if vctrl is not None else (
                "high" if aimed[name] > max(f for _, f in curve) else "low")
            found["points"].append({"name": f"{label}_{name}", "vctrl": vctrl, "kvco": kvco,
                                    "target": aimed[name], "icp": current, "side": side,
                                    **figures})

        # the usable span of this curve, at the pump current of the hold target
        def keeps(vctrl):
            figures = loop_figures(icp[levels[0]], service.gain(curve, vctrl), lowpass)
            return (BW_LIMITS[0] <= figures["bw_hz"] <= BW_LIMITS[1]
                    and figures["peaking_db"] <= PEAKING_MAX)
        found[f"usable_{tag}"] = service.usable_span(curve, keeps, *WINDOW)
        found[f"filter_rms_{tag}"] = rms
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure(base, pool):
    with ThreadPoolExecutor(len(ENDS)) as outer:
        # from_lock leaves out the tank's shift with gm, which no lock point reads
        runs = {end: outer.submit(blocks.calibrate, corner_at(base, f"cal_{end}", temp, base.vdd),
                                  pool, True) for end, temp in ENDS.items()}
        calibrations = {end: run.result() for end, run in runs.items()}
        moves = {("cold", "hot"), ("hot", "cold")}
        runs = {move: outer.submit(direction, base, pool, calibrations[move[0]], *move)
                for move in moves}
        return calibrations, {move: run.result() for move, run in runs.items()}


def budget(calibrations, directions):
    """Drift at fixed vctrl, the supply's push and the usable span, in Hz."""
    figures = {}
    for (cal_end, use_end), found in directions.items():
        calibration = calibrations[cal_end]
        hold = calibration["vmid"]
        low, high = found["curves"]["low"], found["curves"]["high"]
        at_hold = [service.value(curve, hold) for curve in (low, high)]
        figures[f"drift_{cal_end}_to_{use_end}"] = 0.5 * sum(at_hold) - calibration["f_vmid"]
        figures[f"supply_{cal_end}_to_{use_end}"] = 0.5 * (at_hold[0] - at_hold[1])
    return figures


def report(base, calibrations, directions):
    supplies = use_supplies(base.vdd)
    print(f"Corner {base.name}: calibrated at each temperature end at {base.vdd:g} V, "
          f"used at the other end at {supplies['low']:.4g} and {supplies['high']:.4g} V "
          "(schematic, bank extracted)")
    for end, calibration in calibrations.items():
        print(f"  calibrated {end} ({ENDS[end]} C): band {calibration['band']}, gm "
              f"{calibration['gm']}, hold {calibration['vmid']:.3f} V at "
              f"{calibration['f_vmid'] / 1e6:.2f} MHz, band step {calibration['step'] / 1e6:.2f} MHz")
    points = []
    print("point                      target_MHz  vctrl_V  kvco_MHz/V  icp_uA  bw_MHz  peak_dB")
    for move in sorted(directions):
        found = directions[move]
        for tag in ("low", "high"):
            curve = found["curves"][tag]
            print(f"  curve {move[0]} to {move[1]}, supply {tag}: " + ", ".join(
                f"{v:.3f} {f / 1e6:.2f}" for v, f in curve))
        for point in found["points"]:
            points.append(point)
            vctrl = "railed" if point["vctrl"] is None else f"{point['vctrl']:.3f}"
            kvco = 0.0 if point["kvco"] is None else point["kvco"] / 1e6
            print(f"{point['name']:26s} {point['target'] / 1e6:10.2f}  {vctrl:>7s}  {kvco:10.2f}  "
                  f"{point['icp'] * 1e6:6.1f}  {point['bw_hz'] / 1e6:6.3f}  {point['peaking_db']:7.2f}")

    spans = []
    for move, found in sorted(directions.items()):
        for tag in ("low", "high"):
            span = found[f"usable_{tag}"]
            if span is None:
                print(f"  usable span {move[0]} to {move[1]}, supply {tag}: none")
                spans.append(0.0)
                continue
            spans.append(span[3] - span[2])
            print(f"  usable span {move[0]} to {move[1]}, supply {tag}: {span[0]:.3f} to "
                  f"{span[1]:.3f} V, {span[2] / 1e6:.2f} to {span[3] / 1e6:.2f} MHz")

    # The step, the drift both ways, the supply both ways and MARGIN at each
    # side of the hold must fit the usable span
    parts = budget(calibrations, directions)
    step = max(calibration["step"] for calibration in calibrations.values())
    drift = abs(parts["drift_cold_to_hot"]) + abs(parts["drift_hot_to_cold"])
    supply = max(abs(parts["supply_cold_to_hot"]), abs(parts["supply_hot_to_cold"]))
    peak = max(max(service.gain(found["curves"][tag], vctrl) for vctrl in CURVE_VCTRL[1:-1])
               for found in directions.values() for tag in ("low", "high"))
    needed = step + drift + 2 * supply + 2 * MARGIN * peak
    span = min(spans)
    delta = ENDS["hot"] - ENDS["cold"]
    reference = calibrations["cold"]["f_vmid"]
    print(f"Budget: step {step / 1e6:.2f} MHz, drift {parts['drift_cold_to_hot'] / 1e6:+.2f} MHz "
          f"cold to hot and {parts['drift_hot_to_cold'] / 1e6:+.2f} MHz hot to cold at the hold "
          f"point, supply {supply / 1e6:.2f} MHz, margin {MARGIN:g} V at "
          f"{peak / 1e6:.1f} MHz/V each side: {needed / 1e6:.2f} MHz needed against "
          f"{span / 1e6:.2f} MHz usable")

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
                                               *BW_LIMITS)
        print(f"bw_mhz = {bandwidth / 1e6:.4f}")
        print(f"peaking_db = {max(p['peaking_db'] for p in locked):.3f}")
    print(f"drift_ppm_c = {1e6 * parts['drift_cold_to_hot'] / reference / delta:.2f}")
    print(f"pushing_mhz_v = {-2 * supply / (supplies['high'] - supplies['low']) / 1e6:.2f}")
    print(f"step_mhz = {step / 1e6:.3f}")
    print(f"usable_span_mhz = {span / 1e6:.3f}")
    print(f"needed_span_mhz = {needed / 1e6:.3f}")


def main():
    blocks.RUN_GATE = cores.Gate()
    base = blocks.Corner.from_environment()
    try:
        with ThreadPoolExecutor(JOBS) as pool:
            calibrations, directions = measure(base, pool)
        report(base, calibrations, directions)
    except (BenchError, blocks.BenchError, WaveformError, fitting.FitError,
            linloop.LoopError, OSError, KeyError) as error:
        print(f"service bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        print(f"cpu_min = {(used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
