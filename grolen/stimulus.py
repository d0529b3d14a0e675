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
CHANGE = HIGH + 0.3e-9    # inputs move 0.3 ns after the falling edge
EDGE = 100e-12            # 0 to 100% input edge
FIRST_EDGE = 30e-9        # control settles from power-up first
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


def checkerboard(word):
    """55 or AA (hex), alternating with the row and with the column select."""
    row, odd = word >> 1, word & 1
    return 0x55 if (row + odd) % 2 == 0 else 0xAA


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


# ----------------------------------------------------------------------------
#  Programs
# ----------------------------------------------------------------------------

GUARD_WORDS = (7, 10, 23, 30)


def alternating_order(first):
    """All words, ordered so that their checkerboard bytes alternate from 'first'.

    The byte is 55 (hex) where A1 equals A0, so each group of four words
    is taken as 0, 1, 3, 2 or as 1, 0, 2, 3.
    """
    group = (0, 1, 3, 2) if first == 0x55 else (1, 0, 2, 3)
    return [base + offset for base in range(0, WORDS, 4) for offset in group]


def function_program():
    """Checkerboard in, alternating read and inverse write, EN-low guard, read back.

    Every read expects the complement of the read before it, so a Q bit that
    fails to update is counted. The guard cases rewrite the inverse already
    stored, then hold EN low with WE high and the checkerboard on D right
    after that write and after a read of the word. A stale enable that lets
    either cycle through changes Q at the guard read or the word at the final
    read-back.
    """
    cycles = []
    for word in range(WORDS):
        cycles.append(Cycle(1, 1, word, checkerboard(word), label="fill"))

    for word in alternating_order(0xAA):
        cycles.append(Cycle(1, 0, word, 0, label="alternate"))
        cycles.append(Cycle(1, 1, word, checkerboard(word) ^ 0xFF, label="alternate"))

    for word in GUARD_WORDS:
        inverse = checkerboard(word) ^ 0xFF
        cycles.append(Cycle(1, 1, word, inverse, label="guard"))
        cycles.append(Cycle(0, 1, word, checkerboard(word), label="guard"))
        cycles.append(Cycle(1, 0, word, 0, label="guard"))
        cycles.append(Cycle(0, 1, word, checkerboard(word), label="guard"))

    for word in alternating_order(0x55):
        cycles.append(Cycle(1, 0, word, 0, label="readback"))
    return settle(cycles)


def settle(cycles):
    """Fill in what Q holds after each cycle: the last word read, from a model of the array."""
    memory = {}
    held = None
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


def read_program():
    """Worst bitline pattern, then rows 14 and 15 read in normal and margin mode."""
    cycles = []
    for row in range(16):
        data = WORST_EVEN_BITS if row < WORST_ROW else WORST_EVEN_BITS ^ 0xFF
        cycles.append(Cycle(1, 1, row << 1, data, label="fill"))
    for margin in (0, 1):
        cycles.append(Cycle(0, 0, 0, 0, margin, label="idle"))
        cycles.append(Cycle(1, 0, 14 << 1, 0, margin, label="row14"))
        cycles.append(Cycle(1, 0, 15 << 1, 0, margin, label="row15"))
    return settle(cycles)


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
            for index in range(len(cycles)):
                start = edge_time(index)
                level += [(start, 0), (start + EDGE, 1), (start + HIGH, 1), (start + HIGH + EDGE, 0)]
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


def spice(cycles, title, stop):
    lines = ["* " + "=" * 76, f"*  {title}", "* " + "=" * 76,
             "* Generated by grolen/stimulus.py; edit the generator, not this file.", ""]
    for pin, level in waveforms(cycles, stop).items():
        values = [f"{time * 1e9:.3f}n {'{vdd}' if value else '0'}" for time, value in level]
        rows = [" ".join(values[start:start + 8]) for start in range(0, len(values), 8)]
        lines.append(f"Vsrc_{pin.lower()} src_{pin.lower()} 0 PWL(")
        lines += [f"+ {row}" for row in rows] + ["+ )"]
        lines.append(f"Xdrv_{pin.lower()} {pin.lower()} src_{pin.lower()} vdd_bench 0 sg13g2_buf_2")
    lines.append(f".param t_stop={stop * 1e9:.3f}n")
    return "\n".join(lines) + "\n"


def stop_time(cycles):
    return edge_time(len(cycles)) + 1e-9


def main(folder="benches/stimulus"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    function = function_program()
    (folder / "function.spice").write_text(
        spice(function, "function.spice  Function bench stimulus", stop_time(function)))
    short = short_program()
    (folder / "function16.spice").write_text(
        spice(short, "function16.spice  Eight writes and reads, for timing", stop_time(short)))
    read = read_program()
    (folder / "read.spice").write_text(
        spice(read, "read.spice  Read bench stimulus", stop_time(read)))


if __name__ == "__main__":
    main(*sys.argv[1:])
