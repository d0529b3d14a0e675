# ============================================================================
#  test_measure.py  Tests of SNM, differential and timing code
# ============================================================================

import numpy as np
import pytest

from grolen.measure import (MeasureError, clock_to_q, crossings, differential_at,
                            differential_at_enable, first_crossing, high_line_loss, read_wrdata,
                            snm_butterfly, value_at, write_trip)

VDD = 1.2


def step(sweep, threshold, width=1e-3):
    """Inverter curve falling from VDD to 0 around threshold."""
    return VDD * np.clip(0.5 - (sweep - threshold) / width, 0.0, 1.0)


def ramp(time, start, end, low, high):
    return np.interp(time, [start, end], [low, high])


# ----------------------------------------------------------------------------
#  SNM
# ----------------------------------------------------------------------------

SWEEP = np.linspace(0.0, VDD, 2401)


def test_snm_symmetric_steps_give_half_supply():
    curve = step(SWEEP, VDD / 2)
    assert snm_butterfly(SWEEP, curve, curve) == pytest.approx(0.6, abs=3e-3)


def test_snm_takes_the_smaller_lobe_in_both_orders():
    # thresholds 0.4 and 0.6: lobes of 0.4 and 0.6 V, whichever half is which
    low, high = step(SWEEP, 0.4), step(SWEEP, 0.6)
    assert snm_butterfly(SWEEP, low, high) == pytest.approx(0.4, abs=3e-3)
    assert snm_butterfly(SWEEP, high, low) == pytest.approx(0.4, abs=3e-3)


def test_snm_soft_curve_known_answer():
    # linear transfer of gain -2 through (VDD/2, VDD/2), clipped at the rails:
    # the largest square of each lobe has a side of VDD/4
    curve = np.clip(VDD / 2 - 2 * (SWEEP - VDD / 2), 0, VDD)
    assert snm_butterfly(SWEEP, curve, curve) == pytest.approx(0.3, abs=3e-3)


def test_snm_closed_lobe_gives_zero():
    # read disturb lifts one half's low level to 0.7 V, above the other's
    # 0.6 V threshold, so that half's low state is gone
    disturbed = np.where(SWEEP < 0.6, VDD, 0.7)
    normal = step(SWEEP, 0.6)
    assert snm_butterfly(SWEEP, disturbed, normal) <= 1e-3
    assert snm_butterfly(SWEEP, normal, disturbed) <= 1e-3


# Clipped lines of gain -2 through (0.6 V, 0.6 V) on a 50 mV sweep, so every
# breakpoint is a sample. With levels low..high for the first curve and
# low2..high2 for the second, the upper-left lobe holds a square of
# min(high - 0.6, 0.6 - low2) / 2 and the lower-right one of
# min(0.6 - low, high2 - 0.6) / 2.
COARSE = np.linspace(0.0, VDD, 25)


def clipped(low, high, sweep=COARSE):
    return np.clip(1.8 - 2 * sweep, low, high)


def mirrored(curve):
    return VDD - curve[::-1]


def test_snm_curves_short_of_the_rails():
    # lobes of 0.1 V; the regions outside the outer crossings hold 0.4 V
    curve = clipped(0.4, 0.8)
    assert snm_butterfly(COARSE, curve, curve) == pytest.approx(0.1, abs=1e-6)
    assert snm_butterfly(COARSE, mirrored(curve), mirrored(curve)) == pytest.approx(0.1, abs=1e-6)


def test_snm_monostable_pair_gives_zero():
    # the first curve stays above 0.7 V, so only the upper-left crossing exists
    first, second = clipped(0.7, 1.1), clipped(0.1, 1.1)
    assert snm_butterfly(COARSE, first, second) == 0.0
    assert snm_butterfly(COARSE, second, first) == 0.0
    assert snm_butterfly(COARSE, mirrored(first), mirrored(second)) == 0.0


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("mirror", [False, True])
def test_snm_skewed_pair_gives_the_smaller_lobe(swap, mirror):
    # lobes of 0.15 and 0.10 V, outer regions of 0.3 and 0.4 V
    first, second = clipped(0.4, 0.9), clipped(0.3, 0.8)
    if swap:
        first, second = second, first
    if mirror:
        first, second = mirrored(first), mirrored(second)
    assert snm_butterfly(COARSE, first, second) == pytest.approx(0.1, abs=1e-6)


def test_snm_full_swing_on_a_coarse_sweep():
    curve = clipped(0.0, VDD)
    assert snm_butterfly(COARSE, curve, curve) == pytest.approx(0.3, abs=1e-6)


def test_snm_two_crossings_give_zero():
    # the curves meet at the upper-left rail corner and cross in the middle,
    # but the first one dips to -50 mV, so the lower-right lobe never closes
    first, second = clipped(-0.05, VDD), clipped(0.0, VDD)
    assert snm_butterfly(COARSE, first, second) == 0.0
    assert snm_butterfly(COARSE, second, first) == 0.0
    assert snm_butterfly(COARSE, clipped(0.0, VDD), second) == pytest.approx(0.3, abs=1e-6)


def test_snm_touch_does_not_close_a_lobe():
    # with the first curve's low level raised from 0.5 to 0.6 V the lower-right
    # lobe shrinks to a touch of the curves, which is no crossing
    second = clipped(0.1, 1.1)
    assert snm_butterfly(COARSE, clipped(0.6, 1.1), second) == 0.0
    assert snm_butterfly(COARSE, clipped(0.5, 1.1), second) == pytest.approx(0.05, abs=1e-6)


def test_snm_rejects_garbled_input():
    with pytest.raises(MeasureError):
        snm_butterfly(SWEEP, SWEEP[:-1], SWEEP)
    with pytest.raises(MeasureError):
        snm_butterfly(SWEEP[::-1], SWEEP, SWEEP)
    with pytest.raises(MeasureError):
        snm_butterfly(SWEEP[:5], SWEEP[:5], SWEEP[:5])
    curve = step(SWEEP, 0.6)
    with pytest.raises(MeasureError):
        snm_butterfly(SWEEP, np.where(SWEEP > 0.3, np.nan, curve), curve)
    with pytest.raises(MeasureError):
        snm_butterfly(SWEEP, curve, 2 * SWEEP)          # rises faster than the sweep


# ----------------------------------------------------------------------------
#  Crossings and values
# ----------------------------------------------------------------------------

NS = 1e-9
STEPS = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * NS


def test_crossing_interpolates_within_its_step():
    rising = np.array([0.0, 0.2, 1.0, 1.2, 1.2, 1.2])        # 0.6 V half way from 1 to 2 ns
    assert list(crossings(STEPS, rising, 0.6, "rise")) == pytest.approx([1.5 * NS], abs=1e-15)
    assert list(crossings(STEPS, VDD - rising, 0.6, "fall")) == pytest.approx([1.5 * NS], abs=1e-15)
    assert list(crossings(STEPS, rising, 0.3, "rise")) == pytest.approx([1.125 * NS], abs=1e-15)
    assert crossings(STEPS, rising, 0.6, "fall").size == 0


# two rises through 0.6 V, exactly at 1 and 3 ns
TWICE = np.array([0.0, 0.6, 1.2, 0.0, 1.2, 1.2])
TWICE_TIME = np.array([0.0, 1.0, 1.5, 2.0, 4.0, 5.0]) * NS


def test_window_includes_a_crossing_exactly_at_its_start():
    assert list(crossings(TWICE_TIME, TWICE, 0.6, "rise")) == [1 * NS, 3 * NS]
    assert first_crossing(TWICE_TIME, TWICE, 0.6, "rise", after=1 * NS) == 1 * NS
    assert first_crossing(TWICE_TIME, TWICE, 0.6, "rise", after=3 * NS) == 3 * NS
    assert first_crossing(TWICE_TIME, TWICE, 0.6, "rise", after=np.nextafter(1 * NS, 1)) == 3 * NS


def test_window_leaves_out_a_crossing_exactly_at_its_end():
    assert first_crossing(TWICE_TIME, TWICE, 0.6, "rise", 0, np.nextafter(1 * NS, 1)) == 1 * NS
    with pytest.raises(MeasureError, match="no rise"):
        first_crossing(TWICE_TIME, TWICE, 0.6, "rise", 0, 1 * NS)
    with pytest.raises(MeasureError, match="no rise"):
        first_crossing(TWICE_TIME, TWICE, 0.6, "rise", 2 * NS, 3 * NS)


def test_window_returns_the_first_of_two_crossings():
    assert first_crossing(TWICE_TIME, TWICE, 0.6, "rise") == 1 * NS
    assert first_crossing(TWICE_TIME, TWICE, 0.6, "rise", 0, 4 * NS) == 1 * NS
    assert first_crossing(TWICE_TIME, TWICE, 0.6, "fall") == pytest.approx(1.75 * NS, abs=1e-15)


@pytest.mark.parametrize("wave", [[0.0, 0.3, 0.6, 0.3, 0.0, 0.0], [1.2, 0.9, 0.6, 0.9, 1.2, 1.2],
                                  [0.0, 0.6, 0.6, 0.6, 0.0, 0.0], [1.2, 0.6, 0.6, 1.2, 1.2, 1.2]])
def test_touching_the_level_is_no_crossing(wave):
    # from below or from above, for one sample or resting on it
    for edge in ("rise", "fall"):
        assert crossings(STEPS, np.array(wave), 0.6, edge).size == 0


def test_resting_on_the_level_crosses_where_it_arrives():
    rest = np.array([0.0, 0.6, 0.6, 0.6, 1.2, 1.2])
    assert list(crossings(STEPS, rest, 0.6, "rise")) == [1 * NS]
    assert list(crossings(STEPS, VDD - rest, 0.6, "fall")) == [1 * NS]


def test_a_run_that_stalls_on_the_level_does_not_cross():
    stalled = np.array([0.0, 0.0, 0.3, 0.6, 0.6, 0.6])
    with pytest.raises(MeasureError):
        first_crossing(STEPS, stalled, 0.6, "rise")
    with pytest.raises(MeasureError):
        first_crossing(STEPS, VDD - stalled, 0.6, "fall")
    assert crossings(STEPS, np.array([0.6, 0.6, 1.2, 1.2, 1.2, 1.2]), 0.6, "rise").size == 0


def test_crossings_reject_garbled_input():
    wave = np.array([0.0, 0.2, 1.0, 1.2, 1.2, 1.2])
    with pytest.raises(MeasureError):
        crossings(STEPS, wave[:-1], 0.6, "rise")
    with pytest.raises(MeasureError):
        crossings(STEPS, np.where(wave > 0.5, np.nan, wave), 0.6, "rise")
    with pytest.raises(MeasureError):
        crossings(STEPS, wave, 0.6, "up")


# samples differ at both ends, so a clamped or swapped end shows
ENDS = np.array([0.1, 0.3, 0.5, 0.7, 0.9, 1.1])


def test_value_at_reaches_both_end_samples():
    assert value_at(STEPS, ENDS, STEPS[0]) == 0.1
    assert value_at(STEPS, ENDS, STEPS[-1]) == 1.1
    assert value_at(STEPS, ENDS, 2.5 * NS) == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("moment", [np.nextafter(5 * NS, 1), 6 * NS, np.nextafter(0.0, -1), -1 * NS,
                                    np.nan])
def test_value_beyond_either_end_fails(moment):
    with pytest.raises(MeasureError, match="outside the waveform"):
        value_at(STEPS, ENDS, moment)


def test_stalled_run_gives_no_differential_or_loss():
    # the waveform stops at 1.5 ns, before the moment asked for
    stop = SHARE_TIME <= 1.5e-9
    time, bl = SHARE_TIME[stop], np.full(stop.sum(), VDD)
    blb = ramp(time, 0.5e-9, 1.5e-9, VDD, VDD - 0.4)
    with pytest.raises(MeasureError, match="outside the waveform"):
        differential_at(time, bl, blb, 1.8e-9, 1)
    with pytest.raises(MeasureError, match="outside the waveform"):
        high_line_loss(time, bl, blb, 1, 0.2e-9, 1.8e-9)
    with pytest.raises(MeasureError, match="outside the waveform"):
        high_line_loss(time[time >= 0.5e-9], bl[time >= 0.5e-9], blb[time >= 0.5e-9], 1, 0.2e-9, 1e-9)


def test_value_at_rejects_garbled_input():
    with pytest.raises(MeasureError):
        value_at(STEPS, ENDS[:-1], 1 * NS)
    with pytest.raises(MeasureError):
        value_at(STEPS[:1], ENDS[:1], 0.0)


# ----------------------------------------------------------------------------
#  Write trip
# ----------------------------------------------------------------------------

def write_sweep(trip, points=121):
    """Falling bitline with a cell that flips below trip volts."""
    bitline = np.linspace(VDD, 0.0, points)
    held = np.where(bitline > trip, VDD - 0.1 * (VDD - bitline), 0.1 * bitline)
    other = np.where(bitline > trip, 0.1, VDD)
    return bitline, held, other


@pytest.mark.parametrize("trip", [0.3, 0.6])
def test_write_trip_known_answer(trip):
    bitline, held, other = write_sweep(trip + 0.005)
    assert write_trip(bitline, held, other) == pytest.approx(trip + 0.01, abs=1e-9)


def test_write_trip_swapped_nodes_fail():
    bitline, held, other = write_sweep(0.4)
    with pytest.raises(MeasureError, match="does not hold 1"):
        write_trip(bitline, other, held)


def test_write_trip_without_a_flip_fails():
    bitline, held, other = write_sweep(-0.1)
    with pytest.raises(MeasureError, match="did not flip"):
        write_trip(bitline, held, other)


def test_write_trip_flip_back_fails():
    bitline, held, other = write_sweep(0.4)
    held[-3:] = VDD
    with pytest.raises(MeasureError, match="flipped back"):
        write_trip(bitline, held, other)


def test_write_trip_rejects_garbled_input():
    bitline, held, other = write_sweep(0.4)
    with pytest.raises(MeasureError):
        write_trip(bitline[::-1], held[::-1], other[::-1])       # rising bitline
    with pytest.raises(MeasureError):
        write_trip(bitline, held[:-1], other)
    with pytest.raises(MeasureError):
        write_trip(bitline[:5], held[:5], other[:5])
    with pytest.raises(MeasureError):
        write_trip(bitline, np.where(bitline < 0.2, np.nan, held), other)


# ----------------------------------------------------------------------------
#  Bitline differential
# ----------------------------------------------------------------------------

TIME = np.linspace(0, 2e-9, 2001)
BL = np.full_like(TIME, VDD)
BLB = ramp(TIME, 0.5e-9, 1.5e-9, VDD, VDD - 0.5)       # 0.5 mV/ps from 0.5 ns
SAE = ramp(TIME, 0.9e-9, 1.1e-9, 0, VDD)               # crosses VDD/2 at 1.0 ns


def test_differential_known_answer():
    assert differential_at_enable(TIME, BL, BLB, SAE, VDD, 1) == pytest.approx(0.25, abs=1e-3)


def test_differential_sign_follows_bit():
    assert differential_at_enable(TIME, BLB, BL, SAE, VDD, 0) == pytest.approx(0.25, abs=1e-3)
    assert differential_at_enable(TIME, BL, BLB, SAE, VDD, 0) == pytest.approx(-0.25, abs=1e-3)


def test_differential_takes_the_rising_edge():
    falling = SAE[::-1]                                   # falls through VDD/2 at 1.0 ns
    late = ramp(TIME, 1.4e-9, 1.6e-9, 0, VDD) + falling * 0
    with pytest.raises(MeasureError):
        differential_at_enable(TIME, BL, BLB, falling, VDD, 1)
    assert differential_at_enable(TIME, BL, BLB, late, VDD, 1) == pytest.approx(0.5, abs=1e-3)


def test_differential_missing_enable_fails():
    with pytest.raises(MeasureError):
        differential_at_enable(TIME, BL, BLB, np.zeros_like(TIME), VDD, 1)
    with pytest.raises(MeasureError):
        differential_at_enable(TIME, BL, BLB, SAE, VDD, 2)


# ----------------------------------------------------------------------------
#  Clock to Q
# ----------------------------------------------------------------------------

CLOCK = ramp(TIME, 0.2e-9, 0.3e-9, 0, VDD)             # 50% at 0.25 ns


def test_clock_to_q_worst_of_each_edge_in_both_orders():
    early = ramp(TIME, 0.9e-9, 1.0e-9, 0, VDD)          # 50% at 0.95 ns: 0.70 ns
    late = ramp(TIME, 1.2e-9, 1.3e-9, 0, VDD)           # 50% at 1.25 ns: 1.00 ns
    fall = ramp(TIME, 1.0e-9, 1.1e-9, VDD, 0)           # 50% at 1.05 ns: 0.80 ns
    want = {"a": "rise", "b": "rise", "c": "fall"}
    forward = clock_to_q(TIME, CLOCK, {"a": early, "b": late, "c": fall}, want, VDD, 0)
    backward = clock_to_q(TIME, CLOCK, {"a": late, "b": early, "c": fall}, want, VDD, 0)
    for result in (forward, backward):
        assert result["rise"] == pytest.approx(1.0e-9, abs=2e-12)
        assert result["fall"] == pytest.approx(0.8e-9, abs=2e-12)


def test_clock_to_q_swapped_edge_fails():
    fall = ramp(TIME, 1.0e-9, 1.1e-9, VDD, 0)
    with pytest.raises(MeasureError):
        clock_to_q(TIME, CLOCK, {"a": fall}, {"a": "rise"}, VDD, 0)


def test_clock_to_q_wrong_way_first_fails():
    # each output reaches its expected level in the end, after a swing the
    # other way through VDD/2
    dip = np.interp(TIME, [0.8e-9, 0.9e-9, 1.2e-9, 1.3e-9], [VDD, 0, 0, VDD])
    bump = VDD - dip
    with pytest.raises(MeasureError, match="wrong way"):
        clock_to_q(TIME, CLOCK, {"a": dip}, {"a": "rise"}, VDD, 0)
    with pytest.raises(MeasureError, match="wrong way"):
        clock_to_q(TIME, CLOCK, {"a": bump}, {"a": "fall"}, VDD, 0)


def test_clock_to_q_hold_window_is_half_open():
    # a held bit that moves exactly at the end of the window has held, and
    # one that moves exactly with the clock edge has not
    move = ramp(TIME, 0.9e-9, 1.1e-9, VDD, 0)              # falls through VDD/2 at 1.0 ns
    moment = crossings(TIME, move, VDD / 2, "fall")[0]
    assert clock_to_q(TIME, CLOCK, {"a": move}, {"a": "hold"}, VDD, 0, moment) == {}
    with pytest.raises(MeasureError, match="should hold"):
        clock_to_q(TIME, CLOCK, {"a": move}, {"a": "hold"}, VDD, 0, np.nextafter(moment, 1))
    with pytest.raises(MeasureError, match="should hold"):
        clock_to_q(TIME, CLOCK, {"a": CLOCK}, {"a": "hold"}, VDD, 0)


def test_clock_to_q_wrong_way_exactly_at_the_edge():
    clock = np.array([0.0, 0.6, 1.2, 1.2, 1.2, 1.2])          # rises through 0.6 V at 1 ns
    dip = np.array([1.2, 0.6, 0.0, 0.0, 1.2, 1.2])            # falls at 1 ns, rises at 3.5 ns
    with pytest.raises(MeasureError, match="wrong way"):
        clock_to_q(STEPS, clock, {"a": dip}, {"a": "rise"}, VDD, 0)
    late = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2])           # falls at 1.5 ns, after the edge
    with pytest.raises(MeasureError, match="wrong way"):
        clock_to_q(STEPS, clock, {"a": late}, {"a": "rise"}, VDD, 0)


def test_clock_to_q_hold_and_missing_edge():
    still = np.full_like(TIME, VDD)
    assert clock_to_q(TIME, CLOCK, {"a": still}, {"a": "hold"}, VDD, 0) == {}
    with pytest.raises(MeasureError):
        clock_to_q(TIME, CLOCK, {"a": still}, {"a": "fall"}, VDD, 0)
    glitch = ramp(TIME, 1.0e-9, 1.1e-9, VDD, 0)
    with pytest.raises(MeasureError):
        clock_to_q(TIME, CLOCK, {"a": glitch}, {"a": "hold"}, VDD, 0)
    with pytest.raises(MeasureError):
        clock_to_q(TIME, np.zeros_like(TIME), {"a": glitch}, {"a": "fall"}, VDD, 0)


# ----------------------------------------------------------------------------
#  Replica share and leakage
# ----------------------------------------------------------------------------

SHARE_TIME = np.linspace(0, 2e-9, 2001)


def test_differential_at_a_moment_signed_by_bit():
    bl = np.full_like(SHARE_TIME, VDD)
    blb = ramp(SHARE_TIME, 0.5e-9, 1.5e-9, VDD, VDD - 0.4)     # 0.2 V down at 1.0 ns
    assert differential_at(SHARE_TIME, bl, blb, 1.0e-9, 1) == pytest.approx(0.2, abs=1e-4)
    assert differential_at(SHARE_TIME, blb, bl, 1.0e-9, 0) == pytest.approx(0.2, abs=1e-4)
    assert differential_at(SHARE_TIME, bl, blb, 1.0e-9, 0) == pytest.approx(-0.2, abs=1e-4)
    with pytest.raises(MeasureError):
        differential_at(SHARE_TIME, bl, blb, 3e-9, 1)
    with pytest.raises(MeasureError):
        differential_at(SHARE_TIME, bl, blb, 1e-9, 2)


def test_high_line_loss_takes_the_line_that_stays_high():
    sag = ramp(SHARE_TIME, 0.2e-9, 1.2e-9, VDD, VDD - 0.01)    # 10 mV over 1 ns
    fall = ramp(SHARE_TIME, 0.5e-9, 1.5e-9, VDD, VDD - 0.4)
    assert high_line_loss(SHARE_TIME, sag, fall, 1, 0.2e-9, 0.7e-9) == pytest.approx(5e-3, abs=1e-5)
    assert high_line_loss(SHARE_TIME, fall, sag, 0, 0.2e-9, 0.7e-9) == pytest.approx(5e-3, abs=1e-5)
    # the interval starts at precharge release: later start, smaller loss
    assert high_line_loss(SHARE_TIME, sag, fall, 1, 0.45e-9, 0.7e-9) == pytest.approx(2.5e-3, abs=1e-5)
    with pytest.raises(MeasureError):
        high_line_loss(SHARE_TIME, sag, fall, 1, 0.7e-9, 0.2e-9)



# ----------------------------------------------------------------------------
#  Waveform files
# ----------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    columns = read_wrdata(good, ["v(a)", "v(b)"])
    assert list(columns["v(b)"]) == [2, 4]
    assert list(columns["scale"]) == [0, 1e-9]


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 x\n",
                                  " time v(a)\n 0 1\n 1 2 3\n", " time v(c)\n 0 1\n 1 2\n",
                                  " time v(a)\n 0 nan\n 1 2\n"])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])
