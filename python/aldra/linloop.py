# ==============================================================================
# linloop.py            Linear loop of the PLL and its responses
# ==============================================================================

import cmath
import math

DIVIDE = 16                  # tank cycles per reference cycle
OUTPUT = 2                   # output cycles per tank cycle (push-push)


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Filter as the loop sees it
# ------------------------------------------------------------------------------

class Filter:
    """R1 in series with C1, C2 on vctrl, and the varactor's gate network.

    The varactor's channel capacitance c_var reaches the gates, which sit on
    c_gate and return to vvar through r_gate. With r_gate = 0 the gates are
    stiff and c_var simply adds to c2.
    """

    def __init__(self, r1, c1, c2, c_var=0.0, c_gate=0.0, r_gate=0.0):
        if r1 <= 0 or c1 <= 0 or c2 <= 0 or c_var < 0 or c_gate < 0 or r_gate < 0:
            raise LoopError("filter values must be positive")
        if r_gate > 0 and (c_var <= 0 or c_gate <= 0):
            raise LoopError("a gate network needs c_var and c_gate")
        self.r1, self.c1, self.c2 = r1, c1, c2
        self.c_var, self.c_gate, self.r_gate = c_var, c_gate, r_gate

    def nodes(self, frequency):
        """vctrl and the gate node per ampere into vctrl."""
        s = 2j * math.pi * frequency
        branch = 1.0 / (self.r1 + 1.0 / (s * self.c1))
        if self.r_gate <= 0:
            return 1.0 / (s * (self.c2 + self.c_var) + branch), 0.0
        own = s * self.c2 + branch + s * self.c_var
        gate = s * self.c_var + s * self.c_gate + 1.0 / self.r_gate
        det = own * gate - (s * self.c_var) ** 2
        return gate / det, s * self.c_var / det

    def impedance(self, frequency):
        """vctrl per ampere, what an AC run of vctrl sees."""
        return self.nodes(frequency)[0]

    def tuning(self, frequency):
        """Voltage across the varactor (vctrl less the gates) per ampere."""
        vctrl, gate = self.nodes(frequency)
        return vctrl - gate

    def branch(self, frequency):
        """Admittance of the R1 and C1 branch."""
        s = 2j * math.pi * frequency
        return 1.0 / (self.r1 + 1.0 / (s * self.c1))


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class Loop:
    """Charge-pump loop: icp in A, kvco in Hz/V at the tank, period in s.

    The pump's charge reaches the filter as a narrow pulse at each reference
    edge, so with the bandwidth near 1/50 of the reference the continuous loop
    needs no sampling delay. It matches the model's phase-step runs within 3 %.
    """

    def __init__(self, icp, kvco, lowpass, period=10e-9, divide=DIVIDE):
        if icp <= 0 or kvco <= 0 or period <= 0 or divide <= 0:
            raise LoopError("icp, kvco, period and divide must be positive")
        self.icp, self.kvco, self.filter = icp, kvco, lowpass
        self.period, self.divide = period, divide

    def open(self, frequency):
        s = 2j * math.pi * frequency
        return self.icp * self.kvco * self.filter.tuning(frequency) / (self.divide * s)

    def closed(self, frequency):
        """Reference phase to fb phase (1 at DC)."""
        gain = self.open(frequency)
        return gain / (1.0 + gain)

    def error(self, frequency):
        """Oscillator phase to output phase: 1 / (1 + L)."""
        return 1.0 / (1.0 + self.open(frequency))


def log_grid(low, high, per_decade=100):
    count = int(math.ceil(per_decade * math.log10(high / low)))
    return [low * (high / low) ** (index / count) for index in range(count + 1)]


def bandwidth(magnitude, low=1e3, high=1e9):
    """Lowest frequency where magnitude(f), 1 at DC, falls below 1/sqrt(2)."""
    level = 1.0 / math.sqrt(2.0)
    grid = log_grid(low, high)
    if magnitude(grid[0]) < level:
        raise LoopError("the response is below -3 dB at %g Hz already" % low)
    for lower, upper in zip(grid, grid[1:]):
        if magnitude(upper) < level:
            for _ in range(60):
                middle = math.sqrt(lower * upper)
                if magnitude(middle) < level:
                    upper = middle
                else:
                    lower = middle
            return math.sqrt(lower * upper)
    raise LoopError("the response stays above -3 dB up to %g Hz" % high)


def peaking_db(magnitude, low=1e3, high=1e9):
    return max(0.0, 20.0 * math.log10(max(magnitude(f) for f in log_grid(low, high))))


def loop_figures(loop):
    magnitude = lambda frequency: abs(loop.closed(frequency))
    return {"bw_hz": bandwidth(magnitude), "peaking_db": peaking_db(magnitude)}


# ------------------------------------------------------------------------------
# Responses from a phase-step run
# ------------------------------------------------------------------------------

def step_response(errors):
    """Closed-loop response, per reference cycle, from a phase-step run.

    errors[n] is the phase error at cycle n after the reference phase stepped,
    before the loop acted at n = 0. The loop settles to its static error (from
    leakage and mismatch), taken as the mean of the last 5 % of the run, and
    the step is measured from there. Returns H(f) for a given f times the
    reference period, from the impulse response h[n] = y[n] - y[n-1] of the
    output phase y[n] = 1 - (errors[n] - static) / step.
    """
    if len(errors) < 40:
        raise LoopError("a step response needs at least 40 cycles")
    tail = errors[-max(2, len(errors) // 20):]
    static = sum(tail) / len(tail)
    step = errors[0] - static
    if step == 0:
        raise LoopError("the step is zero")
    settling = errors[-max(4, len(errors) // 10):]
    left = max(abs(error - static) for error in settling) / abs(step)
    if left > 0.02:
        raise LoopError("the step has not settled: %.3g of it is left" % left)
    output = [1.0 - (error - static) / step for error in errors]
    impulse = [output[0]] + [now - before for before, now in zip(output, output[1:])]
    impulse[-1] += 1.0 - output[-1]

    def response(normalised):
        total = 0j
        for index, value in enumerate(impulse):
            total += value * cmath.exp(-2j * math.pi * normalised * index)
        return total

    return response


def step_figures(errors, period):
    """Bandwidth (Hz) and peaking (dB) of a phase-step run of the loop."""
    response = step_response(errors)
    magnitude = lambda frequency: abs(response(frequency * period))
    nyquist = 0.5 / period
    return {"bw_hz": bandwidth(magnitude, high=0.9 * nyquist),
            "peaking_db": peaking_db(magnitude, high=0.9 * nyquist)}


def worst_bandwidth(points, low, high):
    """The (name, bandwidth) of the list with the least margin to [low, high].

    Margins are taken as ratios, so 10 % inside either limit counts the same.
    """
    if not points:
        raise LoopError("no lock points")
    if low <= 0 or high <= low:
        raise LoopError("the limits must be ordered and positive")
    return min(points, key=lambda point: min(point[1] / low, high / point[1]))
