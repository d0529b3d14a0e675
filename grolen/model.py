# ============================================================================
#  model.py  Read-margin and yield model of the worst-pattern read
# ============================================================================

import math

import numpy as np

BITS = 256
OPPOSITE_CELLS = 15
STEP = 0.5e-12


class ModelError(ValueError):
    """A table or figure that the model can't use."""


# ----------------------------------------------------------------------------
#  Tables and integration
# ----------------------------------------------------------------------------

class Table:
    """A quantity against bitline voltage, linearly interpolated.

    A level outside the simulated range raises instead of extrapolating.
    """

    def __init__(self, volts, values, name):
        volts = np.asarray(volts, dtype=float)
        values = np.asarray(values, dtype=float)
        if volts.ndim != 1 or volts.shape != values.shape or volts.size < 2:
            raise ModelError(f"{name}: levels and values differ in length or hold under two points")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
            raise ModelError(f"{name}: a value is not finite")
        order = np.argsort(volts)
        self.volts, self.values, self.name = volts[order], values[order], name
        if np.any(np.diff(self.volts) <= 0):
            raise ModelError(f"{name}: a level appears twice")

    def __call__(self, level):
        if not self.volts[0] <= level <= self.volts[-1]:
            raise ModelError(f"{self.name}: {level:.4g} V lies outside "
                             f"{self.volts[0]:.4g} to {self.volts[-1]:.4g} V")
        return float(np.interp(level, self.volts, self.values))


def constant(value, low, high, name):
    return Table([low, high], [value, value], name)


def integrate(rate, start, window, step=STEP):
    """Levels after window seconds of dV/dt = rate(V), fourth-order Runge-Kutta.

    start and the result are arrays, so coupled nodes integrate together.
    """
    if not window > 0:
        raise ModelError(f"the window of {window:.4g} s is not positive")
    count = max(1, math.ceil(window / step))
    step = window / count
    level = np.array(start, dtype=float)
    for _ in range(count):
        first = rate(level)
        second = rate(level + 0.5 * step * first)
        third = rate(level + 0.5 * step * second)
        fourth = rate(level + step * third)
        level = level + step / 6 * (first + 2 * second + 2 * third + fourth)
    return level


# ----------------------------------------------------------------------------
#  Differential on the bitlines
# ----------------------------------------------------------------------------

def read_fall(read, returned, load, window, start, cells=OPPOSITE_CELLS):
    """Fall of the read bitline: the cell's current and the opposite cells' over the load."""
    rate = lambda level: -(read(level[0]) + cells * returned(level[0])) / load(level[0])
    return start - integrate(rate, [start], window)[0]


def leakage_drop(leak, load, window, start, cells=OPPOSITE_CELLS):
    """Fall of the other bitline from the leakage of the opposite cells."""
    rate = lambda level: -cells * leak(level[0]) / load(level[0])
    return start - integrate(rate, [start], window)[0]


def coupling_drop(coupling, start, end, load, points=201):
    """Fall of the other bitline through its capacitance to the read bitline.

    The coupling is a table against the read bitline's level, because part
    of it passes the amplifier's input pair and ends once the low input has
    turned its device off.
    """
    levels = np.linspace(end, start, points)
    values = np.array([coupling(level) for level in levels])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(levels)) / 2 / load)


def bitline_differential(fall, drop, coupled):
    return fall - drop - coupled


def leakage_loss(cell_alone, fall, drop):
    """Differential lost to the opposite cells on both bitlines."""
    return cell_alone - fall + drop


# ----------------------------------------------------------------------------
#  Differential at the sense-amplifier inputs
# ----------------------------------------------------------------------------

def sense_levels(read, returned, loads, window, close, start, cells=OPPOSITE_CELLS):
    """Read bitline and its sense input at the end of the window.

    The sense input follows the bitline through the PMOS mux until the read
    select closes, then keeps its charge. loads holds the tables 'total'
    (bitline with the sense input), 'input' (sense input, bitline held),
    'mutual' (between the two) and 'mux' (pass conductance).
    """
    if not 0 < close <= window:
        raise ModelError(f"the mux closes at {close:.4g} s, outside the window of {window:.4g} s")

    def rate(level, conducting):
        bitline, sense = level
        mutual = loads["mutual"](bitline)
        own = loads["input"](sense)
        matrix = np.array([[loads["total"](bitline) - own + 2 * mutual, -mutual],
                           [-mutual, own]])
        mux = loads["mux"](0.5 * (bitline + sense)) * (sense - bitline) if conducting else 0.0
        current = np.array([-read(bitline) - cells * returned(bitline) + mux, -mux])
        return np.linalg.solve(matrix, current)

    level = integrate(lambda level: rate(level, True), [start, start], close)
    if window > close:
        level = integrate(lambda level: rate(level, False), level, window - close)
    return level


def sense_differential(read, returned, leak, loads, window, close, start, cells=OPPOSITE_CELLS):
    """Differential between the sense inputs at SAE, held from the mux closing."""
    _, sense = sense_levels(read, returned, loads, window, close, start, cells)
    fall = read_fall(read, returned, loads["total"], close, start, cells)
    other = start - leakage_drop(leak, loads["other"], close, start, cells)
    other -= coupling_drop(loads["coupling"], start, start - fall, loads["other"](start))
    return other - sense


# ----------------------------------------------------------------------------
#  Spreads
# ----------------------------------------------------------------------------

def pelgrom_sigma(coefficient, width, length, multiplier=1):
    """Sigma of a device parameter, coefficient per root um2, sizes in metres."""
    area = multiplier * width * length * 1e12
    if not area > 0:
        raise ModelError(f"device area {area:.4g} um2 is not positive")
    return coefficient / math.sqrt(area)


def root_sum_square(terms):
    terms = [float(term) for term in terms]
    if not terms or not all(math.isfinite(term) for term in terms):
        raise ModelError("no terms, or a term that is not finite")
    return math.sqrt(sum(term * term for term in terms))


def offset_sigma(sensitivities, sigmas):
    """Offset sigma from each device's offset per volt of delvto and its delvto sigma."""
    if set(sensitivities) != set(sigmas):
        raise ModelError("sensitivities and sigmas name different devices")
    return root_sum_square(sensitivities[name] * sigmas[name] for name in sensitivities)


def read_spread(shifted):
    """Sigma of a differential from its values one sigma up and down in each parameter."""
    return root_sum_square((up - down) / 2 for up, down in shifted)


# ----------------------------------------------------------------------------
#  Failure probability and yield
# ----------------------------------------------------------------------------

def gaussian_tail(x):
    """Chance that a standard normal variable exceeds x."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def tail_log10(x):
    """log10 of gaussian_tail(x), also far beyond the range of floating point."""
    if x < 30:
        return math.log10(gaussian_tail(x))
    series = 1 - 1 / x ** 2 + 3 / x ** 4 - 15 / x ** 6
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def margin_sigmas(margin, sigmas):
    """Differential over the combined sigma of offset, read-current spread and noise."""
    total = root_sum_square(sigmas)
    if not total > 0:
        raise ModelError("the combined sigma is zero")
    return margin / total


def failure_log10(sigmas_of_margin):
    """log10 of the per-bit failure probability, either stored value.

    A bit fails when the random terms exceed the differential in the
    direction of its stored value, so both tails count, and a margin at or
    below zero fails always.
    """
    if sigmas_of_margin <= 0:
        return 0.0
    return min(0.0, math.log10(2) + tail_log10(sigmas_of_margin))


def yield_fraction(failure, bits=BITS):
    """Y = exp(-N Pf)."""
    if not 0 <= failure <= 1:
        raise ModelError(f"failure probability {failure!r} is not between 0 and 1")
    return math.exp(-bits * failure)
