# ============================================================================
#  test_failure.py  Tests of the failure estimators and readers
# ============================================================================

import math
import os
from pathlib import Path

import numpy as np
import pytest

from grolen import failure, failure_bench
from grolen.failure import FailureError, UnresolvedError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2


def tail(beta):
    return 0.5 * math.erfc(beta / math.sqrt(2))


# ----------------------------------------------------------------------------
#  Importance estimator on a linear boundary
# ----------------------------------------------------------------------------

def importance(lost, margin, count, seed, shifted=None):
    """Importance estimate of Pf(a . z > m0), the shift placed from `shifted` dims of a."""
    lost = np.asarray(lost, float)
    fitted = lost.copy()
    if shifted is not None:
        fitted[[index for index in range(lost.size) if index not in shifted]] = 0.0
    shift = failure.design_point(fitted, margin)
    points = failure.shifted_draw(shift, count, seed)
    fails = points @ lost > margin
    return failure.importance_estimate(fails, failure.likelihood_ratio(points, shift))


@pytest.mark.parametrize("direction", [1, -1])
def test_importance_estimate_at_four_sigma(direction):
    # |a| = 2 mV and m0 = 8 mV: beta 4, Pf 3.167e-5, where a weight
    # normaliser off by exp(beta^2 / 2) or a missing variance is orders off
    lost = direction * np.array([1e-3, -1e-3, 1e-3, 1e-3])
    pf, se = importance(lost, 8e-3, 4000, seed=3)
    assert pf == pytest.approx(tail(4.0), rel=0.05)
    assert se < 0.05 * pf
    low, high = failure.interval(pf, se)
    assert low < tail(4.0) < high


@pytest.mark.parametrize("direction", [1, -1])
def test_importance_estimate_at_two_sigma(direction):
    # |a| = 5 mV and m0 = 10 mV: beta 2, Pf 0.02275, shifted either way
    lost = direction * np.array([3e-3, -4e-3])
    pf, se = importance(lost, 10e-3, 4000, seed=1)
    assert pf == pytest.approx(tail(2.0), rel=0.05)
    assert 0 < se < 0.03 * pf


@pytest.mark.parametrize("direction", [1, -1])
def test_importance_estimate_with_a_failing_nominal(direction):
    # m0 = -4 mV on |a| = 4 mV: the nominal read fails, Pf = 1 - Pf(beta 1)
    lost = direction * np.array([0.0, 4e-3, 0.0])
    pf, _ = importance(lost, -4e-3, 4000, seed=2)
    assert pf == pytest.approx(1 - tail(1.0), rel=0.03)


def test_importance_estimate_with_unshifted_dimensions():
    # The shift is placed from the first two of four dims only, as the bench
    # places it from the devices of its linear fit. It lands too far out
    # (|mu| 3.35 against beta 3), which costs samples but not the answer.
    lost = np.array([2e-3, 2e-3, 1e-3, 1e-3])
    margin = 3.0 * float(np.linalg.norm(lost))
    pf, se = importance(lost, margin, 8000, seed=1, shifted=(0, 1))
    assert abs(pf - tail(3.0)) < 3 * se
    assert pf == pytest.approx(tail(3.0), rel=0.15)


def test_likelihood_ratio_values():
    shift = np.array([1.0, -2.0])
    points = np.array([[0.0, 0.0], [1.0, -2.0], [2.0, 1.0]])
    ratios = failure.likelihood_ratio(points, shift)
    # exp(-mu.z + |mu|^2 / 2) with |mu|^2 = 5
    assert ratios == pytest.approx([math.exp(2.5), math.exp(-2.5), math.exp(2.5)])
    assert failure.likelihood_ratio(points, np.zeros(2)) == pytest.approx([1.0, 1.0, 1.0])


def test_shifted_draw_is_fixed_by_its_seed_and_centred_on_the_shift():
    first = failure.shifted_draw([3.0, -1.0], 4000, seed=9)
    assert np.array_equal(first, failure.shifted_draw([3.0, -1.0], 4000, seed=9))
    assert first.mean(axis=0) == pytest.approx([3.0, -1.0], abs=0.05)
    assert first.std(axis=0) == pytest.approx([1.0, 1.0], abs=0.05)


def test_importance_estimate_counts_only_failures():
    pf, se = failure.importance_estimate([True, False, True, False], [0.5, 9.0, 0.25, 9.0])
    assert pf == pytest.approx(0.1875)
    assert se == pytest.approx(np.std([0.5, 0.0, 0.25, 0.0], ddof=1) / 2)


@pytest.mark.parametrize("fails, weights, message", [
    ([False, False], [1.0, 1.0], "no importance sample"),
    ([True, False], [1.0], "pair up"),
    ([True], [1.0], "pair up"),
    ([True, False], [-1.0, 1.0], "negative"),
    ([True, False], [math.inf, 1.0], "finite")])
def test_bad_importance_input_fails(fails, weights, message):
    with pytest.raises(FailureError, match=message):
        failure.importance_estimate(fails, weights)


def test_interval_is_two_sided_and_floored():
    assert failure.interval(0.2, 0.01) == pytest.approx((0.1804, 0.2196))
    assert failure.interval(0.01, 0.02) == pytest.approx((0.0, 0.0492))
    with pytest.raises(FailureError):
        failure.interval(0.0, 0.01)


def test_design_point_lies_on_the_boundary_along_a():
    lost = np.array([3e-3, -4e-3])
    shift = failure.design_point(lost, 10e-3)
    assert shift @ lost == pytest.approx(10e-3)
    assert shift == pytest.approx([1.2, -1.6])


def test_zero_sensitivity_is_an_error():
    with pytest.raises(FailureError):
        failure.design_point(np.zeros(3), 5e-3)


# ----------------------------------------------------------------------------
#  Sampled count and ratio
# ----------------------------------------------------------------------------

def test_sampled_estimate_and_binomial_error():
    pf, se = failure.sampled_estimate(49, 200)
    assert pf == pytest.approx(0.245)
    assert se == pytest.approx(math.sqrt(0.245 * 0.755 / 200))


def test_ratio_is_importance_over_sampled():
    assert failure.pf_ratio(0.3, 0.2) == pytest.approx(1.5)
    assert failure.pf_ratio(0.2, 0.3) == pytest.approx(2 / 3)


def test_zero_failures_are_reported():
    with pytest.raises(FailureError, match="no read of 200 failed"):
        failure.check_count(0, 200)
    with pytest.raises(FailureError, match="no ratio"):
        failure.pf_ratio(0.1, 0.0)


def test_all_failures_are_reported():
    with pytest.raises(FailureError, match="every read of 200 failed"):
        failure.check_count(200, 200)


def test_a_count_in_between_passes():
    failure.check_count(1, 200)
    failure.check_count(199, 200)


# ----------------------------------------------------------------------------
#  Linear margin from flip points
# ----------------------------------------------------------------------------

def test_linear_margin_signs_in_both_orders():
    # device 0 raises the flip point by 2 mV a sigma of 4 mV, so it adds
    # margin; device 2 lowers it by 1 mV a sigma of 10 mV; device 1 is the knob
    sigmas = np.array([4e-3, 3e-3, 10e-3])
    up = np.array([7e-3, 0.0, 4e-3])
    down = np.array([3e-3, 0.0, 6e-3])
    margin, lost = failure.linear_margin(5e-3, up, down, sigmas, sigmas, knob=1)
    assert margin == pytest.approx(5e-3)
    assert lost == pytest.approx([-2e-3, 3e-3, 1e-3])

    swapped = failure.linear_margin(5e-3, up[::-1], down[::-1], sigmas[::-1],
                                    sigmas[::-1], knob=1)[1]
    assert swapped == pytest.approx(lost[::-1])


def test_linear_margin_needs_positive_steps():
    with pytest.raises(FailureError):
        failure.linear_margin(1e-3, [0.0], [0.0], [0.0], [1e-3], knob=0)


# ----------------------------------------------------------------------------
#  Flip-point search
# ----------------------------------------------------------------------------

def test_bisection_finds_each_flip_point():
    flips = np.array([-12.3e-3, 0.7e-3, 25.1e-3])
    search = failure.Bisection(3, -0.04, 0.04)
    low, high = search.ends()
    search.check_ends(low > flips, high > flips)
    for _ in range(11):
        search.update(search.probes() > flips)
    assert search.width() < 0.04e-3
    assert search.flips() == pytest.approx(flips, abs=0.04e-3)


def test_bisection_rejects_a_flip_outside_the_range():
    flips = np.array([0.0, 55e-3])
    search = failure.Bisection(2, -0.04, 0.04)
    low, high = search.ends()
    with pytest.raises(FailureError, match="case 1"):
        search.check_ends(low > flips, high > flips)


# ----------------------------------------------------------------------------
#  Simulator output
# ----------------------------------------------------------------------------

def test_clean_run_gives_flags_and_gap():
    fails, gap = failure.read_run((CASES / "failure_run_clean.log").read_text(), 4, VDD)
    assert list(fails) == [False, True, False, True]
    assert gap == pytest.approx(65.8706e-12)


@pytest.mark.parametrize("case, message", [
    ("failure_run_missing.log", "3 decisions for 4"),
    ("failure_run_garbled.log", "garbled"),
    ("failure_run_op_failed.log", "Transient op started"),
    ("failure_run_no_gap.log", "ngspice: Error"),
])
def test_bad_run_output_fails(case, message):
    with pytest.raises(FailureError, match=message):
        failure.read_run((CASES / case).read_text(), 4, VDD)


def test_unresolved_latch_is_its_own_error():
    with pytest.raises(UnresolvedError):
        failure.read_run((CASES / "failure_run_unresolved.log").read_text(), 4, VDD)


def test_empty_and_extra_output_fail():
    with pytest.raises(FailureError):
        failure.read_run("", 4, VDD)
    text = (CASES / "failure_run_clean.log").read_text()
    with pytest.raises(FailureError, match="unexpected"):
        failure.read_run(text + "decision 4 1.2\n", 4, VDD)
    with pytest.raises(FailureError, match="unexpected"):
        failure.read_run(text + "decision 0 1.2\n", 4, VDD)


# ----------------------------------------------------------------------------
#  Netlist and kit readers
# ----------------------------------------------------------------------------

def test_wire_capacitance_sums_every_c_line_of_a_net():
    text = (CASES / "failure_netlist.spice").read_text()
    totals = failure.wire_capacitance(text, ["bl_0", "blb_0", "sbl", "sblb"])
    assert totals["bl_0"] == pytest.approx(11.7e-15)
    assert totals["blb_0"] == pytest.approx(14.3e-15)
    assert totals["sbl"] == pytest.approx(2.25e-15)
    assert totals["sblb"] == pytest.approx(2.15e-15)


def test_wire_capacitance_of_a_missing_net_fails():
    text = (CASES / "failure_netlist.spice").read_text()
    with pytest.raises(FailureError, match="bl_1"):
        failure.wire_capacitance(text, ["bl_0", "bl_1"])


HIERARCHY = """
.subckt pair a b vdd vss
XMa a b vss vss sg13_lv_nmos w=1.0u l=0.13u  $ a comment w=9u
XMb a b vdd vdd sg13_lv_pmos
+ w=2.0u l=0.15u ng=2
XCa a vss cparasitic c={1f / 2}
.ends pair
* a comment line
.subckt top in out vdd vss
Xleft in out vdd vss pair
Xright out in vdd vss pair
XMc out in vss vss sg13_lv_nmos w=0.5u l=0.2u
.ends top
"""


def test_kit_transistors_walk_the_hierarchy():
    devices = failure.kit_transistors([HIERARCHY], "top")
    assert [(device.path, device.kind) for device in devices] == [
        ("xleft.xma", "nmos"), ("xleft.xmb", "pmos"), ("xright.xma", "nmos"),
        ("xright.xmb", "pmos"), ("xmc", "nmos")]
    assert devices[1].width == pytest.approx(2.0e-6)
    assert devices[1].length == pytest.approx(0.15e-6)
    assert devices[0].width == pytest.approx(1.0e-6)
    assert devices[4].alter(3, "delvto", 0.0125) == \
        "alter @n.x3.xmc.nsg13_lv_nmos[delvto] = 0.0125"


@pytest.mark.parametrize("edit, message", [
    (("Xright out in vdd vss pair", "Xright out in vdd vss triple"), "triple"),
    (("w=0.5u l=0.2u", "w=0.5u l=0.2u m=2"), "m set"),
    (("w=0.5u l=0.2u", "w=0.5u"), "no w or l"),
    ((".subckt top", ".subckt pair"), "twice")])
def test_bad_hierarchies_fail(edit, message):
    with pytest.raises(FailureError, match=message):
        failure.kit_transistors([HIERARCHY.replace(*edit)], "top")


def test_missing_top_fails():
    with pytest.raises(FailureError, match="no subcircuit"):
        failure.kit_transistors([HIERARCHY], "column")


def test_every_model_device_is_in_the_failure_column():
    kit = Path(os.environ["PDK_ROOT"]) / failure_bench.KIT_CELLS
    texts = [(ROOT / name).read_text() for name in failure_bench.COLUMN_FILES] + [kit.read_text()]
    devices = failure.kit_transistors(texts, "failure_column")
    paths = [device.path for device in devices]
    assert len(paths) == len(set(paths))
    assert set(failure.FITTED) <= set(paths)
    assert failure.KNOB in failure.FITTED
    # 16 cells of six, and the SAE buffer of the sample
    assert sum(path.startswith("xcell") for path in paths) == 96
    assert {"xsae.xn0", "xsae.xp1"} <= set(paths)


@pytest.mark.parametrize("text, value", [
    ("0.15u", 0.15e-6), ("13.65f", 13.65e-15), ("1.25e-14", 1.25e-14),
    ("2MEG", 2e6), ("4", 4.0), ("-3m", -3e-3)])
def test_spice_numbers(text, value):
    assert failure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2.3", "1x", "nan"])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(FailureError):
        failure.spice_number(text)


# ----------------------------------------------------------------------------
#  Mismatch header
# ----------------------------------------------------------------------------

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.option seed=1 reltol=1e-4 method=gear
.temp 27
"""


def test_mismatch_header_selects_the_mismatch_section_and_seed():
    text = failure.mismatch_header(HEADER, 7)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_tt\n" in text
    assert text.count("seed") == 1
    assert text.startswith(".option seed=7\n")
    assert "reltol=1e-4 method=gear" in text


def test_mismatch_header_needs_the_lv_library():
    with pytest.raises(FailureError, match="cornerMOSlv"):
        failure.mismatch_header(HEADER.replace("cornerMOSlv", "cornerMOSxx"), 1)
