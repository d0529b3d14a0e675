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


def integrate_between(rate, start, begin, end, step=STEP):
    """Levels at time end of dV/dt = rate(V, t) from start at time begin, fourth-order Runge-Kutta.

    start and the result are arrays, so coupled nodes integrate together.
    """
    window = end - begin
    if not window > 0:
        raise ModelError(f"the window of {window:.4g} s is not positive")
    count = max(1, math.ceil(window / step))
    step = window / count
    level = np.array(start, dtype=float)
    for index in range(count):
        now = begin + index * step
        first = rate(level, now)
        second = rate(level + 0.5 * step * first, now + 0.5 * step)
        third = rate(level + 0.5 * step * second, now + 0.5 * step)
        fourth = rate(level + step * third, now + step)
        level = level + step / 6 * (first + 2 * second + 2 * third + fourth)
    return level


def integrate(rate, start, window, step=STEP):
    """Levels after window seconds of dV/dt = rate(V)."""
    return integrate_between(lambda level, _: rate(level), start, 0.0, window, step)


def time_to_level(rate, start, level, limit, begin=0.0, step=STEP):
    """Time at which dV/dt = rate(V, t), from start at time begin, carries the node down to level.

    The crossing is interpolated within the step, and a level not reached
    within limit seconds of begin raises.
    """
    if not limit > 0:
        raise ModelError(f"the limit of {limit:.4g} s is not positive")
    if not level < start:
        raise ModelError(f"the level {level:.4g} V is not below the start {start:.4g} V")
    now, value = begin, float(start)
    while now < begin + limit:
        after = integrate_between(lambda node, time: np.array([rate(node[0], time)]), [value], now, now + step)[0]
        if after <= level:
            return now + step * (value - level) / (value - after)
        now, value = now + step, after
    raise ModelError(f"the level {level:.4g} V is not reached within {limit:.4g} s (at {value:.4g} V)")


def scaled(table, factor, name=None):
    return Table(table.volts, table.values * factor, name or f"{table.name} x {factor:g}")


# ----------------------------------------------------------------------------
#  Wordline edge
# ----------------------------------------------------------------------------

SETTLED = 0.98


class Wordline:
    """Share of full read current while a wordline rises.

    gate is the read current against wordline level at a precharged
    bitline. times (seconds from the reference wordline's VDD/2 crossing)
    and levels give the edge, which starts at times[0]. It holds its last
    level after the last time only when that level is within 2% of VDD, so
    a run that stopped on the edge fails instead of reading as a level.
    With no gate the share is 1 from times[0].
    """

    def __init__(self, gate, vdd, times, levels):
        times, levels = np.asarray(times, dtype=float), np.asarray(levels, dtype=float)
        if times.ndim != 1 or times.shape != levels.shape or times.size < 1:
            raise ModelError("a wordline edge needs times and levels of one length")
        if np.any(np.diff(times) <= 0):
            raise ModelError("the wordline edge's times do not rise")
        self.gate, self.vdd, self.times, self.levels = gate, vdd, times, levels
        self.start = float(times[0])
        self.settled = bool(levels[-1] >= SETTLED * vdd)
        self.full = gate(vdd) if gate is not None else 1.0
        if not self.full > 0:
            raise ModelError("no read current with the wordline at VDD")

    @classmethod
    def ramp(cls, gate, vdd, rise, delay=0.0):
        """A linear edge with a 10 to 90% rise time, through VDD/2 at delay."""
        if not rise > 0:
            raise ModelError(f"a rise time of {rise:.4g} s is not positive")
        half = 0.625 * rise
        return cls(gate, vdd, [delay - half, delay + half], [0.0, vdd])

    def __call__(self, time):
        if time < self.start:
            return 0.0
        if time > self.times[-1] and not self.settled:
            raise ModelError(f"the wordline edge ends at {self.levels[-1]:.4g} V, "
                             f"{time - self.times[-1]:.4g} s before the time asked")
        if self.gate is None:
            return 1.0
        level = min(max(float(np.interp(time, self.times, self.levels)), 0.0), self.vdd)
        return max(self.gate(level), 0.0) / self.full


STEP_WORDLINE = Wordline(None, 1.0, [0.0], [1.0])


# ----------------------------------------------------------------------------
#  Replica timing
# ----------------------------------------------------------------------------

def replica_pull(pull, idle, load, float_time, start, trip, groups, cells, limit=20e-9):
    """Time from the replica wordline's VDD/2 crossing until its bitline reaches the trip level.

    The bitline floats from precharge release, float_time before that
    crossing, with every cell leaking as an idle one. groups holds
    (cells, Wordline) for the pull cells of each replica wordline, and the
    cells of no group keep leaking.
    """
    pulling = sum(count for count, _ in groups)
    if not 0 < pulling <= cells:
        raise ModelError(f"{pulling} pull cells of {cells}")
    begin = min(wordline.start for _, wordline in groups)
    if float_time + begin < 0:
        raise ModelError(f"the replica wordline starts {-(float_time + begin) * 1e12:.1f} ps before release")
    level = float_level(idle, load, float_time + begin, start, cells)

    def rate(value, time):
        share = sum(count * wordline(time) for count, wordline in groups)
        return -(share * pull(value) + (cells - pulling) * idle(value)) / load(value)

    return time_to_level(rate, level, trip, limit, begin)


def wordline_to_enable(pull_time, fixed, replica_lead):
    """Addressed wordline to SAE: the replica's pull and fixed delay, less the replica wordline's lead."""
    return pull_time + fixed - replica_lead


# ----------------------------------------------------------------------------
#  Differential on the bitlines
# ----------------------------------------------------------------------------

def float_level(leak, load, duration, start, cells):
    """Level of a floating line after duration seconds of cells leaking from it."""
    if duration < 0:
        raise ModelError(f"a float of {duration:.4g} s is negative")
    if duration == 0 or cells == 0:
        return float(start)
    rate = lambda level: -cells * leak(level[0]) / load(level[0])
    return float(integrate(rate, [start], duration)[0])


def read_fall(read, returned, load, window, start, cells=OPPOSITE_CELLS, wordline=STEP_WORDLINE):
    """Fall of the read bitline up to window after the wordline's VDD/2 crossing.

    The read cell's current follows the wordline edge, the opposite cells
    return theirs throughout.
    """
    rate = lambda level, time: -(wordline(time) * read(level[0]) + cells * returned(level[0])) / load(level[0])
    begin = min(wordline.start, 0.0)
    return start - integrate_between(rate, [start], begin, window)[0]


def leakage_drop(leak, load, window, start, cells=OPPOSITE_CELLS):
    """Fall of the other bitline from the leakage of the opposite cells."""
    return start - float_level(leak, load, window, start, cells)


def coupling_drop(coupling, start, end, load, points=201):
    """Fall of the other bitline through its capacitance to the read bitline.

    The coupling is a table against the read bitline's level, because part
    of it passes the amplifier's input pair and ends once the low input has
    turned its device off.
    """
    levels = np.linspace(end, start, points)
    values = np.array([coupling(level) for level in levels])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(levels)) / 2 / load)


def bitline_levels(read, returned, leak, loads, float_time, window, start, cells=OPPOSITE_CELLS,
                   wordline=STEP_WORDLINE):
    """Both bitlines and the read sense input at SAE, from precharge release.

    Release is float_time before the wordline's VDD/2 crossing, and start
    holds BL and BLB then. Until the wordline edge starts, BL loses the read
    cell's leakage and the opposite cells' returned current. From then it
    carries the read current, with its sense input behind the open mux
    (sense_levels), so BL runs ahead of the lumped line by the mux lag.
    BLB, the line that should stay high, loses the leakage of the opposite
    cells over the whole float and its coupling to the falling BL. loads
    holds the tables of sense_levels and 'other' and 'coupling'.
    """
    bl_start, blb_start = start
    begin = min(wordline.start, 0.0)
    if float_time + begin < 0:
        raise ModelError(f"the wordline starts {-(float_time + begin) * 1e12:.1f} ps before precharge release")
    bl_edge = bl_start
    if float_time + begin > 0:
        bl_edge -= read_fall(leak, returned, loads["total"], float_time + begin, bl_start, cells)
    bl, sense = sense_levels(read, returned, loads, window, window, bl_edge, cells, wordline)
    leak_drop = leakage_drop(leak, loads["other"], float_time + window, blb_start, cells)
    coupled = coupling_drop(loads["coupling"], bl_edge, bl, loads["other"](blb_start))
    return {"bl": bl, "sense": sense, "blb": blb_start - leak_drop - coupled, "edge": bl_edge,
            "fall": bl_edge - bl, "leak": leak_drop, "coupling": coupled}


def bitline_differential(levels):
    return levels["blb"] - levels["bl"]


# ----------------------------------------------------------------------------
#  Differential at the sense-amplifier inputs
# ----------------------------------------------------------------------------

def sense_levels(read, returned, loads, window, close, start, cells=OPPOSITE_CELLS, wordline=STEP_WORDLINE):
    """Read bitline and its sense input at the end of the window.

    The sense input follows the bitline through the PMOS mux until the read
    select closes, then keeps its charge. Both start at start when the
    wordline edge starts. loads holds the tables 'total' (bitline with the
    sense input), 'input' (sense input, bitline held), 'mutual' (between
    the two) and 'mux' (pass conductance).
    """
    if not 0 < close <= window:
        raise ModelError(f"the mux closes at {close:.4g} s, outside the window of {window:.4g} s")

    def rate(level, time, conducting):
        bitline, sense = level
        mutual = loads["mutual"](bitline)
        own = loads["input"](sense)
        matrix = np.array([[loads["total"](bitline) - own + 2 * mutual, -mutual],
                           [-mutual, own]])
        mux = loads["mux"](0.5 * (bitline + sense)) * (sense - bitline) if conducting else 0.0
        current = np.array([-wordline(time) * read(bitline) - cells * returned(bitline) + mux, -mux])
        return np.linalg.solve(matrix, current)

    begin = min(wordline.start, 0.0)
    level = integrate_between(lambda level, time: rate(level, time, True), [start, start], begin, close)
    if window > close:
        level = integrate_between(lambda level, time: rate(level, time, False), level, close, window)
    return level


def sense_differential(read, returned, leak, loads, float_time, window, start, cells=OPPOSITE_CELLS,
                       wordline=STEP_WORDLINE):
    """Differential between the sense inputs at SAE, the mux open through the window.

    The high input follows BLB, so it takes BLB's level.
    """
    levels = bitline_levels(read, returned, leak, loads, float_time, window, start, cells, wordline)
    return levels["blb"] - levels["sense"]


# ----------------------------------------------------------------------------
#  Margin screen
# ----------------------------------------------------------------------------

def sense_threshold(offset, noise, sigmas=6):
    """Smallest differential an amplifier at 'sigmas' of offset and noise still reads."""
    return sigmas * root_sum_square([offset, noise])


def weakest_fraction(differential, threshold, tolerance=1e-4):
    """Fraction of nominal read current at which differential(fraction) falls to threshold.

    differential must rise with the fraction: the nominal cell (1) must read
    and a cell with no current (0) must fail, or no fraction is defined.
    """
    low, high = 0.0, 1.0
    if not differential(high) > threshold:
        raise ModelError(f"the nominal cell gives {differential(high) * 1e3:.1f} mV, "
                         f"not above {threshold * 1e3:.1f} mV")
    if not differential(low) < threshold:
        raise ModelError(f"a cell with no read current still gives {differential(low) * 1e3:.1f} mV")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if differential(middle) > threshold:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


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
