# ============================================================================
#  test_offset.py  Offset from the probes of a bisection bench
# ============================================================================

import pytest

from grolen.measure import MeasureError
from grolen.offset import offset, probes

VDD = 1.2


def log(steps):
    return "".join(f"probe {differential:g} mV decision {decision:g} V\n" for differential, decision in steps)


def bisection(true_offset):
    """The probe lines that the bench prints for an amplifier with this offset."""
    low, high, steps = -16.0, 16.0, []
    for _ in range(9):
        middle = (low + high) / 2
        decision = VDD if middle > true_offset else -VDD
        steps.append((middle, decision))
        if decision > 0:
            high = middle
        else:
            low = middle
    return steps + [(-16, -VDD), (16, VDD)]


@pytest.mark.parametrize("true_offset", [2.28, -2.28, 0.7, -11.3])
def test_known_offset_both_signs(true_offset):
    assert offset(probes(log(bisection(true_offset))), VDD) == pytest.approx(true_offset, abs=1 / 32)


def test_unsorted_probes_give_the_same_bracket():
    steps = bisection(1.5)
    assert offset(probes(log(steps[::-1])), VDD) == offset(probes(log(steps)), VDD)


def test_offset_outside_the_range_fails():
    with pytest.raises(MeasureError, match="outside"):
        offset(probes(log([(0, VDD), (-16, VDD), (16, VDD)])), VDD)


def test_crossed_decisions_fail():
    with pytest.raises(MeasureError, match="above"):
        offset(probes(log([(1, -VDD), (0.5, VDD), (-16, -VDD), (16, VDD)])), VDD)


def test_unresolved_decision_fails():
    with pytest.raises(MeasureError, match="unresolved"):
        offset(probes(log([(0, 0.5), (-16, -VDD), (16, VDD)])), VDD)


def test_garbled_or_missing_lines_fail():
    with pytest.raises(MeasureError, match="no probe"):
        probes("step at 0 mV, SO minus SOB 1.2 V\n")
    with pytest.raises(MeasureError, match="garbled"):
        probes("probe 0..5 mV decision 1.2 V\n")
