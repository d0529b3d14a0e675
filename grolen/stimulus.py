# ============================================================================
#  stimulus.py  Cycle programs and PWL stimulus for the benches
# ============================================================================
"""Access sequences of the whole-macro benches and their PWL sources.

`python3 -m grolen.stimulus [folder]` writes benches/stimulus/*.spice. The
post scripts rebuild the same programs to know what each read must return.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

PERIOD = 10e-9            # 100 MHz
HIGH = 1.5e-9             # clock high phase
HELD = PERIOD - 1.5e-9    # clock high phase of a held-clock cycle
CHANGE = HIGH + 0.3e-9    # inputs move 0.3 ns after a normal falling edge
EDGE = 100e-12            # 0 to 100% input edge
FIRST_EDGE = 5e-9         # the benches start from an operating point
SAMPLE = 0.5e-9           # Q is sampled this long before the next edge

WORDS = 32
PINS = ["CLK", "EN", "WE", "MARGIN", "A4", "A3", "A2", "A1", "A0",
        "D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0"]


@dataclass
class Cycle:
    enable: int
    write: int
    address: int
    data: int
    margin: int = 0
    expect: int | None = None     # Q after this cycle, where it is checked
    label: str = ""
    high: float = HIGH


def checkerboard(word):
    """55 or AA (hex), alternating with the row and with the column select."""
    row, odd = word >> 1, word & 1
    return 0x55 if (row + odd) % 2 == 0 else 0xAA


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


# ----------------------------------------------------------------------------
#  Programs
# ----------------------------------------------------------------------------

def alternating_order(first):
    """All words, ordered so that their checkerboard bytes alternate from 'first'.

    The byte is 55 (hex) where A1 equals A0, so each group of four words
    is taken as 0, 1, 3, 2 or as 1, 0, 2, 3.
    """
    group = (0, 1, 3, 2) if first == 0x55 else (1, 0, 2, 3)
    return [base + offset for base in range(0, WORDS, 4) for offset in group]


def function_program():
    """Checkerboard, alternating read and inverse write, read-back, EN-low and held clocks.

    Every read expects the complement of the read before it, so a Q bit that
    fails to update is counted. Two cycles hold EN low with WE high and the
    checkerboard on D, where the word holds its inverse: one right after the
    last inverse write, at the address just written, and one right after the
    first read-back, at the address read next. A stale enable that lets
    either through is caught by a read-back. The last fill write and the
    first read-back hold the clock high for most of the cycle, with the
    inputs moving while it is high, and each is followed by an access that
    needs the control back at idle. The 64 alternating cycles stay together
    for the power window.
    """
    cycles = []
    for word in range(WORDS):
        cycles.append(Cycle(1, 1, word, checkerboard(word), label="fill"))
    cycles[-1].high = HELD

    for word in alternating_order(0xAA):
        cycles.append(Cycle(1, 0, word, 0, label="alternate"))
        cycles.append(Cycle(1, 1, word, checkerboard(word) ^ 0xFF, label="alternate"))

    last = cycles[-1].address
    first, second, *rest = alternating_order(0x55)
    cycles.append(Cycle(0, 1, last, checkerboard(last), label="guard"))
    cycles.append(Cycle(1, 0, first, 0, label="readback", high=HELD))
    cycles.append(Cycle(0, 1, second, checkerboard(second), label="guard"))
    for word in (second, *rest):
        cycles.append(Cycle(1, 0, word, 0, label="readback"))
    return settle(cycles)


def settle(cycles, preload=None, held=None):
    """Fill in what Q holds after each cycle: the last word read, from a model of the array."""
    memory = dict(preload or {})

    for cycle in cycles:
        if cycle.enable and cycle.write:
            memory[cycle.address] = cycle.data
        elif cycle.enable:
            held = memory[cycle.address]
        cycle.expect = held
    return cycles


def short_program():
    """Eight checkerboard writes and their reads, for timing a whole-macro run."""
    cycles = [Cycle(1, 1, word, checkerboard(word), label="fill") for word in range(8)]
    cycles += [Cycle(1, 0, word, 0, label="readback") for word in range(8)]
    return settle(cycles)


WORST_ROW = 15
WORST_EVEN_BITS = 0x55    # rows 0 to 14 of the even columns; row 15 holds AA


def worst_pattern():
    """Every bit of row 15 of the even columns sees 15 cells holding the opposite value."""
    memory = {}
    for word in range(WORDS):
        row, odd = word >> 1, word & 1
        if odd:
            memory[word] = checkerboard(word)
        else:
            memory[word] = WORST_EVEN_BITS if row < WORST_ROW else WORST_EVEN_BITS ^ 0xFF
    return memory


def uniform_pattern():
    """Every even-column cell holds the value of row 15, so no cell leaks against the read."""
    memory = worst_pattern()
    for row in range(16):
        memory[row << 1] = WORST_EVEN_BITS ^ 0xFF
    return memory


READ_START_Q = WORST_EVEN_BITS    # Q holds row 14, so the row 15 read moves every bit


def read_program():
    """Row 15 read from the preloaded worst pattern, in normal and then margin mode."""
    cycles = [Cycle(1, 0, 15 << 1, 0, margin, label="row15") for margin in (0, 1)]
    return settle(cycles, worst_pattern(), READ_START_Q)


# ----------------------------------------------------------------------------
#  Initial state
# ----------------------------------------------------------------------------
# .ic lines for every cell, register and latch, held during the operating
# point and released at the start of the transient, so no bistable node
# starts from its metastable point.

REGISTERS = ["a4", "a3", "a2", "a1", "a0", "we", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]


def level(value):
    return "{vdd}" if value else "0"


def initial_state(memory, q_word=0, switch=None, bits=range(8)):
    """.ic lines: the cells hold memory, Q holds q_word, registers hold 0, control idle.

    With switch, a parameter name, each even-column cell whose value differs
    between memory and switch[1] takes a brace expression that picks the
    second pattern when the parameter is 1 (alterparam and reset). Only the
    cells, data registers and latches of 'bits' are set.
    """
    lines = []
    for word in range(WORDS):
        row, odd = word >> 1, word & 1
        for bit in bits:
            value = (memory[word] >> bit) & 1
            # the drawn column is simulated extracted and flat, so its
            # storage nodes are named xcellR_q there
            if odd:
                node = f"xmacro.xarray.xpartner{bit}.xstack.xcell{row}."
            else:
                node = f"xmacro.xarray.xcolumn{bit}.xcell{row}_"
            if switch and ((switch[1][word] >> bit) & 1) != value:
                name = switch[0]
                q = f"{{{name} > 0.5 ? {'0' if value else 'vdd'} : {'vdd' if value else '0'}}}"
                qb = f"{{{name} > 0.5 ? {'vdd' if value else '0'} : {'0' if value else 'vdd'}}}"
            else:
                q, qb = level(value), level(not value)
            lines.append(f".ic v({node}q)={q} v({node}qb)={qb}")
    for name in REGISTERS:
        if name[0] == "d" and int(name[1:]) not in bits:
            continue
        lines.append(f".ic v(xmacro.xreg_{name}.s1)={{vdd}} v(xmacro.xreg_{name}.s2)=0")
    for bit in bits:
        value = (q_word >> bit) & 1
        lines.append(f".ic v(xmacro.xlatch{bit}.y)={level(not value)} v(xmacro.xlatch{bit}.x)={level(value)}")
    lines.append(".ic v(xmacro.xcontrol.start_set)=0 v(xmacro.xcontrol.start_b)={vdd}")
    lines.append(".ic v(xmacro.xcontrol.stop)=0 v(xmacro.xcontrol.stop_b)={vdd}")
    return lines


# ----------------------------------------------------------------------------
#  PWL writer
# ----------------------------------------------------------------------------

def pin_levels(cycle, pin):
    if pin == "EN":
        return cycle.enable
    if pin == "WE":
        return cycle.write
    if pin == "MARGIN":
        return cycle.margin
    if pin[0] == "A":
        return (cycle.address >> int(pin[1])) & 1
    return (cycle.data >> int(pin[1])) & 1


def waveforms(cycles, stop):
    """{pin: [(time, level)]} with the clock stopped after the last cycle."""
    points = {pin: [] for pin in PINS}
    for pin in PINS:
        if pin == "CLK":
            level = [(0.0, 0)]
            for index, cycle in enumerate(cycles):
                start, fall = edge_time(index), edge_time(index) + cycle.high
                level += [(start, 0), (start + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
            points[pin] = level
            continue
        current = pin_levels(cycles[0], pin) if cycles else 0
        level = [(0.0, current)]
        for index, cycle in enumerate(cycles[1:], start=1):
            new = pin_levels(cycle, pin)
            if new != current:
                moment = edge_time(index - 1) + CHANGE
                level += [(moment, current), (moment + EDGE, new)]
                current = new
        points[pin] = level
    for pin in PINS:
        points[pin].append((stop, points[pin][-1][1]))
    return points


def spice(cycles, title, stop, state=()):
    lines = ["* " + "=" * 76, f"*  {title}", "* " + "=" * 76,
             "* Generated by grolen/stimulus.py; edit the generator, not this file.", ""]
    lines += list(state)
    for pin, level in waveforms(cycles, stop).items():
        values = [f"{time * 1e9:.3f}n {'{vdd}' if value else '0'}" for time, value in level]
        rows = [" ".join(values[start:start + 8]) for start in range(0, len(values), 8)]
        lines.append(f"Vsrc_{pin.lower()} src_{pin.lower()} 0 PWL(")
        lines += [f"+ {row}" for row in rows] + ["+ )"]
        lines.append(f"Xdrv_{pin.lower()} {pin.lower()} src_{pin.lower()} vdd_bench 0 sg13g2_buf_2")
    lines.append(f".param t_stop={stop * 1e9:.3f}n")
    return "\n".join(lines) + "\n"


# Wordline rise and slowest Q after the clock edge of the row 15 read, in ns,
# at the fastest and slowest corner and temperature (read bench, schematic
# macro). The step marks run from before the earliest wordline to after the
# latest Q, so every corner has its whole read under them.
READ_EVENTS = {"ff -40": (0.35, 0.78), "ff 125": (0.39, 0.88), "tt -40": (0.51, 1.16),
               "tt 125": (0.54, 1.25), "ss -40": (0.83, 1.92), "ss 125": (0.83, 1.95)}
SENSE_WINDOW = (min(wordline for wordline, _ in READ_EVENTS.values()) * 1e-9 - 0.15e-9,
                max(q for _, q in READ_EVENTS.values()) * 1e-9 + 0.1e-9)
SENSE_MARK = 20e-12


def step_marks(cycles, labels):
    """A PWL source with a corner every 20 ps through each read's sense window.

    ngspice puts a breakpoint at every corner of a PWL source and cuts the
    step after each one to a tenth of the spacing, so steps stay near 5 ps
    where the differential is taken and are free elsewhere. The source drives
    only a resistor and touches no node of the macro.
    """
    times = []
    for index, cycle in enumerate(cycles):
        if cycle.label in labels:
            start, end = (edge_time(index) + offset for offset in SENSE_WINDOW)
            count = int(round((end - start) / SENSE_MARK))
            times += [start + step * SENSE_MARK for step in range(count + 1)]
    values = [f"{time * 1e9:.3f}n {index % 2}m" for index, time in enumerate(times)]
    rows = [" ".join(values[start:start + 8]) for start in range(0, len(values), 8)]
    return ["Vstep step 0 PWL(0 0"] + [f"+ {row}" for row in rows] + ["+ )", "Rstep step 0 1meg"]


def bitline_names(bit):
    column = f"xmacro.xarray.xcolumn{bit}"
    return f"v({column}.bl_0)", f"v({column}.blb_0)"


Q_NAMES = [f"v(q{bit})" for bit in range(8)]
SENSE_NAMES = [f"v(xmacro.{side}{bit})" for bit in range(8) for side in ("so", "sob")]
READ_PROBES = ["v(clk)", *Q_NAMES, "v(xmacro.wlen)", "v(xmacro.wlb15)", "v(xmacro.xarray.wl15_16)",
               "v(xmacro.xarray.rwl_far)", "v(xmacro.xarray.rbl)", "v(xmacro.rdone)", "v(xmacro.sae)",
               "v(xmacro.pre_n)", "v(xmacro.rsel0_n)", "v(xmacro.rsel1_n)", *SENSE_NAMES,
               *[name for bit in range(8) for name in bitline_names(bit)]]


def read_control(stop_uniform):
    """Normal run, then the row 15 read again with no cell leaking against it."""
    rows = [" ".join(READ_PROBES[start:start + 4]) for start in range(0, len(READ_PROBES), 4)]
    return [".control", "set wr_singlescale", "set wr_vecnames",
            "set probes = ( " + rows[0]] + [f"+ {row}" for row in rows[1:]] + ["+ )",
            "save $probes", "run", "rusage traniter tranpoints", "wrdata read.txt $probes",
            "alterparam uniform=1", "reset", f"tran 0.2n {stop_uniform * 1e9:.3f}n",
            "rusage traniter tranpoints", "wrdata read_uniform.txt $probes", ".endc"]


def stop_time(cycles):
    return edge_time(len(cycles)) + 1e-9


def main(folder="benches/stimulus"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = {word: checkerboard(word) ^ 0xFF for word in range(WORDS)}
    function = function_program()
    (folder / "function.spice").write_text(
        spice(function, "function.spice  Function bench stimulus", stop_time(function),
              initial_state(start)))
    short = short_program()
    (folder / "function16.spice").write_text(
        spice(short, "function16.spice  Eight writes and reads, for timing", stop_time(short),
              initial_state(start)))
    forced = [line.replace("{vdd}", "{forced*vdd}") for line in initial_state(start, bits=(0,))
              if "xcontrol" not in line]
    (folder / "startup.spice").write_text("\n".join(forced) + "\n")
    (folder / "standby.spice").write_text(
        "\n".join(initial_state({word: checkerboard(word) for word in range(WORDS)})) + "\n")
    read = read_program()
    state = initial_state(worst_pattern(), READ_START_Q, ("uniform", uniform_pattern()))
    (folder / "read.spice").write_text(
        spice(read, "read.spice  Read bench stimulus", stop_time(read), state)
        + "\n".join(step_marks(read, ("row15",)) + read_control(edge_time(1))) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
