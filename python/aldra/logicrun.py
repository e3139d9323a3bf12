# ==============================================================================
# logicrun.py           Results of the logic bench's simulation runs
# ==============================================================================

import re


class LogicRunError(ValueError):
    pass


FIGURE = re.compile(r"^(failures|unknown_outputs) = (.*)$")
FAILURE = re.compile(r"^FAIL \S+ at [0-9.]+ ns: (.+)$")


def case_result(text):
    """Figures and failure messages of one case from its simulator output.

    Returns a dict with 'failures', 'unknown_outputs' (None when the case does
    not print it) and 'messages'. A run that ended before printing its figure,
    printed it twice or garbled it, or whose count disagrees with its failure
    lines, raises LogicRunError.
    """
    figures = {}
    messages = []
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name in figures:
                raise LogicRunError(f"{name} is printed twice")
            if not re.fullmatch(r"\d+", value):
                raise LogicRunError(f"{name} is not a count: {value!r}")
            figures[name] = int(value)
            continue
        match = FAILURE.match(line)
        if match:
            messages.append(match.group(1))

    if "failures" not in figures:
        raise LogicRunError("the case ended without printing failures")
    if figures["failures"] != len(messages):
        raise LogicRunError(f"failures = {figures['failures']} but {len(messages)} FAIL lines")
    return {
        "failures": figures["failures"],
        "unknown_outputs": figures.get("unknown_outputs"),
        "messages": messages,
    }
