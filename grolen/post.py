# ============================================================================
#  post.py  Figures of the benches from their waveform files
# ============================================================================
"""`python3 -m grolen.post BENCH` runs after a bench's deck in $SIGNOFF_DIR
and prints its figures as 'name = value' lines. Any failure exits non-zero."""

import os
import sys
from pathlib import Path

import numpy as np

from grolen import stimulus
from grolen.measure import (MeasureError, clock_to_q, crossings, differential_at,
                            first_crossing, high_line_loss, read_wrdata,
                            snm_butterfly, value_at, write_trip)

BITS = 8
Q_NAMES = stimulus.Q_NAMES


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise MeasureError("SIGNOFF_DIR is not set") from None


def show(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
#  Q checks
# ----------------------------------------------------------------------------

def check_clock(time, clock, cycles, vdd):
    """The simulated clock must have its edges where the program put them."""
    edges = crossings(time, clock, vdd / 2, "rise")
    if len(edges) != len(cycles):
        raise MeasureError(f"{len(edges)} clock edges, the program has {len(cycles)}")
    planned = np.array([stimulus.edge_time(index) for index in range(len(cycles))])
    late = np.abs(edges - planned).max()
    if late > 0.5e-9:
        raise MeasureError(f"a clock edge lies {late * 1e9:.2f} ns from its planned time")


def q_errors(time, waves, cycles, vdd):
    """Bits of Q that differ from the program's expectation, or sit between levels."""
    errors = 0
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        moment = stimulus.edge_time(index + 1) - stimulus.SAMPLE
        for bit in range(BITS):
            level = value_at(time, waves[Q_NAMES[bit]], moment)
            want = (cycle.expect >> bit) & 1
            if want and level < 0.7 * vdd or not want and level > 0.3 * vdd:
                errors += 1
    return errors


def average_power(time, current, start, end, vdd):
    if time[0] > start or time[-1] < end:
        raise MeasureError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"not the power window {start:.4g} to {end:.4g} s")
    window = (time >= start) & (time <= end)
    if window.sum() < 10:
        raise MeasureError("too few points in the power window")
    charge = np.trapezoid(current[window], time[window])
    return -charge / (time[window][-1] - time[window][0]) * vdd


def cycle_energy(time, current, indices, vdd):
    """Mean supply energy of the cycles at indices, each from its clock edge to the next."""
    energies = []
    for index in indices:
        start, end = stimulus.edge_time(index), stimulus.edge_time(index + 1)
        inside = (time > start) & (time < end)
        if inside.sum() < 2 or time[0] > start or time[-1] < end:
            raise MeasureError(f"too few points in the energy window of cycle {index}")
        moments = np.concatenate([[start], time[inside], [end]])
        energies.append(-np.trapezoid(np.interp(moments, time, current), moments) * vdd)
    if not energies:
        raise MeasureError("no cycles for the energy")
    return float(np.mean(energies))


# ----------------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------------

def clocked_run(name, cycles):
    """Waveforms of a whole-macro run, its clock checked and its Q errors printed."""
    vdd = supply()
    waves = read_wrdata(folder() / name, ["v(clk)", *Q_NAMES, "i(vmacro)"])
    time = waves["scale"]
    check_clock(time, waves["v(clk)"], cycles, vdd)
    show("bit_errors", q_errors(time, waves, cycles, vdd))
    return vdd, time, waves["i(vmacro)"]


def function():
    cycles = stimulus.function_program()
    vdd, time, current = clocked_run("function.txt", cycles)
    alternate = [index for index, cycle in enumerate(cycles) if cycle.label == "alternate"]
    start = stimulus.edge_time(alternate[0])
    end = stimulus.edge_time(alternate[-1] + 1)
    show("power_uw", average_power(time, current, start, end, vdd) * 1e6)
    reads = [index for index in alternate if not cycles[index].write]
    writes = [index for index in alternate if cycles[index].write]
    show("read_energy_pj", cycle_energy(time, current, reads, vdd) * 1e12)
    show("write_energy_pj", cycle_energy(time, current, writes, vdd) * 1e12)


def function16():
    cycles = stimulus.short_program()
    vdd, time, current = clocked_run("function16.txt", cycles)
    start, end = stimulus.edge_time(0), stimulus.edge_time(len(cycles))
    show("power_uw", average_power(time, current, start, end, vdd) * 1e6)


READ_EVENTS = (("wlen", "v(xmacro.wlen)", "rise"), ("decode", "v(xmacro.wlb15)", "fall"),
               ("wordline", "v(xmacro.xarray.wl15_16)", "rise"),
               ("replica", "v(xmacro.xarray.rwl_far)", "rise"), ("done", "v(xmacro.rdone)", "rise"),
               ("enable", "v(xmacro.sae)", "rise"), ("release", "v(xmacro.pre_n)", "rise"))


def read_events(time, waves, index, vdd):
    """50% crossing times of the read at cycle index, from its clock edge on."""
    edge = first_crossing(time, waves["v(clk)"], vdd / 2, "rise", stimulus.edge_time(index) - 0.2e-9)
    moments = {"clock": edge}
    for name, probe, way in READ_EVENTS:
        moments[name] = first_crossing(time, waves[probe], vdd / 2, way, edge)
    return moments


def sense_outputs(time, waves, moment, vdd):
    """{bit: (first output rise through VDD/2, separation by VDD/10)} after SAE."""
    result = {}
    for bit in range(BITS):
        so, sob = (np.asarray(waves[f"v(xmacro.{side}{bit})"]) for side in ("so", "sob"))
        rises = [t for wave in (so, sob) for t in crossings(time, wave, vdd / 2, "rise")
                 if moment <= t < moment + 2e-9]
        if not rises:
            raise MeasureError(f"neither amplifier output of bit {bit} rises after SAE")
        separated = first_crossing(time, np.abs(so - sob), vdd / 10, "rise", moment)
        result[bit] = (min(rises), separated)
    return result


def differentials(time, waves, moment, stored):
    """{bit: bitline differential at moment} of the read of 'stored'."""
    return {bit: differential_at(time, *(waves[name] for name in stimulus.bitline_names(bit)),
                                 moment, (stored >> bit) & 1)
            for bit in range(BITS)}


def high_losses(time, waves, moments, stored):
    """{bit: fall of the line that should stay high, precharge release to SAE}."""
    return {bit: high_line_loss(time, *(waves[name] for name in stimulus.bitline_names(bit)),
                                (stored >> bit) & 1, moments["release"], moments["enable"])
            for bit in range(BITS)}


def read():
    vdd = supply()
    cycles = stimulus.read_program()
    waves = read_wrdata(folder() / "read.txt", stimulus.READ_PROBES)
    time = waves["scale"]
    check_clock(time, waves["v(clk)"], cycles, vdd)
    show("read_errors", q_errors(time, waves, cycles, vdd))

    worst = [index for index, cycle in enumerate(cycles) if cycle.label == "row15"]
    normal, margin = worst
    previous = cycles[normal - 1].expect if normal else stimulus.READ_START_Q
    stored = cycles[normal].expect
    events = {index: read_events(time, waves, index, vdd) for index in worst}
    moments = events[normal]

    # access time, both output edges
    start = stimulus.edge_time(normal) - 0.2e-9
    expected = {}
    for bit in range(BITS):
        was, now = (previous >> bit) & 1, (stored >> bit) & 1
        expected[Q_NAMES[bit]] = "hold" if was == now else ("rise" if now else "fall")
    delays = clock_to_q(time, waves["v(clk)"], {name: waves[name] for name in Q_NAMES},
                        expected, vdd, start, stimulus.edge_time(normal + 1))
    for edge in ("rise", "fall"):
        if edge not in delays:
            raise MeasureError(f"the worst-pattern read has no {edge}ing Q")
        show("access_ns", delays[edge] * 1e9)

    # differential at SAE, each mode
    normal_mv = differentials(time, waves, moments["enable"], stored)
    margin_mv = differentials(time, waves, events[margin]["enable"], stored)
    show("bitline_mv", worst_value(normal_mv.values(), "min") * 1e3)
    show("bitline_mv", worst_value(normal_mv.values(), "max") * 1e3)
    show("margin_bitline_mv", worst_value(margin_mv.values(), "min") * 1e3)
    ratios = [margin_mv[bit] / normal_mv[bit] * 100 for bit in range(BITS)]
    show("margin_pct", worst_value(ratios, "min"))
    show("margin_pct", worst_value(ratios, "max"))

    # replica share: the differential at the trip over that at SAE
    for index, name in ((normal, ""), (margin, "_margin")):
        at_trip = differentials(time, waves, events[index]["done"], stored)
        at_enable = normal_mv if index == normal else margin_mv
        shares = [at_trip[bit] / at_enable[bit] for bit in range(BITS)]
        show(f"replica_share{name}", worst_value(shares, "min"))
        show(f"replica_share{name}", worst_value(shares, "max"))

    # leakage on the line that stays high, from precharge release to SAE:
    # the worst pattern less the same read with every cell holding row 15
    uniform = read_wrdata(folder() / "read_uniform.txt", stimulus.READ_PROBES)
    uniform_moments = read_events(uniform["scale"], uniform, normal, vdd)
    lost = high_losses(time, waves, moments, stored)
    lost_uniform = high_losses(uniform["scale"], uniform, uniform_moments, stored)
    show("leak_mv", worst_value([(lost[bit] - lost_uniform[bit]) * 1e3 for bit in range(BITS)], "max"))

    # stage times of the normal read, Q of the slowest bit
    outputs = sense_outputs(time, waves, moments["enable"], vdd)
    arrivals = {}
    for bit in range(BITS):
        if expected[Q_NAMES[bit]] != "hold":
            way = expected[Q_NAMES[bit]]
            arrivals[bit] = first_crossing(time, waves[Q_NAMES[bit]], vdd / 2, way, moments["clock"])
    if not arrivals:
        raise MeasureError("no Q moves in the worst-pattern read")
    slowest = max(arrivals, key=arrivals.get)
    stages = (("clk_wlen_ps", moments["clock"], moments["wlen"]),
              ("decode_ps", moments["wlen"], moments["decode"]),
              ("wordline_ps", moments["decode"], moments["wordline"]),
              ("wl_to_sae_ps", moments["wordline"], moments["enable"]),
              ("sense_ps", moments["enable"], outputs[slowest][0]),
              ("output_ps", outputs[slowest][0], arrivals[slowest]))
    for name, begin, end in stages:
        show(name, (end - begin) * 1e12)
    for index, name in ((normal, ""), (margin, "_margin")):
        show(f"replica{name}_ps", (events[index]["done"] - events[index]["replica"]) * 1e12)
        show(f"fix{name}_ps", (events[index]["enable"] - events[index]["done"]) * 1e12)
        show(f"wordline_lead{name}_ps", (events[index]["wordline"] - events[index]["replica"]) * 1e12)
    show("release_to_wordline_ps", (moments["wordline"] - moments["release"]) * 1e12)

    # the wordline closes with SAE, and the selected mux closes only after
    # every amplifier's outputs have separated by a tenth of VDD
    closed = first_crossing(time, waves["v(xmacro.xarray.wl15_16)"], vdd / 2, "fall", moments["enable"])
    show("wordline_close_ps", (closed - moments["enable"]) * 1e12)
    select = "v(xmacro.rsel0_n)"
    opened = stimulus.edge_time(normal)
    early = [t for t in crossings(time, waves[select], vdd / 2, "rise") if opened <= t < moments["enable"]]
    if early:
        raise MeasureError(f"the selected read mux closed {(moments['enable'] - early[0]) * 1e12:.0f} ps before SAE")
    mux = first_crossing(time, waves[select], vdd / 2, "rise", opened)
    separated = max(separation for _, separation in outputs.values())
    if mux < separated:
        raise MeasureError(f"the selected read mux closed {(separated - mux) * 1e12:.0f} ps before "
                           "the amplifier outputs separated by a tenth of VDD")
    show("mux_close_ps", (mux - moments["enable"]) * 1e12)
    show("mux_after_separation_ps", (mux - separated) * 1e12)

    # lowest bitline level of the normal read, and how far the precharged
    # bitlines rise above VDD before the wordline opens and after SAE
    names = [name for bit in range(BITS) for name in stimulus.bitline_names(bit)]
    cycle = (time >= opened) & (time <= stimulus.edge_time(normal + 1))
    before = (time >= opened) & (time <= moments["wordline"])
    after = (time >= moments["enable"]) & (time <= stimulus.edge_time(normal + 1))
    show("low_bitline_v", min(waves[name][cycle].min() for name in names))
    show("overshoot_mv", (max(waves[name][before].max() for name in names) - vdd) * 1e3)
    show("restore_overshoot_mv", (max(waves[name][after].max() for name in names) - vdd) * 1e3)


def worst_value(values, pick):
    """The smallest or largest of values; a pick other than 'min' or 'max' raises."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    raise MeasureError(f"unknown pick {pick!r}")


STARTUP_CASES = {"ramp_clk_low": False, "ramp_clk_high": False, "start_set": True,
                 "start_and_stop_set": True, "stop_set": True, "both_clear": True}
# Q0 after each read of the bench, which writes bit 0 of one word to 1,
# reads it, writes it to 0 and reads it again: (time after t_go, level).
# A forced case starts with the cell and Q at 0 and stops after the first
# read, so Q is checked before the first clock edge instead.
STARTUP_READS = ((24.5e-9, 1), (44.5e-9, 0))
STARTUP_FORCED_READS = ((4.5e-9, 0), (24.5e-9, 1))
STARTUP_Q = Q_NAMES[0]
RAMP = 1e-6
STRAY = ["v(xmacro.wl{})".format(row) for row in range(16)] + \
    ["v(xmacro.rwl)", "v(xmacro.sae)", "v(xmacro.wen)", "v(xmacro.wsel0)", "v(xmacro.wsel1)",
     "v(xmacro.pre_n)"]
BITLINES = ["v(xmacro.xarray.xcolumn0.bl_0)", "v(xmacro.xarray.xcolumn0.blb_0)",
            "v(xmacro.xarray.blp0)", "v(xmacro.xarray.blbp0)"]


def startup():
    """Idle 20 ns after the supply passes 90%, then writes and reads of bit 0."""
    vdd = supply()
    total = 0
    for case, forced in STARTUP_CASES.items():
        waves = read_wrdata(folder() / f"startup_{case}.txt",
                            ["v(vdd_macro)", STARTUP_Q, *STRAY, *BITLINES])
        time = waves["scale"]
        ready = 0.0 if forced else 0.9 * RAMP
        check = ready + 20e-9

        # the supply is still ramping at the check, so bitlines are held to
        # its level then, not to the final one
        now = value_at(time, waves["v(vdd_macro)"], check)
        errors = sum(value_at(time, waves[name], check) > 0.1 * vdd for name in STRAY)
        errors += sum(value_at(time, waves[name], check) < now - 0.1 for name in BITLINES)
        start = 25e-9 if forced else RAMP + 5e-9
        for moment, want in STARTUP_FORCED_READS if forced else STARTUP_READS:
            level = value_at(time, waves[STARTUP_Q], start + moment)
            errors += bool(want and level < 0.7 * vdd or not want and level > 0.3 * vdd)
        print(f"startup case {case}: {errors} errors")
        total += errors
    show("errors", total)


def snm():
    curves = read_wrdata(folder() / "butterfly.txt", ["v(out_a)", "v(out_b)"])
    show("read_snm_mv", snm_butterfly(curves["scale"], curves["v(out_a)"], curves["v(out_b)"]) * 1e3)


def write_margin():
    """Worst of the two write directions of one cell, in percent of VDD."""
    vdd = supply()
    levels = {}
    for line, high, low in (("bl", "v(xcell.q)", "v(xcell.qb)"), ("blb", "v(xcell.qb)", "v(xcell.q)")):
        sweep = read_wrdata(folder() / f"write_{line}.txt", [f"v({line})", high, low])
        levels[line] = write_trip(sweep[f"v({line})"], sweep[high], sweep[low])
        show(f"{line}_margin_pct", levels[line] / vdd * 100)
    show("margin_pct", worst_value(levels.values(), "min") / vdd * 100)


def check_operating_point(text):
    """A transient deck must start from a converged operating point.

    When the operating point fails, ngspice falls back to a transient one and
    goes on, which can leave the control's latches unsettled.
    """
    if "no. of data rows" not in text.lower():
        raise MeasureError("the simulator log holds no finished analysis")
    for line in text.splitlines():
        if "transient op" in line.lower():
            raise MeasureError(f"the operating point failed: {line.strip()}")


def write_time():
    path = folder() / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator log")
    check_operating_point(path.read_text(errors="replace"))


BENCHES = {"function": function, "function16": function16, "read": read, "startup": startup, "snm": snm,
           "write_margin": write_margin, "write_time": write_time}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m grolen.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except MeasureError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
