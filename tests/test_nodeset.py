# ============================================================================
#  test_nodeset.py  Node set filter and operating-point reader
# ============================================================================

import re
from pathlib import Path

import pytest

from grolen import nodeset


def test_held_and_driven_nodes_are_left_out():
    for name in ("time", "clk", "a4", "d0", "q7", "vdd_macro", "xdrv_a0.net1",
                 "xmacro.xarray.xcolumn0.xcell3_q", "xmacro.xarray.xcolumn0.net_0_1_n12_73",
                 "n.xmacro.xm1.nsg13_lv_nmos", "vmacro#branch"):
        assert not nodeset.wanted(name), name
    for name in ("xmacro.xcontrol.start_b", "xmacro.wl15", "xmacro.xarray.xcolumn0.bl_0",
                 "xload0.qff", "a4_r", "xmacro.a4_n"):
        assert nodeset.wanted(name), name


def test_levels_are_in_units_of_the_supply(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" time xmacro.sae xmacro.pre_n clk\n 0.0 0.0 1.08 1.08\n")
    levels = nodeset.read_point(path, vdd=1.08)
    assert levels == {"xmacro.sae": 0.0, "xmacro.pre_n": 1.0}
    text = nodeset.spice(levels)
    assert ".nodeset v(xmacro.pre_n)={1.00*vdd}" in text
    assert ".nodeset v(xmacro.sae)={0.00*vdd}" in text


@pytest.mark.parametrize("content", ["", " time xmacro.sae\n", " time xmacro.sae\n 0.0\n"])
def test_a_missing_or_short_row_fails(tmp_path, content):
    path = tmp_path / "point.txt"
    path.write_text(content)
    with pytest.raises(SystemExit):
        nodeset.read_point(path, vdd=1.2)


ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "benches" / "common" / "harness.spice", *sorted((ROOT / "cells").glob("*.spice"))]


def test_every_node_set_entry_exists_in_the_netlists():
    # a stale entry inside an instance that still exists stops ngspice
    names = re.findall(r"^\.nodeset v\(([^)]+)\)", (ROOT / nodeset.OUTPUT).read_text(), re.MULTILINE)
    assert len(names) > 1000
    texts = [path.read_text() for path in NETLISTS]
    assert nodeset.missing_nodes(names, texts) == []


def test_stale_entries_are_found():
    texts = [".subckt inner A B\nXM1 A B mid VSS sg13_lv_nmos w=1u\n.ends inner\n"
             ".subckt outer A\nXin A n1 inner\nXbuf n1 n2 VDD VSS sg13g2_buf_1\n.ends outer\n",
             "Xtop a outer\n"]
    # xin_mid is the flat name an extracted netlist gives the inner net
    names = ["xtop.n1", "xtop.xin.mid", "xtop.xbuf.internal", "xtop.xin_mid", "xtop.n9",
             "xtop.xgone.mid", "xtop.xin.gone", "xtop.xin_gone"]
    assert nodeset.missing_nodes(names, texts) == ["xtop.n9", "xtop.xgone.mid", "xtop.xin.gone",
                                                   "xtop.xin_gone"]
