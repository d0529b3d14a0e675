# ============================================================================
#  test_model.py  Tests of the read-margin model equations
# ============================================================================

import math

import numpy as np
import pytest

from grolen import model
from grolen.model import ModelError

LOW, HIGH = 0.0, 1.5


def flat(value, name="flat"):
    return model.constant(value, LOW, HIGH, name)


# ----------------------------------------------------------------------------
#  Tables and integration
# ----------------------------------------------------------------------------

def test_table_interpolates_in_either_order():
    rising = model.Table([0.0, 1.0], [1.0, 3.0], "rising")
    falling = model.Table([1.0, 0.0], [3.0, 1.0], "falling")
    assert rising(0.25) == pytest.approx(1.5)
    assert falling(0.25) == pytest.approx(1.5)


def test_table_refuses_to_extrapolate():
    table = model.Table([0.2, 1.2], [1.0, 2.0], "current")
    with pytest.raises(ModelError, match="outside"):
        table(1.3)
    with pytest.raises(ModelError, match="outside"):
        table(0.1)


@pytest.mark.parametrize("volts, values", [([0.0, 1.0], [1.0]), ([0.0, 0.0], [1.0, 2.0]),
                                           ([0.0, 1.0], [1.0, math.nan]), ([1.0], [1.0])])
def test_table_rejects_garbled_input(volts, values):
    with pytest.raises(ModelError):
        model.Table(volts, values, "bad")


def test_integrate_known_exponential():
    # dV/dt = -V / tau from 1 V over one tau
    tau = 100e-12
    level = model.integrate(lambda v: -v / tau, [1.0], tau)
    assert level[0] == pytest.approx(math.exp(-1), rel=1e-6)


def test_integrate_refuses_empty_window():
    with pytest.raises(ModelError):
        model.integrate(lambda v: -v, [1.0], 0.0)


def test_integrate_between_follows_time():
    # dV/dt = -t from 1 V, t from 100 to 300 ps: V falls by (300^2 - 100^2) / 2 ps2
    level = model.integrate_between(lambda v, t: np.array([-t * 1e20]), [1.0], 100e-12, 300e-12)
    assert level[0] == pytest.approx(1.0 - 1e20 * (300e-12 ** 2 - 100e-12 ** 2) / 2, rel=1e-9)


def test_time_to_level_constant_and_exponential():
    # 1 mV/ps from 1.2 V to 0.7 V: 500 ps, counted from begin
    assert model.time_to_level(lambda v, t: -1e9, 1.2, 0.7, 1e-9) == pytest.approx(500e-12, rel=1e-6)
    assert model.time_to_level(lambda v, t: -1e9, 1.2, 0.7, 1e-9, begin=-50e-12) == \
        pytest.approx(450e-12, rel=1e-6)
    tau = 100e-12
    assert model.time_to_level(lambda v, t: -v / tau, 1.0, 0.5, 1e-9) == pytest.approx(tau * math.log(2), rel=1e-5)


def test_time_to_level_fails_when_never_reached():
    with pytest.raises(ModelError, match="not reached"):
        model.time_to_level(lambda v, t: -1e8, 1.2, 0.7, 1e-9)
    with pytest.raises(ModelError, match="not below"):
        model.time_to_level(lambda v, t: -1e9, 0.7, 1.2, 1e-9)


# ----------------------------------------------------------------------------
#  Wordline edge and replica timing
# ----------------------------------------------------------------------------

def test_wordline_share_follows_the_gate_table():
    # current proportional to wordline level, ramp 10-90% in 80 ps: 0 V at -50 ps, VDD at +50 ps
    gate = model.Table([0.0, 1.2], [0.0, 40e-6], "gate")
    edge = model.Wordline.ramp(gate, 1.2, 80e-12)
    assert edge.start == pytest.approx(-50e-12)
    assert edge(-60e-12) == 0.0
    assert edge(0.0) == pytest.approx(0.5)
    assert edge(25e-12) == pytest.approx(0.75)
    assert edge(200e-12) == pytest.approx(1.0)
    delayed = model.Wordline.ramp(gate, 1.2, 80e-12, delay=20e-12)
    assert delayed(20e-12) == pytest.approx(0.5)


def test_wordline_past_an_unsettled_end_fails():
    # The edge stops at 0.9 V of 1.2, as a run that stalled on the rise
    gate = model.Table([0.0, 1.2], [0.0, 40e-6], "gate")
    stalled = model.Wordline(gate, 1.2, [-50e-12, 0.0, 25e-12], [0.0, 0.6, 0.9])
    assert stalled(25e-12) == pytest.approx(0.75)
    with pytest.raises(ModelError, match="ends at 0.9 V"):
        stalled(26e-12)
    # within 2% of VDD the last level holds
    settled = model.Wordline(gate, 1.2, [-50e-12, 0.0, 50e-12], [0.0, 0.6, 1.18])
    assert settled(400e-12) == pytest.approx(1.18 / 1.2)
    unsettled = model.Wordline(gate, 1.2, [-50e-12, 0.0, 50e-12], [0.0, 0.6, 1.17])
    with pytest.raises(ModelError):
        unsettled(400e-12)


def test_wordline_rejects_garbled_edges():
    with pytest.raises(ModelError):
        model.Wordline(None, 1.2, [0.0, 0.0], [0.0, 1.2])
    with pytest.raises(ModelError):
        model.Wordline(None, 1.2, [0.0, 1e-12], [0.0])
    with pytest.raises(ModelError):
        model.Wordline.ramp(None, 1.2, 0.0)


def test_replica_pull_constant_current_known_answer():
    # 7 cells of 40 uA into 28 fF from 1.2 V to 0.7 V: 50 ps, no float, step wordline
    pull = model.replica_pull(flat(40e-6), flat(0.0), flat(28e-15), 0.0, 1.2, 0.7,
                              [(7, model.STEP_WORDLINE)], 16)
    assert pull == pytest.approx(28e-15 * 0.5 / (7 * 40e-6), rel=1e-5)
    # sixteen cells pull 16/7 times faster
    margin = model.replica_pull(flat(40e-6), flat(0.0), flat(28e-15), 0.0, 1.2, 0.7,
                                [(7, model.STEP_WORDLINE), (9, model.STEP_WORDLINE)], 16)
    assert margin == pytest.approx(pull * 7 / 16, rel=1e-5)


def test_replica_pull_counts_the_float_and_the_idle_cells():
    # 16 idle cells leak 1 uA each over 100 ps of float into 16 fF: 0.1 V lower at the wordline
    load = flat(16e-15)
    pull = model.replica_pull(flat(40e-6), flat(1e-6), load, 100e-12, 1.2, 0.7,
                              [(7, model.STEP_WORDLINE)], 16)
    assert pull == pytest.approx(16e-15 * 0.4 / (7 * 40e-6 + 9 * 1e-6), rel=1e-5)
    with pytest.raises(ModelError):
        model.replica_pull(flat(40e-6), flat(0.0), load, 0.0, 1.2, 0.7, [(17, model.STEP_WORDLINE)], 16)


def test_replica_pull_with_a_ramp_lags_the_step():
    # linear current share over a symmetric ramp gives the same charge as a step at VDD/2
    gate = model.Table([0.0, 1.3], [0.0, 1.3 * 40e-6 / 1.2], "gate")
    ramp = model.Wordline.ramp(gate, 1.2, 80e-12)
    step = model.replica_pull(flat(40e-6), flat(0.0), flat(28e-15), 100e-12, 1.2, 0.7,
                              [(7, model.STEP_WORDLINE)], 16)
    ramped = model.replica_pull(flat(40e-6), flat(0.0), flat(28e-15), 100e-12, 1.2, 0.7, [(7, ramp)], 16)
    assert ramped == pytest.approx(step, rel=1e-3)


def test_wordline_to_enable_subtracts_the_replica_lead():
    assert model.wordline_to_enable(80e-12, 160e-12, 5e-12) == pytest.approx(235e-12)
    assert model.wordline_to_enable(80e-12, 160e-12, -5e-12) == pytest.approx(245e-12)


# ----------------------------------------------------------------------------
#  Bitline terms
# ----------------------------------------------------------------------------

def test_constant_current_falls_by_current_time_over_capacitance():
    # 40 uA for 400 ps into 25 fF: 640 mV
    fall = model.read_fall(flat(40e-6), flat(0.0), flat(25e-15), 400e-12, 1.2)
    assert fall == pytest.approx(40e-6 * 400e-12 / 25e-15, rel=1e-6)


def test_current_falling_with_the_bitline():
    # I = g V gives an exponential fall, slower than the constant current at 1.2 V
    volts = np.linspace(LOW, HIGH, 301)
    conductance, load, window = 30e-6, 25e-15, 400e-12
    fall = model.read_fall(model.Table(volts, conductance * volts, "read"), flat(0.0), flat(load),
                           window, 1.2)
    assert fall == pytest.approx(1.2 * (1 - math.exp(-conductance * window / load)), rel=1e-4)
    assert fall < conductance * 1.2 * window / load


def test_opposite_cells_count_fifteen_times():
    one = model.leakage_drop(flat(10e-9), flat(25e-15), 300e-12, 1.2, cells=1)
    fifteen = model.leakage_drop(flat(10e-9), flat(25e-15), 300e-12, 1.2)
    assert one == pytest.approx(10e-9 * 300e-12 / 25e-15, rel=1e-6)
    assert fifteen == pytest.approx(15 * one, rel=1e-6)


def test_returned_current_speeds_the_fall():
    alone = model.read_fall(flat(30e-6), flat(1e-6), flat(25e-15), 400e-12, 1.2, cells=0)
    with_cells = model.read_fall(flat(30e-6), flat(1e-6), flat(25e-15), 400e-12, 1.2)
    assert with_cells - alone == pytest.approx(15e-6 * 400e-12 / 25e-15, rel=1e-6)


def test_float_level_and_its_limits():
    assert model.float_level(flat(10e-9), flat(25e-15), 0.0, 1.2, 15) == 1.2
    assert model.float_level(flat(10e-9), flat(25e-15), 100e-12, 1.2, 0) == 1.2
    assert model.float_level(flat(10e-9), flat(25e-15), 100e-12, 1.2, 15) == \
        pytest.approx(1.2 - 15 * 10e-9 * 100e-12 / 25e-15, rel=1e-6)
    with pytest.raises(ModelError):
        model.float_level(flat(10e-9), flat(25e-15), -1e-12, 1.2, 15)


def test_coupling_constant_and_stepped():
    assert model.coupling_drop(flat(2e-15), 1.2, 0.7, 25e-15) == pytest.approx(0.5 * 2 / 25, rel=1e-6)
    # 2 fF above 1.0 V, 1 fF below: 0.2 V at 2 fF and 0.3 V at 1 fF over 20 fF
    stepped = model.Table([0.0, 0.999, 1.001, 1.5], [1e-15, 1e-15, 2e-15, 2e-15], "coupling")
    drop = model.coupling_drop(stepped, 1.2, 0.7, 20e-15, points=2001)
    assert drop == pytest.approx((0.2 * 2e-15 + 0.3 * 1e-15) / 20e-15, rel=1e-3)


def test_bitline_differential_is_high_less_low():
    assert model.bitline_differential({"bl": 0.7, "blb": 1.2}) == pytest.approx(0.5)
    assert model.bitline_differential({"bl": 1.2, "blb": 0.7}) == pytest.approx(-0.5)


# ----------------------------------------------------------------------------
#  Sense inputs
# ----------------------------------------------------------------------------

def sense_loads(total=25e-15, sense=8e-15, conductance=0.4e-3):
    return {"total": flat(total), "input": flat(sense), "mutual": flat(0.0),
            "mux": flat(conductance), "coupling": flat(0.0), "other": flat(total)}


def test_sense_input_lags_by_current_times_its_share_over_conductance():
    # steady two-node RC under a constant current: lag = I Cs / (g Ctotal)
    current, total, sense, conductance = 30e-6, 25e-15, 8e-15, 0.4e-3
    bitline, follower = model.sense_levels(flat(current), flat(0.0),
                                           sense_loads(total, sense, conductance),
                                           500e-12, 500e-12, 1.2)
    lag = current * sense / (conductance * total)
    assert follower - bitline == pytest.approx(lag, rel=0.02)
    assert 1.2 - follower == pytest.approx(current * 500e-12 / total - lag, rel=0.02)


def test_sense_input_holds_once_the_mux_closes():
    loads = sense_loads()
    _, at_close = model.sense_levels(flat(30e-6), flat(0.0), loads, 300e-12, 300e-12, 1.2)
    bitline, held = model.sense_levels(flat(30e-6), flat(0.0), loads, 400e-12, 300e-12, 1.2)
    assert held == pytest.approx(at_close, abs=1e-9)
    assert bitline < held - 0.05


def test_mux_closing_outside_the_window_fails():
    with pytest.raises(ModelError, match="outside"):
        model.sense_levels(flat(30e-6), flat(0.0), sense_loads(), 300e-12, 400e-12, 1.2)


def test_bitline_levels_leak_on_the_high_line_from_release():
    # 15 cells leak 10 nA from BLB for 200 ps of float and 300 ps of window into 25 fF: 3 mV,
    # and the BL side runs ahead of the lumped line by the mux lag
    loads = sense_loads()
    levels = model.bitline_levels(flat(30e-6), flat(0.0), flat(10e-9), loads, 200e-12, 300e-12, (1.21, 1.22))
    assert levels["leak"] == pytest.approx(15 * 10e-9 * 500e-12 / 25e-15, rel=1e-4)
    assert levels["blb"] == pytest.approx(1.22 - levels["leak"], abs=1e-9)
    # BL loses one cell's leakage before the wordline and the read current after it
    edge = 1.21 - 10e-9 * 200e-12 / 25e-15
    assert levels["edge"] == pytest.approx(edge, rel=1e-6)
    lag = 30e-6 * 8e-15 / (0.4e-3 * 25e-15)
    assert levels["fall"] == pytest.approx(30e-6 * 300e-12 / 25e-15 + lag * 8 / 25, rel=1e-3)
    assert levels["sense"] - levels["bl"] == pytest.approx(lag, rel=0.03)


def test_bitline_levels_reject_a_wordline_before_release():
    ramp = model.Wordline.ramp(model.Table([0.0, 1.2], [0.0, 1.0], "gate"), 1.2, 80e-12)
    with pytest.raises(ModelError, match="before precharge release"):
        model.bitline_levels(flat(30e-6), flat(0.0), flat(0.0), sense_loads(), 20e-12, 300e-12, (1.2, 1.2),
                             wordline=ramp)


def test_sense_differential_is_the_bitline_one_less_the_lag():
    loads = sense_loads()
    levels = model.bitline_levels(flat(30e-6), flat(0.0), flat(0.0), loads, 0.0, 400e-12, (1.2, 1.2))
    sense = model.sense_differential(flat(30e-6), flat(0.0), flat(0.0), loads, 0.0, 400e-12, (1.2, 1.2))
    lag = 30e-6 * 8e-15 / (0.4e-3 * 25e-15)
    assert model.bitline_differential(levels) - sense == pytest.approx(lag, rel=0.03)


# ----------------------------------------------------------------------------
#  Margin screen
# ----------------------------------------------------------------------------

def test_sense_threshold_is_six_sigma_of_offset_and_noise():
    assert model.sense_threshold(0.006, 0.008) == pytest.approx(0.060)
    assert model.sense_threshold(0.008, 0.006) == pytest.approx(0.060)
    assert model.sense_threshold(0.006, 0.008, sigmas=3) == pytest.approx(0.030)


def test_weakest_fraction_known_answers():
    # differential 300 mV times the fraction, less 4 mV of leakage, against 40 mV: 0.147
    assert model.weakest_fraction(lambda f: 0.3 * f - 0.004, 0.040) == pytest.approx(0.044 / 0.3, abs=2e-4)
    # a window 60% as long fails at 1 / 0.6 of that fraction
    normal = model.weakest_fraction(lambda f: 0.3 * f, 0.040)
    margin = model.weakest_fraction(lambda f: 0.18 * f, 0.040)
    assert margin / normal == pytest.approx(1 / 0.6, rel=2e-3)


def test_weakest_fraction_needs_a_reading_nominal_and_a_failing_empty_cell():
    with pytest.raises(ModelError, match="nominal"):
        model.weakest_fraction(lambda f: 0.03 * f, 0.040)
    with pytest.raises(ModelError, match="no read current"):
        model.weakest_fraction(lambda f: 0.05 + 0.3 * f, 0.040)


# ----------------------------------------------------------------------------
#  Spreads
# ----------------------------------------------------------------------------

def test_pelgrom_sigma_known_values():
    assert model.pelgrom_sigma(0.0039, 1e-6, 1e-6) == pytest.approx(0.0039)
    assert model.pelgrom_sigma(0.0039, 2e-6, 2e-6) == pytest.approx(0.00195)
    assert model.pelgrom_sigma(0.0039, 4.8e-6, 0.3e-6) == pytest.approx(0.0039 / math.sqrt(1.44))
    with pytest.raises(ModelError):
        model.pelgrom_sigma(0.0039, 0.0, 1e-6)


def test_offset_sigma_root_sum_square_in_both_orders():
    sensitivities = {"pair": -1.0, "latch": 0.5}
    sigmas = {"pair": 0.003, "latch": 0.008}
    expected = math.hypot(0.003, 0.004)
    assert model.offset_sigma(sensitivities, sigmas) == pytest.approx(expected)
    assert model.offset_sigma(dict(reversed(list(sensitivities.items()))), sigmas) == pytest.approx(expected)
    with pytest.raises(ModelError):
        model.offset_sigma({"pair": 1.0}, {"latch": 0.003})


def test_read_spread_from_one_sigma_steps():
    assert model.read_spread([(0.53, 0.47), (0.46, 0.50)]) == pytest.approx(math.hypot(0.03, 0.02))
    assert model.read_spread([(0.46, 0.50), (0.53, 0.47)]) == pytest.approx(math.hypot(0.03, 0.02))


# ----------------------------------------------------------------------------
#  Failure probability and yield
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("x, tail", [(0.0, 0.5), (1.2815516, 0.1), (3.0, 1.3498980e-3),
                                     (6.0, 9.8658765e-10), (-1.2815516, 0.9)])
def test_gaussian_tail_known_values(x, tail):
    assert model.gaussian_tail(x) == pytest.approx(tail, rel=1e-6)


def test_tail_log10_far_out_matches_floating_point_where_both_work():
    for x in (29.99, 30.0, 30.01, 35.0, 37.0):
        assert model.tail_log10(x) == pytest.approx(math.log10(0.5 * math.erfc(x / math.sqrt(2))), rel=1e-7)
    assert model.tail_log10(60.0) < model.tail_log10(50.0) < model.tail_log10(40.0)


def test_margin_in_sigmas():
    assert model.margin_sigmas(0.05, [0.006, 0.008]) == pytest.approx(5.0)
    assert model.margin_sigmas(0.05, [0.008, 0.006]) == pytest.approx(5.0)
    with pytest.raises(ModelError):
        model.margin_sigmas(0.05, [0.0, 0.0])


def test_failure_counts_both_stored_values():
    assert model.failure_log10(3.0) == pytest.approx(math.log10(2 * 1.3498980e-3), rel=1e-6)
    assert model.failure_log10(0.0) == 0.0
    assert model.failure_log10(-2.0) == 0.0
    assert model.failure_log10(0.01) == pytest.approx(math.log10(2 * model.gaussian_tail(0.01)))


@pytest.mark.parametrize("failure, expected", [(0.0, 1.0), (1 / 256, math.exp(-1)),
                                               (1e-3, math.exp(-0.256)), (1.0, math.exp(-256))])
def test_yield_is_exp_minus_n_pf(failure, expected):
    assert model.yield_fraction(failure) == pytest.approx(expected, rel=1e-12)


def test_yield_rejects_a_probability_out_of_range():
    with pytest.raises(ModelError):
        model.yield_fraction(-1e-3)
    with pytest.raises(ModelError):
        model.yield_fraction(1.5)
