# ============================================================================
#  test_rules.py  Tests of the LU.b and wide-metal spacing script
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_case(name, folder, reverse=False):
    """Writes the rectangles of a case file, in um, to a GDS file."""
    lines = [line.split() for line in (CASES / name).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if reverse:
        lines.reverse()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, *numbers in lines:
        index = layout.layer(*rules.LAYERS[layer])
        x1, y1, x2, y2 = (float(v) for v in numbers)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = folder / name.replace(".txt", ".gds")
    layout.write(str(path))
    return path


def run(name, folder, *options):
    return rules.main([str(write_case(name, folder)), *options])


def kit_verdict(name):
    """Rules the kit's deck reported on a case, from its verdict line."""
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("# verdict "):
            words = line[len("# verdict "):].split(",")[0].split()
            return [] if words == ["clean"] else sorted(words)
    raise AssertionError(f"{name} has no verdict line")


def fired(findings):
    return sorted(finding.split(":")[0] for finding in findings)


JUDGED = sorted(path.name for path in CASES.glob("rules_*.txt") if "# verdict " in path.read_text())


# ----------------------------------------------------------------------------
#  Tie distance
# ----------------------------------------------------------------------------

def test_tie_far_fails_and_measures_the_far_corner(tmp_path):
    layout = rules.Layout(write_case("rules_tie_far.txt", tmp_path))
    findings, farthest = rules.tie_distance(layout)
    assert findings
    assert farthest == pytest.approx(25.0, abs=0.05)
    assert run("rules_tie_far.txt", tmp_path, "--rule", "tie") == 1


def test_tie_near_passes(tmp_path):
    layout = rules.Layout(write_case("rules_tie_near.txt", tmp_path))
    findings, farthest = rules.tie_distance(layout)
    assert findings == []
    assert farthest == pytest.approx(16.0, abs=0.05)
    assert run("rules_tie_near.txt", tmp_path, "--rule", "tie") == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_takes_the_farther_square_in_either_order(tmp_path, reverse):
    layout = rules.Layout(write_case("rules_tie_two.txt", tmp_path, reverse))
    findings, farthest = rules.tie_distance(layout)
    assert farthest == pytest.approx(25.0, abs=0.05)
    assert len(findings) == 1


def test_uncontacted_p_plus_is_no_tie(tmp_path):
    layout = rules.Layout(write_case("rules_tie_uncontacted.txt", tmp_path))
    findings, farthest = rules.tie_distance(layout)
    assert farthest is None
    assert findings and "no contacted substrate tie" in findings[0]


def test_n_plus_in_nwell_is_left_out(tmp_path):
    layout = rules.Layout(write_case("rules_tie_nwell.txt", tmp_path))
    findings, farthest = rules.tie_distance(layout)
    assert findings == []
    assert farthest == pytest.approx(10.0, abs=0.05)


def test_tie_rule_without_activ_fails(tmp_path):
    assert run("rules_metal_only.txt", tmp_path, "--rule", "tie") == 2


# ----------------------------------------------------------------------------
#  Wide-metal spacing
# ----------------------------------------------------------------------------

def test_metal1_beside_wide_line_too_close(tmp_path):
    layout = rules.Layout(write_case("rules_m1_wide_close.txt", tmp_path))
    findings, _ = rules.wide_space(layout)
    assert len(findings) == 1
    assert "0.200 um" in findings[0] and "needs 0.22" in findings[0]
    assert run("rules_m1_wide_close.txt", tmp_path, "--rule", "space") == 1


@pytest.mark.parametrize("case", ["rules_m1_wide_clear.txt", "rules_m1_short_run.txt",
                                  "rules_m1_narrow.txt"])
def test_metal1_cases_that_pass(tmp_path, case):
    findings, _ = rules.wide_space(rules.Layout(write_case(case, tmp_path)))
    assert findings == []
    assert run(case, tmp_path, "--rule", "space") == 0


def test_metal2_needs_more_than_metal1(tmp_path):
    findings, _ = rules.wide_space(rules.Layout(write_case("rules_m2_wide_close.txt", tmp_path)))
    assert len(findings) == 1 and "needs 0.24" in findings[0]


def test_large_metal3_needs_the_wide_space(tmp_path):
    findings, _ = rules.wide_space(rules.Layout(write_case("rules_m3_large_close.txt", tmp_path)))
    assert len(findings) == 1 and "needs 0.6" in findings[0]


def test_topmetal2(tmp_path):
    close, _ = rules.wide_space(rules.Layout(write_case("rules_topmetal2_close.txt", tmp_path)))
    clear, _ = rules.wide_space(rules.Layout(write_case("rules_topmetal2_clear.txt", tmp_path)))
    assert len(close) == 1 and "needs 5" in close[0]
    assert clear == []


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("case", JUDGED)
def test_wide_space_agrees_with_the_kit_deck(tmp_path, case, reverse):
    findings, _ = rules.wide_space(rules.Layout(write_case(case, tmp_path, reverse)))
    assert fired(findings) == kit_verdict(case)


def test_every_wide_metal_case_has_a_verdict():
    spacing = {path.name for path in CASES.glob("rules_*.txt") if not path.name.startswith("rules_tie")}
    assert spacing - {"rules_activ_only.txt"} <= set(JUDGED)


def test_partly_wide_line_is_judged_on_its_wide_part(tmp_path):
    # the wide part ends at 1.5 um, and the marker reaches 0.092 um past it
    # where the corner is still within 0.22 um
    findings, _ = rules.wide_space(rules.Layout(write_case("rules_m1_partly_wide.txt", tmp_path)))
    assert len(findings) == 1
    assert "0.200 um" in findings[0] and "(0.500, 0.000)-(0.700, 1.592)" in findings[0]
    findings, _ = rules.wide_space(rules.Layout(write_case("rules_m2_partly_wide.txt", tmp_path)))
    assert len(findings) == 1 and "0.230 um" in findings[0] and "needs 0.24" in findings[0]


def test_short_bulge_on_the_far_side_passes(tmp_path):
    findings, _ = rules.wide_space(rules.Layout(write_case("rules_m1_bulge_far.txt", tmp_path)))
    assert findings == []


@pytest.mark.parametrize("case, gap", [("rules_m1_one_nm_over.txt", "0.200"),
                                       ("rules_m1_just_over.txt", "0.200"),
                                       ("rules_m3_just_over.txt", "0.220")])
def test_lines_just_over_the_width_are_wide(tmp_path, case, gap):
    findings, _ = rules.wide_space(rules.Layout(write_case(case, tmp_path)))
    assert len(findings) == 1 and f"{gap} um" in findings[0]


@pytest.mark.parametrize("case, note", [("rules_m1_narrow.txt", "M1.e: no Metal1 wider than 0.3 um"),
                                        ("rules_m3_at_width.txt", "M3.e: no Metal3 wider than 0.39 um")])
def test_lines_exactly_at_the_width_are_not_wide(tmp_path, case, note):
    findings, notes = rules.wide_space(rules.Layout(write_case(case, tmp_path)))
    assert findings == []
    assert note in notes


def test_pieces_are_merged_before_the_width_and_run(tmp_path):
    for case in ("rules_m1_abutting_halves.txt", "rules_m1_end_to_end.txt"):
        findings, _ = rules.wide_space(rules.Layout(write_case(case, tmp_path)))
        assert fired(findings) == ["M1.e"]


def test_l_shape_counts_the_run_along_the_foot_only(tmp_path):
    findings, _ = rules.wide_space(rules.Layout(write_case("rules_m1_l_shape.txt", tmp_path)))
    assert len(findings) == 1 and "(0.628, 0.500)-(3.000, 0.700)" in findings[0]


# Listed misses against the rule as written. The kit's deck passes these and
# the script follows the deck, so each is an expected failure until the rule
# is measured unshielded.
WRITTEN_RULE_MISSES = ["rules_m1_both_wide.txt", "rules_m1_notch.txt"]


@pytest.mark.xfail(strict=True, reason="shielded check passes wide metal facing wide metal")
@pytest.mark.parametrize("case", WRITTEN_RULE_MISSES)
def test_wide_metal_facing_wide_metal(tmp_path, case):
    findings, _ = rules.wide_space(rules.Layout(write_case(case, tmp_path)))
    assert fired(findings) == ["M1.e", "M1.e"]


def test_space_rule_without_metal_fails(tmp_path):
    assert run("rules_activ_only.txt", tmp_path, "--rule", "space") == 2


# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file at all")
    assert rules.main([str(path)]) == 2
