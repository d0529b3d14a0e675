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
    """Times at which signal crosses level, edge 'rise' or 'fall', linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal differ in length or hold under two points")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = signal[index], signal[index + 1]
    share = (level - start) / (end - start)
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, signal, level, edge, after=-math.inf, before=math.inf):
    found = [t for t in crossings(time, signal, level, edge) if after <= t < before]
    if not found:
        raise MeasureError(f"no {edge} through {level:.3g} between {after:.4g} and {before:.4g}")
    return found[0]


def value_at(time, signal, moment):
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"time {moment:.4g} lies outside the waveform")
    return float(np.interp(moment, time, signal))


# ----------------------------------------------------------------------------
#  Read static noise margin
# ----------------------------------------------------------------------------

def snm_butterfly(sweep, out_a, out_b):
    """Read SNM in volts from the two half-cell transfer curves (largest square).

    out_a is the BL-side node with the BLB-side node forced to sweep, and
    out_b the BLB-side node with the BL-side node forced to sweep. Each lobe
    is measured along the 45 degree diagonal of its largest square, and the
    smaller lobe is returned. A lobe that has closed gives zero or less.
    """
    sweep, out_a, out_b = (np.asarray(v, dtype=float) for v in (sweep, out_a, out_b))
    if not (sweep.shape == out_a.shape == out_b.shape) or sweep.size < 10:
        raise MeasureError("butterfly curves differ in length or hold under ten points")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("butterfly sweep is not strictly increasing")

    # both curves in the (BLB-side, BL-side) plane, rotated by 45 degrees
    first_x, first_y = sweep, out_a
    second_x, second_y = out_b, sweep
    root = math.sqrt(2.0)
    first_u, first_v = (first_x - first_y) / root, (first_x + first_y) / root
    second_u, second_v = (second_x - second_y) / root, (second_x + second_y) / root

    first_order = np.argsort(first_u)
    second_order = np.argsort(second_u)
    low = max(first_u.min(), second_u.min())
    high = min(first_u.max(), second_u.max())
    if high <= low:
        raise MeasureError("butterfly curves do not overlap")
    grid = np.linspace(low, high, 4001)
    first_on_grid = np.interp(grid, first_u[first_order], first_v[first_order])
    second_on_grid = np.interp(grid, second_u[second_order], second_v[second_order])
    gap = first_on_grid - second_on_grid

    upper_lobe = gap.max() / root
    lower_lobe = (-gap).max() / root
    return float(min(upper_lobe, lower_lobe))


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
    moment = first_crossing(time, sae, vdd / 2, "rise", after)
    difference = value_at(time, bl, moment) - value_at(time, blb, moment)
    return difference if bit == 1 else -difference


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
