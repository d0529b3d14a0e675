# ============================================================================
#  test_netlist_loads.py  Typed wire loads against the present extraction
# ============================================================================

from pathlib import Path

import pytest

from grolen import netlist
from grolen.failure import spice_number, wire_capacitance

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "column.spice"
TOLERANCE = 0.03


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing; run make extract")
    nets = ["bl_0", "blb_0"] + [f"WL{row}" for row in range(netlist.ROWS)]
    return wire_capacitance(EXTRACTED.read_text(), nets)


@pytest.mark.parametrize("net", ["bl_0", "blb_0"])
def test_bitline_segments_follow_the_extraction(extracted, net):
    typed = netlist.ROWS * spice_number(netlist.BITLINE_C)
    assert typed == pytest.approx(extracted[net], rel=TOLERANCE), net


def test_wordline_segments_follow_the_extraction(extracted):
    mean = sum(extracted[f"WL{row}"] for row in range(netlist.ROWS)) / netlist.ROWS
    assert spice_number(netlist.WORDLINE_C) == pytest.approx(mean, rel=TOLERANCE)


def test_bitlines_load_alike(extracted):
    assert extracted["bl_0"] == pytest.approx(extracted["blb_0"], rel=TOLERANCE)
