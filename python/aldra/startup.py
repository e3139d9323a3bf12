# ==============================================================================
# startup.py            Tank loss and the pair's start margin
# ==============================================================================

import re


class StartupError(RuntimeError):
    pass


# Gate nodes of the varactor whose resistors the loss deck copies, in the order
# of its .param lines
GATES = ("gp", "gn", "gpl", "gnl", "gpf", "gnf")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def gate_resistors(text, gates=GATES):
    """Width and length of the res_high_po on each varactor gate, by gate node.

    Every gate must have exactly one such resistor, and a resistor on any
    other nfet gate of the cell fails too, because the loss deck would then
    leave its power out.
    """
    block = re.search(r"^\.subckt varactor .*?^\.ends", text, re.S | re.M | re.I)
    if not block:
        raise StartupError("no varactor subcircuit in the netlist")
    fet_gates, found = set(), {}
    for line in block.group(0).lower().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].startswith("x"):
            continue
        # A MOS capacitor with drain, source and body on vss decouples a
        # filter node, which is not a varactor gate and may carry several feeds
        if "nfet_01v8" in line and not words[1] == words[3] == words[4] == "vss":
            fet_gates.add(words[2])
    for line in block.group(0).lower().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].startswith("x") or "res_high_po" not in line:
            continue
        params = dict(re.findall(r"\b(w|l)=([\d.e+-]+)", line))
        for node in words[1:3]:
            if node not in fet_gates:
                continue
            if node in found:
                raise StartupError(f"gate {node} has more than one resistor")
            try:
                found[node] = (float(params["w"]), float(params["l"]))
            except (KeyError, ValueError):
                raise StartupError(f"no width and length on the resistor of gate {node}") from None
    if set(found) != set(gates):
        raise StartupError(f"resistors on gates {sorted(found)}, the loss deck expects {sorted(gates)}")
    return found


# ------------------------------------------------------------------------------
# Deck output
# ------------------------------------------------------------------------------

def echo_values(lines, tag, count):
    """The numbers of the one echo line that starts with tag."""
    rows = [line.split() for line in lines if line.split()[:1] == [tag]]
    if len(rows) != 1:
        raise StartupError(f"{len(rows)} '{tag}' lines in the log, one expected")
    if len(rows[0]) != count + 1:
        raise StartupError(f"'{tag}' line with {len(rows[0]) - 1} values, {count} expected")
    try:
        return [float(word) for word in rows[0][1:]]
    except ValueError:
        raise StartupError(f"garbled '{tag}' line: {' '.join(rows[0])}") from None


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def loss_figures(coil, bank, varactor, gate, core):
    """Loss figures in mS and the start margin from the conductances in S.

    coil, bank and varactor are the parallel loss conductances across tp and
    tn, gate the share of the varactor's in its gate resistors, and core the
    pair's own differential conductance, negative where it can start the tank.
    """
    if coil <= 0:
        raise StartupError(f"coil conductance {coil:.3e} S, a lossy coil must be positive")
    for name, value in (("bank", bank), ("varactor", varactor), ("gate network", gate)):
        if value < 0:
            raise StartupError(f"{name} conductance {value:.3e} S is negative, a passive part gains")
    if gate > varactor * 1.01:
        raise StartupError(f"gate network loss {gate:.3e} S above the varactor's {varactor:.3e} S")
    total = coil + bank + varactor
    return {
        "loss_coil_ms": coil * 1e3,
        "loss_bank_ms": bank * 1e3,
        "loss_varactor_ms": varactor * 1e3,
        "loss_gate_ms": gate * 1e3,
        "loss_added_pct": 100 * (bank + varactor) / coil,
        "loss_total_ms": total * 1e3,
        "gneg_ms": -core * 1e3,
        "start_margin": -core / total,
    }
