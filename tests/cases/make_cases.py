# ============================================================================
#  make_cases.py  Writes the synthetic waveform cases of the post tests
# ============================================================================
"""`python3 tests/cases/make_cases.py` rewrites the function16_*.txt files
beside it, in the ngspice wrdata layout that the function16 deck writes.
Every signal is piecewise linear and each of its corners is a row, so
integrals and crossings taken from the files are exact. The runs of the
function, read and startup benches are built by the tests into their own
folders instead."""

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
    """wrdata text of one startup run: supply, control nets, bitlines and Q0.

    The supply ramps over RAMP unless the case starts from forced latches.
    Q0 takes each level of the case's reads in post 4.5 ns before it is
    sampled, and the run stops where the bench stops it.
    faults maps a column name to a constant level that replaces its own.
    """
    faults = faults or {}
    ramp = 1e-9 if forced else post.RAMP
    start = 25e-9 if forced else post.RAMP + 5e-9
    stop = start + (25e-9 if forced else 45e-9)
    reads = post.STARTUP_FORCED_READS if forced else post.STARTUP_READS
    moments = [start + moment - 4.5e-9 for moment, _ in reads]
    corners = [time + offset for time in moments for offset in (0.0, Q_EDGE)]
    times = np.union1d([0.0, ramp, stop, *corners], np.linspace(0.0, stop, 41))
    supply = np.interp(times, [0.0, ramp], [0.0, VDD])
    columns = {"v(vdd_macro)": supply}
    for name in post.STRAY:
        columns[name] = np.zeros_like(times)
    for name in post.BITLINES:
        columns[name] = supply
    levels = [0.0] + [VDD * want for _, want in reads]
    q_times = [0.0] + corners
    q_levels = [0.0] + [level for index in range(1, len(levels)) for level in levels[index - 1:index + 1]]
    columns[post.STARTUP_Q] = np.interp(times, q_times, q_levels)
    for name, level in faults.items():
        if name not in columns:
            raise KeyError(f"no startup column {name}")
        columns[name] = np.full_like(times, level)

    header = ["time", *columns]
    rows = [" ".join(header)]
    rows += [" ".join(f"{value:.12e}" for value in row)
             for row in zip(times, *columns.values())]
    return "\n".join(rows) + "\n"


def pulse(rise, fall):
    """Corners of a VDD pulse whose edges cross VDD/2 at 'rise' and 'fall'."""
    return [(rise - Q_EDGE / 2, 0.0), (rise + Q_EDGE / 2, VDD),
            (fall - Q_EDGE / 2, VDD), (fall + Q_EDGE / 2, 0.0)]


# 50% crossings after the clock edge of each row 15 read (normal, margin)
READ_TIMING = ({"wlen": 0.30e-9, "release": 0.32e-9, "decode": 0.45e-9, "replica": 0.50e-9,
                "wordline": 0.60e-9, "done": 1.20e-9, "enable": 1.50e-9},
               {"wlen": 0.30e-9, "release": 0.32e-9, "decode": 0.45e-9, "replica": 0.50e-9,
                "wordline": 0.60e-9, "done": 1.10e-9, "enable": 1.25e-9})
WORDLINE_CLOSE = 0.15e-9    # after SAE
MUX_CLOSE = 0.08e-9         # after SAE, selected column (rsel0_n)
PRECHARGE = 5e-9            # after the clock edge
TRIP_DROP = 0.4             # replica bitline fall at the trip
SENSE = 0.07e-9             # amplifier output rise after SAE, unless given


def low_pulse(fall, rise):
    """Corners of a line at VDD that falls through VDD/2 at 'fall' and rises at 'rise'."""
    return [(time, VDD - level) for time, level in pulse(fall, rise)]


def read_case(differential, access=None, floor=None, overshoot=None, timing=READ_TIMING,
              mux_glitch=False, restore_overshoot=None, sag=None, sense=None):
    """wrdata text of the row 15 reads of the read bench, one for each entry of differential.

    differential holds, for each read, {bit: bitline differential at SAE}.
    access maps a bit to its clock-to-Q delay in the first read, floor to
    the level its falling bitline reaches before precharge, overshoot to how
    far its high bitline rises above VDD before the wordline opens, and
    restore_overshoot to how far it rises as precharge resumes. sag maps a
    bit to the fall of its high line from precharge release to SAE in the
    first read, and sense to its amplifier output delay after SAE. With
    mux_glitch, rsel0_n pulses high before SAE in the first read.
    """
    cycles = stimulus.read_program()[:len(differential)]
    stop = stimulus.stop_time(cycles)
    floor = floor or {}
    overshoot = overshoot or {}
    sag = sag or {}
    sense = sense or {}
    names = ("wlen", "decode", "wordline", "replica", "done", "enable", "select", "release", "rbl")
    rise = {name: [] for name in names}
    signals = {"v(clk)": clock_points(cycles, stop)}

    # control, one pulse of each per read
    for number, moments in enumerate(timing[:len(cycles)]):
        edge = stimulus.edge_time(number) + stimulus.EDGE / 2
        enable = edge + moments["enable"]
        closed = enable + WORDLINE_CLOSE
        rise["wlen"] += pulse(edge + moments["wlen"], closed - 0.1e-9)
        rise["decode"] += low_pulse(edge + moments["decode"], closed - 0.05e-9)
        rise["wordline"] += pulse(edge + moments["wordline"], closed)
        rise["replica"] += pulse(edge + moments["replica"], closed)
        rise["done"] += pulse(edge + moments["done"], edge + 4e-9)
        rise["enable"] += pulse(enable, edge + 4e-9)
        rise["release"] += pulse(edge + moments["release"], edge + PRECHARGE)
        if mux_glitch and number == 0:
            rise["select"] += pulse(edge + 1.0e-9, edge + 1.1e-9)
        rise["select"] += pulse(enable + MUX_CLOSE, edge + 4e-9)
        # replica bitline: straight from the replica wordline through the trip
        start, trip = edge + moments["replica"], edge + moments["done"]
        slope = TRIP_DROP / (trip - start)
        rise["rbl"] += [(start, VDD), (trip, VDD - TRIP_DROP),
                        (trip + (VDD - TRIP_DROP) / slope, 0.0), (edge + PRECHARGE, 0.0),
                        (edge + PRECHARGE + 0.4e-9, VDD)]
    for name, probe in (("wlen", "v(xmacro.wlen)"), ("wordline", "v(xmacro.xarray.wl15_16)"),
                        ("replica", "v(xmacro.xarray.rwl_far)"), ("done", "v(xmacro.rdone)"),
                        ("enable", "v(xmacro.sae)"), ("select", "v(xmacro.rsel0_n)"),
                        ("release", "v(xmacro.pre_n)")):
        signals[probe] = [(0.0, 0.0)] + rise[name]
    signals["v(xmacro.wlb15)"] = [(0.0, VDD)] + rise["decode"]
    signals["v(xmacro.xarray.rbl)"] = [(0.0, VDD)] + rise["rbl"]
    signals["v(xmacro.rsel1_n)"] = [(0.0, 0.0)]

    # Q moves from the row 14 word to the row 15 word in the first read
    for bit in range(BITS):
        was = VDD * ((stimulus.READ_START_Q >> bit) & 1)
        now = VDD * ((cycles[0].expect >> bit) & 1)
        points = [(0.0, was)]
        if was != now:
            moment = stimulus.edge_time(0) + stimulus.EDGE / 2 + (access or {}).get(bit, 2e-9)
            points += [(moment - Q_EDGE / 2, was), (moment + Q_EDGE / 2, now)]
        signals[f"v(q{bit})"] = points

    # amplifier outputs: the one of the read value rises after SAE
    for bit in range(BITS):
        high, low = [(0.0, 0.0)], [(0.0, 0.0)]
        for number, moments in enumerate(timing[:len(cycles)]):
            edge = stimulus.edge_time(number) + stimulus.EDGE / 2
            high += pulse(edge + moments["enable"] + sense.get(bit, SENSE), edge + 4e-9)
        one = (cycles[0].expect >> bit) & 1
        signals[f"v(xmacro.so{bit})"], signals[f"v(xmacro.sob{bit})"] = (high, low) if one else (low, high)

    # bitlines: the low line linear from wordline rise to SAE, then on to
    # the floor; the high line sags from precharge release to SAE
    for bit in range(BITS):
        high, low = [(0.0, VDD)], [(0.0, VDD)]
        for number, moments in enumerate(timing[:len(cycles)]):
            edge = stimulus.edge_time(number) + stimulus.EDGE / 2
            opened, enable = edge + moments["wordline"], edge + moments["enable"]
            released = edge + moments["release"]
            bottom = floor.get(bit, 0.4) if number == 0 else 0.4
            above = overshoot.get(bit, 0.0) if number == 0 else 0.0
            restore = (restore_overshoot or {}).get(bit, 0.0) if number == 0 else 0.0
            loss = sag.get(bit, 0.0) if number == 0 else 0.0
            between = released + 0.5 * (opened - released)
            high += [(released, VDD), (between, VDD + above), (opened, VDD - loss * (opened - released) / (enable - released)),
                     (enable, VDD - loss), (edge + PRECHARGE, VDD - loss),
                     (edge + PRECHARGE + 0.2e-9, VDD + restore), (edge + PRECHARGE + 0.4e-9, VDD)]
            low += [(opened, VDD), (enable, VDD - loss - differential[number][bit]),
                    (enable + 0.5e-9, bottom), (edge + PRECHARGE, bottom),
                    (edge + PRECHARGE + 0.4e-9, VDD)]
        bl, blb = stimulus.bitline_names(bit)
        one = (cycles[0].expect >> bit) & 1
        signals[bl], signals[blb] = (high, low) if one else (low, high)

    for points in signals.values():
        points.append((stop, points[-1][1]))
    missing = set(stimulus.READ_PROBES) - set(signals)
    if missing:
        raise KeyError(f"no signal for {sorted(missing)}")
    corners = sorted({time for points in signals.values() for time, _ in points})
    header = ["time", *signals]
    rows = [" ".join(header)]
    columns = [np.interp(corners, *zip(*signals[name])) for name in header[1:]]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(corners, *columns)]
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
