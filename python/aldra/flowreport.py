# ==============================================================================
# flowreport.py         Figures of the logic's OpenROAD flow
# ==============================================================================

import re


class FlowReportError(ValueError):
    pass


NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

MARKER = re.compile(r"^==== (\S+)(?: (\S+))?\s*$")


def sections(text):
    """Text of each '==== NAME' section of a report made by flow/*.tcl.

    A corner marker ('==== corner slow') is kept as the section 'corner' with
    the corner's name as its text. The report must close with '==== end', so
    a session that stopped early fails.
    """
    found = {}
    name = None
    lines = []
    for line in text.splitlines():
        match = MARKER.match(line)
        if not match:
            if name is not None:
                lines.append(line)
            continue
        if name is not None:
            found[name] = "\n".join(lines)
        name, argument = match.groups()
        if name in found:
            raise FlowReportError(f"section {name} appears twice")
        if name == "corner":
            found[name] = argument or ""
            name = None
        elif name == "end":
            return found
        lines = []
    raise FlowReportError("the report has no '==== end' line, so the session stopped early")


def section(found, name):
    if name not in found:
        raise FlowReportError(f"the report has no {name} section")
    if not found[name].strip():
        raise FlowReportError(f"the {name} section is empty")
    return found[name]


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

PATH_SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
WORST_SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$")


def worst_slack(text, side):
    """Worst slack of a report_worst_slack line and the report_checks paths below it.

    side is 'max' (setup and recovery) or 'min' (hold and removal). Every path's
    slack is read, the least is returned, and it must equal the worst slack that
    OpenSTA printed. A report with no path, a slack line that does not parse or
    a sign that disagrees with MET or VIOLATED raises FlowReportError.
    """
    if "No paths found" in text:
        raise FlowReportError(f"no {side} path was timed")
    worst = None
    slacks = []
    for line in text.splitlines():
        if line.strip().startswith("worst slack"):
            match = WORST_SLACK.match(line.strip())
            if not match:
                raise FlowReportError(f"unreadable line: {line.strip()!r}")
            if match.group(1) != side:
                raise FlowReportError(f"worst slack {match.group(1)} in the {side} section")
            if worst is not None:
                raise FlowReportError(f"worst slack {side} is printed twice")
            worst = float(match.group(2))
            continue
        if "slack" not in line:
            continue
        match = PATH_SLACK.match(line)
        if not match:
            raise FlowReportError(f"unreadable slack line: {line.strip()!r}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowReportError(f"slack {value} is marked {match.group(2)}")
        slacks.append(value)
    if worst is None:
        raise FlowReportError(f"no worst slack {side} line")
    if not slacks:
        raise FlowReportError(f"no {side} path slack")
    least = min(slacks)
    if abs(least - worst) > 0.0015:
        raise FlowReportError(f"worst slack {side} {worst} but the least path slack is {least}")
    return least


def corner_timing(text):
    """Corner name, setup slack and hold slack (ns) of one corner's report."""
    found = sections(text)
    corner = found.get("corner")
    if not corner:
        raise FlowReportError("the report names no corner")
    return {
        "corner": corner,
        "setup": worst_slack(section(found, "setup"), "max"),
        "hold": worst_slack(section(found, "hold"), "min"),
    }


# ------------------------------------------------------------------------------
# Constraints as the timer held them (write_sdc)
# ------------------------------------------------------------------------------

def commands(text, name):
    """Each command NAME of an SDC, its continuation lines joined."""
    joined = re.sub(r"\\\n\s*", " ", text)
    return [line.strip() for line in joined.splitlines() if line.strip().split(" ", 1)[0] == name]


def clock_period(text, clock):
    """Period (ns) of the clock so named in an SDC."""
    periods = []
    for line in commands(text, "create_clock"):
        name = re.search(r"-name\s+\{?(\S+?)\}?(?:\s|$)", line)
        period = re.search(r"-period\s+(\S+)", line)
        if not name or not period:
            raise FlowReportError(f"unreadable create_clock: {line!r}")
        if name.group(1) != clock:
            continue
        if not re.fullmatch(NUMBER, period.group(1)):
            raise FlowReportError(f"unreadable period: {line!r}")
        periods.append(float(period.group(1)))
    if not periods:
        raise FlowReportError(f"the SDC creates no clock {clock}")
    if len(periods) > 1:
        raise FlowReportError(f"the SDC creates clock {clock} {len(periods)} times")
    return periods[0]


DERATE_FLAGS = {
    "-early": ("side", "early"), "-late": ("side", "late"),
    "-rise": ("edge", "rise"), "-fall": ("edge", "fall"),
    "-clock": ("path", "clock"), "-data": ("path", "data"),
    "-cell_delay": ("kind", "cell"), "-net_delay": ("kind", "net"),
    "-cell_check": ("kind", "check"),
}
DERATE_DEFAULTS = {
    "side": ("early", "late"),
    "edge": ("rise", "fall"),
    "path": ("clock", "data"),
    "kind": ("cell", "net"),
}


def derate_pct(text):
    """Least on-chip variation derate (%) of an SDC, early and late.

    Every combination of early and late, rise and fall, clock and data, cell and
    net delays must be derated by a design-wide set_timing_derate; a later one
    replaces an earlier one. Derates on named objects count towards the least.
    Check derates (-cell_check) are not delay derates and are left out.
    """
    slots = {}
    on_objects = []
    for line in commands(text, "set_timing_derate"):
        objects = re.search(r"\[.*\]\s*$", line)
        words = (line[:objects.start()] if objects else line).split()[1:]
        chosen = {}
        value = None
        for word in words:
            if word in DERATE_FLAGS:
                group, choice = DERATE_FLAGS[word]
                chosen.setdefault(group, []).append(choice)
            elif re.fullmatch(NUMBER, word) and value is None:
                value = float(word)
            else:
                raise FlowReportError(f"unreadable set_timing_derate: {line!r}")
        if value is None:
            raise FlowReportError(f"set_timing_derate without a value: {line!r}")
        if "check" in chosen.get("kind", []):
            continue
        sides = chosen.get("side", DERATE_DEFAULTS["side"])
        for side in sides:
            margin = (1.0 - value) if side == "early" else (value - 1.0)
            margin = round(100.0 * margin, 6)
            if objects:
                on_objects.append(margin)
                continue
            for edge in chosen.get("edge", DERATE_DEFAULTS["edge"]):
                for path in chosen.get("path", DERATE_DEFAULTS["path"]):
                    for kind in chosen.get("kind", DERATE_DEFAULTS["kind"]):
                        slots[(side, edge, path, kind)] = margin
    for side in DERATE_DEFAULTS["side"]:
        for edge in DERATE_DEFAULTS["edge"]:
            for path in DERATE_DEFAULTS["path"]:
                for kind in DERATE_DEFAULTS["kind"]:
                    if (side, edge, path, kind) not in slots:
                        raise FlowReportError(f"no {side} derate on {edge} {path} {kind} delays")
    return min(list(slots.values()) + on_objects)


# ------------------------------------------------------------------------------
# Routing and layout
# ------------------------------------------------------------------------------

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (.*)$")


def route_violations(text):
    """Violations left by the detailed router's last pass, from its log."""
    count = None
    for line in text.splitlines():
        match = ROUTE_COUNT.search(line)
        if match:
            value = match.group(1).strip().rstrip(".")
            if not re.fullmatch(r"\d+", value):
                raise FlowReportError(f"unreadable violation count: {line.strip()!r}")
            count = int(value)
    if count is None:
        raise FlowReportError("the detailed router's log gives no violation count")
    return count


ANTENNA_COUNT = re.compile(r"\[INFO (ANT-000[12])\] Found (\S+) (net|pin) violations\.")


def antenna_violations(text):
    """Nets that check_antennas finds in violation; its pin count must be read too."""
    counts = {}
    for line in text.splitlines():
        if not re.search(r"Found .* violations", line):
            continue
        match = ANTENNA_COUNT.search(line)
        if not match or not re.fullmatch(r"\d+", match.group(2)):
            raise FlowReportError(f"unreadable antenna line: {line.strip()!r}")
        kind = match.group(3)
        if kind in counts:
            raise FlowReportError(f"check_antennas gives its {kind} count twice")
        counts[kind] = int(match.group(2))
    for kind in ("net", "pin"):
        if kind not in counts:
            raise FlowReportError(f"check_antennas gives no {kind} count")
    if (counts["net"] == 0) != (counts["pin"] == 0):
        raise FlowReportError(f"{counts['net']} nets but {counts['pin']} pins in violation")
    return counts["net"]


DESIGN_AREA = re.compile(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$")


def design_area(text):
    """Area of the placed cells (um2), fillers aside, from report_design_area."""
    areas = [DESIGN_AREA.match(line.strip()) for line in text.splitlines() if line.strip()]
    if len(areas) != 1 or areas[0] is None:
        raise FlowReportError("report_design_area gives no single 'Design area' line")
    return float(areas[0].group(1))


CELL_ROW = re.compile(r"^\s*([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+(" + NUMBER + r")\s*$")


def cell_count(text):
    """Instances other than fillers, from report_cell_usage; the rows must add up."""
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("Cell type report"):
            continue
        match = CELL_ROW.match(line)
        if not match:
            raise FlowReportError(f"unreadable cell usage line: {line.strip()!r}")
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise FlowReportError("report_cell_usage gives no total")
    total = rows.pop("Total")
    if sum(rows.values()) != total:
        raise FlowReportError(f"cell usage rows add up to {sum(rows.values())}, not {total}")
    return total - rows.get("Fill cell", 0)
