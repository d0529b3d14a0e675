# ============================================================================
#  test_failure.py  Tests of the failure estimators and readers
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from grolen import failure
from grolen.failure import FailureError, UnresolvedError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2


def tail(beta):
    return 0.5 * math.erfc(beta / math.sqrt(2))


# ----------------------------------------------------------------------------
#  Importance sampling on a linear boundary
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("direction", [1, -1])
def test_importance_sampling_gives_the_gaussian_tail(direction):
    # |a| = 5 mV and m0 = 10 mV: beta 2, Pf 0.02275, shifted either way
    lost = direction * np.array([3e-3, -4e-3])
    pf, se = failure.importance_sample(lost, 10e-3, 4000, seed=1)
    assert pf == pytest.approx(tail(2.0), rel=0.05)
    assert 0 < se < 0.03 * pf


@pytest.mark.parametrize("direction", [1, -1])
def test_importance_sampling_with_a_failing_nominal(direction):
    # m0 = -4 mV on |a| = 4 mV: the nominal read fails, Pf = 1 - Pf(beta 1)
    lost = direction * np.array([0.0, 4e-3, 0.0])
    pf, _ = failure.importance_sample(lost, -4e-3, 4000, seed=2)
    assert pf == pytest.approx(1 - tail(1.0), rel=0.03)


def test_importance_sampling_in_the_far_tail():
    # beta 4 (Pf 3.17e-5) is out of reach of plain sampling with 4000 draws
    lost = np.array([1e-3, 1e-3, 1e-3, 1e-3])
    pf, se = failure.importance_sample(lost, 8e-3, 4000, seed=3)
    assert pf == pytest.approx(tail(4.0), rel=0.1)
    assert se < 0.05 * pf


def test_importance_estimate_is_near_its_standard_error():
    lost = np.array([2e-3, -1e-3, 2e-3])
    pf, se = failure.importance_sample(lost, 4.5e-3, 2000, seed=4)
    assert abs(pf - tail(1.5)) < 4 * se


def test_design_point_lies_on_the_boundary_along_a():
    lost = np.array([3e-3, -4e-3])
    shift = failure.design_point(lost, 10e-3)
    assert shift @ lost == pytest.approx(10e-3)
    assert shift == pytest.approx([1.2, -1.6])


def test_no_failing_importance_sample_is_an_error():
    # seed 5 puts both of two samples on the passing side
    with pytest.raises(FailureError, match="no importance sample"):
        failure.importance_sample(np.array([1e-3, 0.0]), 2e-3, 2, seed=5)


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


def test_sigmas_of_the_schematic_devices():
    # 3.9 mV um over sqrt(0.15 x 0.26) and over sqrt(4.8 x 0.13)
    bitcell = (ROOT / "cells" / "bitcell.spice").read_text()
    sense = (ROOT / "cells" / "sense_amp.spice").read_text()
    access = failure.delvto_sigma(3.9e-3, failure.device_area_um2(bitcell, "XMA1"))
    pair = failure.delvto_sigma(3.9e-3, failure.device_area_um2(sense, "XMin"))
    assert access == pytest.approx(19.75e-3, rel=1e-3)
    assert pair == pytest.approx(4.937e-3, rel=1e-3)


def test_every_model_device_is_in_its_schematic():
    for device in failure.DEVICES:
        text = (ROOT / "cells" / f"{device.cell}.spice").read_text()
        assert failure.device_area_um2(text, device.instance) > 0
    assert failure.KNOB in [device.path for device in failure.DEVICES]


def test_missing_device_fails():
    with pytest.raises(FailureError, match="XMZ"):
        failure.device_area_um2("XMA1 a b c d sg13_lv_nmos w=1u l=1u\n", "XMZ")


def test_delvto_coefficients_from_the_kit_text():
    text = (".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n"
            ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
    assert failure.delvto_coefficients(text) == {"nmos": 0.0039, "pmos": 0.0022}
    with pytest.raises(FailureError, match="pmos"):
        failure.delvto_coefficients(text.splitlines()[0])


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
