# ============================================================================
#  make_cases.py  Writes the synthetic waveform cases of the post tests
# ============================================================================
"""`python3 tests/cases/make_cases.py` rewrites the function16_*.txt files
beside it, in the ngspice wrdata layout that the function16 deck writes.
Every signal is piecewise linear and each of its corners is a row, so
integrals and crossings taken from the files are exact. The larger runs
(function, startup) are built by the tests into their own folders."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from grolen import post, stimulus  # noqa: E402

VDD = 1.2
BITS = 8
ACCESS = 3e-9             # Q moves this long after the read's clock edge
Q_EDGE = 100e-12
PULSE = 5e-9              # supply current flows for this long from each edge
PULSE_EDGE = 10e-12
PULSE_CURRENT = -2e-3     # into the macro, as ngspice signs a supply
HEADER = ["time", "v(clk)", *[f"v(q{bit})" for bit in reversed(range(BITS))], "i(vmacro)"]


# ----------------------------------------------------------------------------
#  Signals
# ----------------------------------------------------------------------------

def clock_points(cycles, stop, skip=()):
    """Clock corners from the stimulus writer, with the pulses of 'skip' left out."""
    points = stimulus.waveforms(cycles, stop)["CLK"]
    kept = []
    for time, level in points:
        start = [stimulus.edge_time(index) for index in skip]
        if any(edge <= time <= edge + stimulus.HIGH + stimulus.EDGE for edge in start):
            continue
        kept.append((time, level * VDD))
    return kept


def q_points(cycles, bit, faults):
    """Q bit after each read, ACCESS after its edge; faults maps (cycle, bit) to a level."""
    level = 0.0
    points = [(0.0, level)]
    for index, cycle in enumerate(cycles):
        if not (cycle.enable and not cycle.write):
            continue
        new = VDD * ((cycle.expect >> bit) & 1)
        new = faults.get((index, bit), new)
        if new != level:
            moment = stimulus.edge_time(index) + ACCESS
            points += [(moment, level), (moment + Q_EDGE, new)]
            level = new
    return points


def current_points(cycles, currents=None):
    """A square pulse of PULSE_CURRENT, or of currents[index], from each clock edge."""
    points = [(0.0, 0.0)]
    for index in range(len(cycles)):
        start = stimulus.edge_time(index)
        amount = PULSE_CURRENT if currents is None else currents[index]
        points += [(start, 0.0), (start + PULSE_EDGE, amount),
                   (start + PULSE, amount), (start + PULSE + PULSE_EDGE, 0.0)]

    # a corner on the edge after the last cycle, where the power window ends
    points.append((stimulus.edge_time(len(cycles)), 0.0))
    return points


# ----------------------------------------------------------------------------
#  Files
# ----------------------------------------------------------------------------

def clocked_case(cycles, faults=None, skip=(), currents=None):
    """wrdata text of a whole-macro run of 'cycles'."""
    faults = faults or {}
    stop = stimulus.stop_time(cycles)
    signals = {"v(clk)": clock_points(cycles, stop, skip),
               "i(vmacro)": current_points(cycles, currents)}
    for bit in range(BITS):
        signals[f"v(q{bit})"] = q_points(cycles, bit, faults)
    for points in signals.values():
        points.append((stop, points[-1][1]))

    corners = sorted({time for points in signals.values() for time, _ in points})
    columns = [np.array(corners)]
    for name in HEADER[1:]:
        times, values = zip(*signals[name])
        columns.append(np.interp(corners, times, values))
    rows = [" ".join(HEADER)]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    return "\n".join(rows) + "\n"


def startup_case(forced, faults=None):
    """wrdata text of one startup run: supply, control nets, bitlines and Q.

    The supply ramps over RAMP unless the case starts from forced latches.
    faults maps a column name to a constant level that replaces its own.
    """
    faults = faults or {}
    ramp = 1e-9 if forced else post.RAMP
    start = 25e-9 if forced else post.RAMP + 5e-9
    stop = start + 30e-9
    written = start + 20e-9
    times = np.union1d([0.0, ramp, written, written + Q_EDGE, stop],
                       np.linspace(0.0, stop, 41))
    supply = np.interp(times, [0.0, ramp], [0.0, VDD])
    columns = {"v(vdd_macro)": supply}
    for name in post.STRAY:
        columns[name] = np.zeros_like(times)
    for name in post.BITLINES:
        columns[name] = supply
    for bit in range(BITS):
        level = VDD * ((post.STARTUP_WORD >> bit) & 1)
        columns[f"v(q{bit})"] = np.interp(times, [written, written + Q_EDGE], [0.0, level])
    for name, level in faults.items():
        if name not in columns:
            raise KeyError(f"no startup column {name}")
        columns[name] = np.full_like(times, level)

    header = ["time", *columns]
    rows = [" ".join(header)]
    rows += [" ".join(f"{value:.12e}" for value in row)
             for row in zip(times, *columns.values())]
    return "\n".join(rows) + "\n"


def read_index(cycles, word):
    return next(index for index, cycle in enumerate(cycles)
                if cycle.enable and not cycle.write and cycle.address == word)


def cases():
    cycles = stimulus.short_program()
    word3 = read_index(cycles, 3)          # expects 55 (hex)
    return {
        "function16_clean.txt": clocked_case(cycles),
        "function16_wrong_bit.txt": clocked_case(cycles, {(word3, 5): VDD}),
        "function16_mid_level.txt": clocked_case(cycles, {(word3, 2): 0.5 * VDD}),
        "function16_missing_edge.txt": clocked_case(cycles, skip=(5,)),
    }


def main():
    folder = Path(__file__).resolve().parent
    for name, text in cases().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main()
