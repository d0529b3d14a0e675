# ============================================================================
#  test_stimulus.py  Tests of the function bench program
# ============================================================================

import pytest

from grolen.stimulus import (CHANGE, EDGE, HELD, HIGH, PERIOD, WORDS, Cycle, checkerboard,
                             edge_time, function_program, waveforms)

PROGRAM = function_program()


def replay(cycles):
    """(cycle, stored word before it) for every cycle, from a model of the array."""
    memory = {}
    for cycle in cycles:
        yield cycle, memory.get(cycle.address)
        if cycle.enable and cycle.write:
            memory[cycle.address] = cycle.data


def reads(cycles):
    return [cycle for cycle in cycles if cycle.enable and not cycle.write]


def test_checkerboard_bytes():
    assert [checkerboard(word) for word in range(4)] == [0x55, 0xAA, 0xAA, 0x55]
    assert checkerboard(31) == 0x55


def test_program_length():
    # 32 writes, 32 read and write pairs, 32 reads and two EN-low cycles
    assert len(PROGRAM) == 128 + 2
    assert sum(cycle.enable for cycle in PROGRAM) == 128


def test_fill_writes_the_checkerboard():
    fill = PROGRAM[:WORDS]
    assert [(cycle.enable, cycle.write) for cycle in fill] == [(1, 1)] * WORDS
    assert sorted(cycle.address for cycle in fill) == list(range(WORDS))
    assert all(cycle.data == checkerboard(cycle.address) for cycle in fill)


def test_every_read_expects_the_stored_word():
    checked = 0
    for cycle, stored in replay(PROGRAM):
        if cycle.enable and not cycle.write:
            assert stored is not None
            assert cycle.expect == stored
            checked += 1
    assert checked == 64


def test_alternate_reads_expect_the_checkerboard():
    alternate = [cycle for cycle in reads(PROGRAM) if cycle.label == "alternate"]
    assert sorted(cycle.address for cycle in alternate) == list(range(WORDS))
    assert all(cycle.expect == checkerboard(cycle.address) for cycle in alternate)


def test_final_read_of_every_word_expects_its_inverse():
    last = {}
    for cycle in reads(PROGRAM):
        last[cycle.address] = cycle.expect
    assert sorted(last) == list(range(WORDS))
    for word, value in last.items():
        assert value == checkerboard(word) ^ 0xFF, f"word {word}"

    # the read-back closes the program, with one guard after its first read
    tail = [cycle for cycle in PROGRAM[-WORDS - 1:] if cycle.enable]
    assert all(cycle.label == "readback" and not cycle.write for cycle in tail)
    assert sorted(cycle.address for cycle in tail) == list(range(WORDS))


def test_alternate_cycles_are_contiguous():
    # the power window runs from the first alternate cycle to the last
    alternate = [index for index, cycle in enumerate(PROGRAM) if cycle.label == "alternate"]
    assert len(alternate) == 2 * WORDS
    assert alternate == list(range(alternate[0], alternate[0] + 2 * WORDS))
    assert alternate[0] == WORDS


def test_consecutive_reads_differ_in_every_bit():
    expected = [cycle.expect for cycle in reads(PROGRAM)]
    for number, (before, after) in enumerate(zip(expected, expected[1:]), start=1):
        assert before ^ after == 0xFF, f"read {number}: {before:02X} then {after:02X}"


def test_guard_cycles_carry_the_opposite_data():
    guards = [(cycle, stored) for cycle, stored in replay(PROGRAM) if not cycle.enable]
    assert len(guards) == 2
    for cycle, stored in guards:
        assert cycle.write == 1
        assert cycle.data == stored ^ 0xFF


def test_guards_follow_a_write_and_a_read():
    before = [PROGRAM[index - 1] for index, cycle in enumerate(PROGRAM) if not cycle.enable]
    assert sorted(cycle.write for cycle in before) == [0, 1]
    assert all(cycle.enable for cycle in before)


def test_each_guard_word_is_read_after_it():
    # a guard that writes would leave its word wrong at that read
    for index, cycle in enumerate(PROGRAM):
        if not cycle.enable:
            later = [other for other in PROGRAM[index + 1:] if other.address == cycle.address]
            assert later, f"guard at cycle {index}"
            assert later[0].enable and not later[0].write
            assert later[0].expect == cycle.data ^ 0xFF


def test_q_holds_the_last_read_between_reads():
    held = None
    for cycle in PROGRAM:
        if cycle.enable and not cycle.write:
            held = cycle.expect
        assert cycle.expect == held


# ----------------------------------------------------------------------------
#  Held clock
# ----------------------------------------------------------------------------

def held(cycles):
    return [index for index, cycle in enumerate(cycles) if cycle.high == HELD]


def test_one_write_and_one_read_hold_the_clock():
    found = [PROGRAM[index] for index in held(PROGRAM)]
    assert [(cycle.enable, cycle.write) for cycle in found] == [(1, 1), (1, 0)]
    assert all(cycle.label != "alternate" for cycle in found)
    assert all(cycle.high == HIGH for index, cycle in enumerate(PROGRAM) if index not in held(PROGRAM))


def test_held_cycles_are_checked_and_followed_by_an_access():
    # the held write is read back later, the held read sets Q at once, and
    # an access within two cycles needs the control back at idle
    for index in held(PROGRAM):
        cycle = PROGRAM[index]
        assert PROGRAM[index + 1].enable or PROGRAM[index + 2].enable
        if cycle.write:
            later = [other for other in PROGRAM[index + 1:] if other.address == cycle.address]
            assert later[0].enable and not later[0].write and later[0].expect == cycle.data
        else:
            assert cycle.expect is not None and cycle.expect != PROGRAM[index - 1].expect


def falls(points):
    return [time for (time, level), (_, before) in zip(points[1:], points) if before and not level]


def test_clock_falls_after_each_high_phase():
    cycles = [Cycle(1, 1, 3, 0x55), Cycle(1, 0, 3, 0, high=HELD), Cycle(1, 0, 2, 0)]
    clock = waveforms(cycles, edge_time(3))["CLK"]
    expected = [edge_time(0) + HIGH + EDGE, edge_time(1) + HELD + EDGE, edge_time(2) + HIGH + EDGE]
    assert falls(clock) == pytest.approx(expected)
    assert expected[1] == pytest.approx(edge_time(2) - 1.4e-9)


def test_inputs_move_while_a_held_clock_is_high():
    cycles = [Cycle(1, 1, 3, 0x55, high=HELD), Cycle(1, 0, 2, 0)]
    points = waveforms(cycles, edge_time(2))
    moved = [time for time, _ in points["A0"][1:-1]]
    assert moved == pytest.approx([edge_time(0) + CHANGE, edge_time(0) + CHANGE + EDGE])
    rise = edge_time(0) + EDGE
    fall = falls(points["CLK"])[0]
    assert rise < moved[0] < fall


def test_held_phase_leaves_the_low_phase_of_the_specification():
    assert PERIOD - HELD - EDGE >= 1e-9
    assert HELD >= 1e-9
#  Read bench step marks
# ----------------------------------------------------------------------------

def test_step_marks_cover_every_corner_from_wordline_to_q():
    from grolen import stimulus
    start, end = stimulus.SENSE_WINDOW
    for corner, (wordline, q) in stimulus.READ_EVENTS.items():
        assert start < wordline * 1e-9 < q * 1e-9 < end, corner


def test_step_marks_lie_in_each_row15_read():
    from grolen import stimulus
    cycles = stimulus.read_program()
    lines = stimulus.step_marks(cycles, ("row15",))
    times = [float(word.rstrip("n")) * 1e-9 for line in lines[1:-2]
             for word in line.lstrip("+ ").split()[0::2]]
    reads = [index for index, cycle in enumerate(cycles) if cycle.label == "row15"]
    for index in reads:
        edge = stimulus.edge_time(index)
        inside = [t for t in times if edge <= t <= edge + 3e-9]
        assert min(inside) == pytest.approx(edge + stimulus.SENSE_WINDOW[0], abs=1e-12)
        assert max(inside) == pytest.approx(edge + stimulus.SENSE_WINDOW[1], abs=2e-11)
