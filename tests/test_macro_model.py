# ============================================================================
#  test_macro_model.py  Tests of the behavioural macro and its faults
# ============================================================================

from collections import Counter

import pytest

from grolen.macro_model import (BACKGROUNDS, Cell, Idempotent, Inversion, MacroModel, ModelError,
                                NoCell, SeveralCells, SharedCells, State, StuckAt, Transition,
                                WrongCell, draw_faults, fault_class, march_accesses)


def first_failure(fault, backgrounds=BACKGROUNDS, initial=None):
    """Address of the first read that differs under a reference March C-, or None."""
    model = MacroModel(fault, initial=initial)
    for write, address, data in march_accesses(backgrounds):
        if write:
            model.write(address, data)
        elif model.read(address) != data:
            return address
    return None


# ----------------------------------------------------------------------------
#  Fault-free macro
# ----------------------------------------------------------------------------

def test_write_then_read_returns_the_word():
    model = MacroModel()
    model.write(5, 0xA7)
    model.write(6, 0x18)
    assert model.read(5) == 0xA7
    assert model.read(6) == 0x18
    assert model.read(7) == 0


def test_q_holds_through_writes_and_idle_cycles():
    model = MacroModel(initial=[index * 3 for index in range(32)])
    assert model.clock(1, 0, 4, 0) == 12
    assert model.clock(1, 1, 4, 0x55) == 12
    assert model.clock(0, 0, 9, 0) == 12
    assert model.clock(0, 1, 4, 0xFF) == 12
    assert model.read(4) == 0x55
    assert model.clock(1, 0, 4, 0) == 0x55


def test_garbled_access_fails():
    model = MacroModel()
    for address in (-1, 32, None, 3.0, True):
        with pytest.raises(ModelError):
            model.read(address)
    for data in (-1, 256, None, "12"):
        with pytest.raises(ModelError):
            model.write(0, data)
    with pytest.raises(ModelError):
        MacroModel(initial=[0] * 31)


# ----------------------------------------------------------------------------
#  Cell faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0, 1])
def test_stuck_at_holds_its_value(value):
    model = MacroModel(StuckAt(Cell(9, 2), value))
    assert model.read(9) == value << 2
    model.write(9, 0xFF)
    assert model.read(9) == 0xFF if value else 0xFB
    model.write(9, 0x00)
    assert model.read(9) == value << 2
    assert model.read(10) == 0


def test_transition_up_fault_blocks_only_rising():
    model = MacroModel(Transition(Cell(3, 7), rising=True), initial=[0] * 32)
    model.write(3, 0xFF)
    assert model.read(3) == 0x7F
    model = MacroModel(Transition(Cell(3, 7), rising=True), initial=[0x80] * 32)
    model.write(3, 0x00)
    assert model.read(3) == 0x00


def test_transition_down_fault_blocks_only_falling():
    model = MacroModel(Transition(Cell(3, 0), rising=False), initial=[0xFF] * 32)
    model.write(3, 0x00)
    assert model.read(3) == 0x01
    model = MacroModel(Transition(Cell(3, 0), rising=False), initial=[0] * 32)
    model.write(3, 0x01)
    model.write(3, 0x00)
    assert model.read(3) == 0x01


# ----------------------------------------------------------------------------
#  Coupling faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("aggressor, victim", [(Cell(2, 0), Cell(20, 5)), (Cell(20, 5), Cell(2, 0))])
def test_inversion_between_words_in_both_orders(aggressor, victim):
    model = MacroModel(Inversion(aggressor, victim, rising=True))
    model.write(aggressor.word, 1 << aggressor.bit)
    assert model.read(victim.word) == 1 << victim.bit
    model.write(aggressor.word, 1 << aggressor.bit)
    assert model.read(victim.word) == 1 << victim.bit
    model.write(aggressor.word, 0)
    assert model.read(victim.word) == 1 << victim.bit
    model.write(aggressor.word, 1 << aggressor.bit)
    assert model.read(victim.word) == 0


@pytest.mark.parametrize("aggressor_bit, victim_bit", [(1, 6), (6, 1)])
def test_inversion_in_one_word_wins_over_the_written_victim(aggressor_bit, victim_bit):
    model = MacroModel(Inversion(Cell(4, aggressor_bit), Cell(4, victim_bit), rising=False),
                       initial=[0xFF] * 32)
    model.write(4, 0x00)
    assert model.read(4) == 1 << victim_bit
    model.write(4, 0xFF)
    assert model.read(4) == 0xFF


@pytest.mark.parametrize("value", [0, 1])
def test_idempotent_sets_the_victim_on_the_aggressor_transition(value):
    aggressor, victim = Cell(30, 3), Cell(1, 4)
    start = 0 if value else 0xFF
    initial = [0] * 32
    initial[1] = start
    model = MacroModel(Idempotent(aggressor, victim, rising=True, value=value), initial=initial)
    model.write(30, 1 << 3)
    assert model.read(1) == (1 << 4 if value else 0xEF)
    model.write(1, start)
    model.write(30, 1 << 3)
    assert model.read(1) == start
    model.write(30, 0)
    assert model.read(1) == start


@pytest.mark.parametrize("aggressor_bit, victim_bit", [(0, 7), (7, 0)])
def test_idempotent_in_one_word_wins_over_the_written_victim(aggressor_bit, victim_bit):
    model = MacroModel(Idempotent(Cell(8, aggressor_bit), Cell(8, victim_bit), rising=True, value=0))
    model.write(8, 0xFF)
    assert model.read(8) == 0xFF & ~(1 << victim_bit)


def test_state_coupling_holds_the_victim_while_the_aggressor_is_in_state():
    model = MacroModel(State(Cell(11, 2), Cell(10, 5), state=1, value=0), initial=[0xFF] * 32)
    assert model.read(10) == 0xDF
    model.write(10, 0xFF)
    assert model.read(10) == 0xDF
    model.write(11, 0x00)
    model.write(10, 0xFF)
    assert model.read(10) == 0xFF


@pytest.mark.parametrize("aggressor_bit, victim_bit", [(2, 3), (3, 2)])
def test_state_coupling_in_one_word_wins_over_the_written_victim(aggressor_bit, victim_bit):
    model = MacroModel(State(Cell(0, aggressor_bit), Cell(0, victim_bit), state=0, value=1))
    assert model.read(0) == 1 << victim_bit
    model.write(0, 0x00)
    assert model.read(0) == 1 << victim_bit
    model.write(0, 1 << aggressor_bit)
    assert model.read(0) == 1 << aggressor_bit


def test_coupling_of_a_cell_to_itself_fails():
    with pytest.raises(ModelError):
        Inversion(Cell(3, 3), Cell(3, 3), rising=True)


# ----------------------------------------------------------------------------
#  Address decoder faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0x00, 0xFF])
def test_no_cell_loses_writes_and_reads_a_fixed_word(value):
    model = MacroModel(NoCell(12, value), initial=[0x3C] * 32)
    model.write(12, 0xA5)
    assert model.read(12) == value
    assert model.cells[12] == 0x3C
    assert model.read(13) == 0x3C


@pytest.mark.parametrize("address, other", [(4, 19), (19, 4)])
def test_wrong_cell_reaches_the_other_word(address, other):
    model = MacroModel(WrongCell(address, other))
    model.write(address, 0x81)
    assert model.read(other) == 0x81
    assert model.cells[address] == 0
    model.write(other, 0x42)
    assert model.read(address) == 0x42


@pytest.mark.parametrize("address, other", [(6, 25), (25, 6)])
def test_several_cells_write_both_and_read_their_and(address, other):
    model = MacroModel(SeveralCells(address, other))
    model.write(address, 0xF0)
    assert model.read(other) == 0xF0
    model.write(other, 0x3C)
    assert model.read(address) == 0x30
    assert model.read(other) == 0x3C


@pytest.mark.parametrize("address, other", [(0, 31), (31, 0)])
def test_shared_cells_reach_both_words_from_either_address(address, other):
    model = MacroModel(SharedCells(address, other))
    model.write(other, 0x0F)
    assert model.cells[address] == model.cells[other] == 0x0F
    model.write(address, 0xFF)
    assert model.read(other) == 0xFF


# ----------------------------------------------------------------------------
#  Fault draw and the reference march
# ----------------------------------------------------------------------------

def test_march_has_ten_operations_a_word_for_each_background():
    steps = march_accesses()
    assert len(steps) == 10 * 32 * 4
    assert steps[0] == (True, 0, 0x00)
    assert steps[32:34] == [(False, 0, 0x00), (True, 0, 0xFF)]
    assert steps[160:162] == [(False, 31, 0x00), (True, 31, 0xFF)]
    assert steps[319] == (False, 31, 0x00)
    assert steps[320] == (True, 0, 0x55)
    assert steps[-1] == (False, 31, 0x0F)


def test_draw_is_fixed_by_its_seed_and_covers_every_variant():
    faults = draw_faults()
    assert [fault.name for fault in faults] == [fault.name for fault in draw_faults()]
    assert [fault.name for fault in faults] != [fault.name for fault in draw_faults(seed=21)]
    counts = Counter(fault_class(fault) for fault in faults)
    assert counts == {"stuck_at": 4, "transition": 4, "inversion": 16, "idempotent": 32,
                      "state": 32, "no_cell": 4, "wrong_cell": 4, "several_cells": 4,
                      "shared_cells": 4}
    couplings = [fault for fault in faults if fault_class(fault) in ("inversion", "idempotent", "state")]
    assert Counter(fault.placement() for fault in couplings) == {
        "word_below": 20, "word_above": 20, "bit_below": 20, "bit_above": 20}
    assert {(fault.rising, fault.value) for fault in faults if isinstance(fault, Idempotent)} == {
        (True, 0), (True, 1), (False, 0), (False, 1)}
    assert {(fault.state, fault.value) for fault in faults if isinstance(fault, State)} == {
        (0, 0), (0, 1), (1, 0), (1, 1)}
    assert len({fault.name for fault in faults}) == len(faults)


def test_every_drawn_fault_fails_march_c_at_an_address_it_involves():
    for fault in draw_faults():
        assert first_failure(fault) in fault.addresses(), fault.name


def test_solid_background_misses_a_coupling_between_bits_written_alike():
    fault = Idempotent(Cell(5, 1), Cell(5, 6), rising=True, value=1)
    assert first_failure(fault, backgrounds=(0x00,)) is None
    assert first_failure(fault) == 5
