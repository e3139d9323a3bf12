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


# ------------------------------------------------------------------------------
# Model parameters of a case
# ------------------------------------------------------------------------------

BANDS = 32


def read_params(text, source):
    """Name and value of each `name value` line, in order; # starts a comment."""
    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise LogicRunError(f"{source} line {number}: expected a name and a value")
        name, value = fields
        try:
            float(value)
        except ValueError:
            raise LogicRunError(f"{source} line {number}: {value!r} is not a number") from None
        if name in params:
            raise LogicRunError(f"{source} line {number}: {name} is given twice")
        params[name] = value
    return params


def case_params(base, case, source="case"):
    """The base parameters with a case's values in their place.

    A case gives its band table as band_0 (tank at vmid in band 0) and
    band_step (fall of the tank per code), which replace f_band_00 to
    f_band_31. Any other name must already be in the base.
    """
    merged = dict(base)
    overrides = dict(case)
    if ("band_0" in overrides) != ("band_step" in overrides):
        raise LogicRunError(f"{source}: band_0 and band_step go together")
    if "band_0" in overrides:
        top = float(overrides.pop("band_0"))
        step = float(overrides.pop("band_step"))
        for code in range(BANDS):
            name = f"f_band_{code:02d}"
            if name not in merged:
                raise LogicRunError(f"{source}: the base has no {name}")
            merged[name] = f"{top - step * code:.9e}"
    for name, value in overrides.items():
        if name not in merged:
            raise LogicRunError(f"{source}: {name} is not a parameter of the base")
        merged[name] = value
    return merged


def write_params(params):
    width = max(len(name) for name in params)
    return "".join(f"{name.ljust(width)}  {value}\n" for name, value in params.items())
