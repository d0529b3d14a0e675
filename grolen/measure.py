# ============================================================================
#  measure.py  SNM, bitline differential and timing extraction
# ============================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that is missing, garbled or lacks the event asked for."""


# ----------------------------------------------------------------------------
#  Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns {name: array} for the scale (first column) under 'scale' and for
    each of names. Any missing file, column, or non-numeric row raises.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = [word.lower() for word in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {"scale": data[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return columns


# ----------------------------------------------------------------------------
#  Crossings
# ----------------------------------------------------------------------------

def crossings(time, signal, level, edge):
    """Times at which signal crosses level, edge 'rise' or 'fall', linearly interpolated.

    A crossing takes the signal from one side of the level to the other.
    Samples exactly on the level belong to neither side. A signal that
    reaches the level and turns back has touched it, which is no crossing
    from either side, and one that rests on the level and then goes through
    crosses where it first reached it. Starting or ending on the level is no
    crossing, so a run that stalls at the level gives none.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and signal differ in length or hold under two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("time or signal holds a value that is not finite")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # each sample off the level against the next one off it
    side = np.sign(signal - level)
    off = np.nonzero(side)[0]
    last, following = off[:-1], off[1:]
    way = 1 if edge == "rise" else -1
    index = last[(side[last] == -way) & (side[following] == way)]

    # interpolated to the next sample, which is on the level after a rest
    start, end = signal[index], signal[index + 1]
    share = (level - start) / (end - start)
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, signal, level, edge, after=-math.inf, before=math.inf):
    """First crossing in the window from after (included) to before (excluded)."""
    found = [t for t in crossings(time, signal, level, edge) if after <= t < before]
    if not found:
        raise MeasureError(f"no {edge} through {level:.3g} between {after:.4g} and {before:.4g}")
    return found[0]


def value_at(time, signal, moment):
    """Signal at moment, linearly interpolated. Both end samples can be asked for."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and signal differ in length or hold under two points")
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"time {moment:.4g} lies outside the waveform, "
                           f"{time[0]:.4g} to {time[-1]:.4g}")
    return float(np.interp(moment, time, signal))


# ----------------------------------------------------------------------------
#  Read static noise margin
# ----------------------------------------------------------------------------

def snm_butterfly(sweep, out_a, out_b):
    """Read SNM in volts from the two half-cell transfer curves (largest square).

    out_a is the BL-side node with the BLB-side node forced to sweep, and
    out_b the BLB-side node with the BL-side node forced to sweep. In the
    frame rotated by 45 degrees, each lobe lies between two neighbouring
    crossings of the curves, and its largest square has a diagonal equal to
    the largest gap between them. The smaller lobe is returned. A pair with
    fewer than three crossings has a lobe on one side at most, so a
    monostable cell gives zero.
    """
    sweep, out_a, out_b = (np.asarray(v, dtype=float) for v in (sweep, out_a, out_b))
    if not (sweep.shape == out_a.shape == out_b.shape) or sweep.ndim != 1 or sweep.size < 10:
        raise MeasureError("butterfly curves differ in length or hold under ten points")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(out_a)) and np.all(np.isfinite(out_b))):
        raise MeasureError("butterfly curves hold a value that is not finite")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("butterfly sweep is not strictly increasing")

    # both curves in the (BLB-side, BL-side) plane, rotated by 45 degrees
    root = math.sqrt(2.0)
    first_u, first_v = (sweep - out_a) / root, (sweep + out_a) / root
    second_u, second_v = (out_b - sweep) / root, (out_b + sweep) / root
    second_u, second_v = second_u[::-1], second_v[::-1]
    if np.any(np.diff(first_u) <= 0) or np.any(np.diff(second_u) <= 0):
        raise MeasureError("a butterfly curve rises faster than its sweep")

    # gap on the breakpoints of both curves, exact for piecewise-linear data
    low = max(first_u[0], second_u[0])
    high = min(first_u[-1], second_u[-1])
    if high <= low:
        raise MeasureError("butterfly curves do not overlap")
    grid = np.union1d(first_u, second_u)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, first_u, first_v) - np.interp(grid, second_u, second_v)

    # A gap within a microvolt of zero counts as a crossing. Ideal curves that
    # meet at a rail corner touch only there, at the end of the overlap.
    tolerance = 1e-6 * (sweep[-1] - sweep[0])
    sign = np.where(gap > tolerance, 1, np.where(gap < -tolerance, -1, 0))
    bounds = gap_crossings(sign)

    lobes = {1: 0.0, -1: 0.0}
    for (_, start), (end, _) in zip(bounds[:-1], bounds[1:]):
        lobe = gap[start:end + 1]
        side = int(sign[start])
        lobes[side] = max(lobes[side], float(np.abs(lobe).max()) / root)
    return min(lobes.values())


def gap_crossings(sign):
    """Crossings of a sampled gap, as (last index before, first index after).

    sign holds -1, 0 or 1 for each sample. A flip between neighbours is a
    crossing, and so is a run of zeros that changes the sign or reaches
    either end. Zeros with the same sign on both sides are a touch and are
    not counted.
    """
    count = len(sign)
    found = []
    index = 0
    while index < count:
        if sign[index] != 0:
            if index + 1 < count and sign[index + 1] != 0 and sign[index + 1] != sign[index]:
                found.append((index, index + 1))
            index += 1
            continue
        end = index
        while end < count and sign[end] == 0:
            end += 1
        if index == 0 or end == count or sign[index - 1] != sign[end]:
            found.append((index - 1, end))
        index = end
    return found


# ----------------------------------------------------------------------------
#  Write margin
# ----------------------------------------------------------------------------

def write_trip(bitline, high, low):
    """Bitline level in volts at which a cell flips, from a falling bitline sweep.

    high is the storage node on the lowered bitline's side, which holds 1 at
    the start, and low the other one. The cell has flipped at the first point
    where high lies below low, and the level returned is the bitline's at the
    point before, the last on the unflipped branch. A cell that starts the
    wrong way, never flips, or flips back raises.
    """
    bitline, high, low = (np.asarray(v, dtype=float) for v in (bitline, high, low))
    if not (bitline.shape == high.shape == low.shape) or bitline.ndim != 1 or bitline.size < 10:
        raise MeasureError("write sweep columns differ in length or hold under ten points")
    if not (np.all(np.isfinite(bitline)) and np.all(np.isfinite(high)) and np.all(np.isfinite(low))):
        raise MeasureError("write sweep holds a value that is not finite")
    if np.any(np.diff(bitline) >= 0):
        raise MeasureError("write sweep bitline does not fall at every point")
    flipped = high < low
    if flipped[0]:
        raise MeasureError("the cell does not hold 1 on the lowered side at the start")
    if not flipped.any():
        raise MeasureError(f"the cell did not flip down to a bitline of {bitline[-1]:.3g} V")
    index = int(np.argmax(flipped))
    if not flipped[index:].all():
        raise MeasureError("the cell flipped back while the bitline fell")
    return float(bitline[index - 1])


# ----------------------------------------------------------------------------
#  Bitline differential
# ----------------------------------------------------------------------------

def differential_at_enable(time, bl, blb, sae, vdd, bit, after=-math.inf):
    """Bitline differential in volts at the first SAE rise through VDD/2 after 'after'.

    Signed so that a correct read of 'bit' gives a positive value: a stored 1
    keeps BL high and discharges BLB.
    """
    if bit not in (0, 1):
        raise MeasureError(f"bit must be 0 or 1, not {bit!r}")
    return differential_at(time, bl, blb, first_crossing(time, sae, vdd / 2, "rise", after), bit)


def differential_at(time, bl, blb, moment, bit):
    """Bitline differential in volts at moment, signed as in differential_at_enable."""
    if bit not in (0, 1):
        raise MeasureError(f"bit must be 0 or 1, not {bit!r}")
    difference = value_at(time, bl, moment) - value_at(time, blb, moment)
    return difference if bit == 1 else -difference


def high_line_loss(time, bl, blb, bit, start, moment):
    """Fall in volts of the bitline that should stay high, from start to moment.

    A stored 1 keeps BL high. A line that rises over the interval gives a
    negative loss, which is returned as it is.
    """
    if bit not in (0, 1):
        raise MeasureError(f"bit must be 0 or 1, not {bit!r}")
    if not start < moment:
        raise MeasureError(f"the interval from {start:.4g} to {moment:.4g} is empty")
    high = bl if bit == 1 else blb
    return value_at(time, high, start) - value_at(time, high, moment)



# ----------------------------------------------------------------------------
#  Timing
# ----------------------------------------------------------------------------

def clock_to_q(time, clock, outputs, expected, vdd, after, before=math.inf):
    """Worst clock-to-Q delays in seconds, {'rise': ..., 'fall': ...}, at 50% of VDD.

    outputs maps a bit name to its waveform and expected maps it to 'rise',
    'fall' or 'hold'. The clock edge is the first rise after 'after'. A bit
    that should move and does not, or that moves the wrong way, raises.
    """
    edge = first_crossing(time, clock, vdd / 2, "rise", after)
    worst = {}
    for name, wave in outputs.items():
        want = expected[name]
        if want == "hold":
            moved = [t for way in ("rise", "fall") for t in crossings(time, wave, vdd / 2, way)
                     if edge <= t < before]
            if moved:
                raise MeasureError(f"{name} moved where it should hold")
            continue
        if want not in ("rise", "fall"):
            raise MeasureError(f"{name}: expected edge {want!r}")
        wrong = "fall" if want == "rise" else "rise"
        try:
            moment = first_crossing(time, wave, vdd / 2, want, edge, before)
        except MeasureError:
            raise MeasureError(f"{name} did not {want} after the clock edge at {edge:.4g}") from None
        if any(edge <= t < moment for t in crossings(time, wave, vdd / 2, wrong)):
            raise MeasureError(f"{name} moved the wrong way first")
        worst[want] = max(worst.get(want, 0.0), moment - edge)
    return worst
