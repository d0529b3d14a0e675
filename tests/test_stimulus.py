# ============================================================================
#  test_stimulus.py  Tests of the function bench program
# ============================================================================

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
