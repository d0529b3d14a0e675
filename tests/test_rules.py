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
