# ============================================================================
#  test_stimulus.py  Tests of the function bench program
# ============================================================================

import pytest

from grolen.stimulus import WORDS, checkerboard, function_program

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
    # 32 writes, 32 read and write pairs, 32 reads and four guard cases of four
    assert len(PROGRAM) == 128 + 16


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
    assert checked == 68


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

    # the read-back closes the program
    tail = PROGRAM[-WORDS:]
    assert all(cycle.enable and not cycle.write for cycle in tail)
    assert sorted(cycle.address for cycle in tail) == list(range(WORDS))


def test_consecutive_reads_differ_in_every_bit():
    expected = [cycle.expect for cycle in reads(PROGRAM)]
    for number, (before, after) in enumerate(zip(expected, expected[1:]), start=1):
        assert before ^ after == 0xFF, f"read {number}: {before:02X} then {after:02X}"


def test_guard_cycles_carry_the_opposite_data():
    guards = [(cycle, stored) for cycle, stored in replay(PROGRAM) if not cycle.enable]
    assert len(guards) == 8
    for cycle, stored in guards:
        assert cycle.write == 1
        assert cycle.data == stored ^ 0xFF


def test_guard_writes_keep_the_inverse():
    writes = [cycle for cycle in PROGRAM if cycle.label == "guard" and cycle.enable and cycle.write]
    assert len(writes) == 4
    assert all(cycle.data == checkerboard(cycle.address) ^ 0xFF for cycle in writes)


def test_q_holds_the_last_read_between_reads():
    held = None
    for cycle in PROGRAM:
        if cycle.enable and not cycle.write:
            held = cycle.expect
        assert cycle.expect == held


# ----------------------------------------------------------------------------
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
