# ============================================================================
#  test_slice.py  Tests of the one-bit macro slice generator
# ============================================================================

import re
from pathlib import Path

import pytest

from grolen import netlist

ROOT = Path(__file__).resolve().parents[1]
TOP = (ROOT / "cells" / "grolen.spice").read_text()
SLICE = netlist.grolen_slice()
ARRAY = netlist.array_slice()


def statements(text):
    return [[token for line in group for token in netlist.words(line)]
            for group in netlist.statements(text)]


def instances(text):
    return [tokens for tokens in statements(text) if tokens and tokens[0][:1] in ("X", "x")]


def ports(text, name):
    return netlist.subcircuit_ports(text)[name]


# ----------------------------------------------------------------------------
#  Top
# ----------------------------------------------------------------------------

def test_top_ports_keep_bit_zero():
    full = ports(TOP, "grolen")
    cut = ports(SLICE, "grolen_slice")
    dropped = {f"{pin}{bit}" for pin in ("D", "Q") for bit in range(1, 8)}
    assert cut == [port for port in full if port not in dropped]
    assert "D0" in cut and "Q0" in cut


def test_top_keeps_one_bit_of_periphery():
    used = [tokens[-1] for tokens in instances(SLICE)]
    full = [tokens[-1] for tokens in instances(TOP)]
    assert used.count("input_register") == 7
    assert used.count("write_driver") == 1
    assert used.count("output_latch") == 1
    assert used.count("wordline_driver") == full.count("wordline_driver") == 18
    assert used.count("control") == used.count("row_decoder") == 1
    assert used.count("array_slice") == 1 and "array" not in used


# Instances of the top that the slice leaves out, each with its reason
CUT = {**{f"Xreg_d{bit}": f"data register of bit {bit}" for bit in range(1, 8)},
       **{f"Xwrite{bit}": f"write driver of bit {bit}" for bit in range(1, 8)},
       **{f"Xlatch{bit}": f"output latch of bit {bit}" for bit in range(1, 8)}}


def test_every_top_instance_is_kept_or_cut_for_its_bit():
    kept = {tokens[0] for tokens in instances(SLICE)}
    for tokens in instances(TOP):
        name = tokens[0]
        if name in CUT:
            bit = int(name[-1])
            assert name not in kept, name
            assert any(re.fullmatch(rf"[A-Za-z_]+{bit}", net) for net in tokens[1:-1]), name
        else:
            assert name in kept, f"{name} is neither in the slice nor cut for a bit"
    assert len(kept) == len(instances(TOP)) - len(CUT)


def test_top_copies_the_kept_lines():
    full = {tokens[0]: tokens for tokens in instances(TOP)}
    for tokens in instances(SLICE):
        if tokens[-1] != "array_slice":
            assert tokens == full[tokens[0]], tokens[0]


def test_array_instance_matches_the_slice_ports():
    array = next(tokens for tokens in instances(SLICE) if tokens[-1] == "array_slice")
    assert len(netlist.plain(array)) - 2 == len(ports(ARRAY, "array_slice"))
    assert not any(re.fullmatch(r"(wd|wdb|so|sob)[1-7]", net) for net in array)


def test_top_follows_an_edit(tmp_path):
    # a new block on a new net, and a new per-bit family
    edited = TOP.replace("Xwl_rep  rwlb kill_b rwl VDD VSS wordline_driver",
                         "Xwl_rep  rwlb kill_b rwl VDD VSS wordline_driver\n"
                         "Xwl_margin rwlmb kill_b rwlm VDD VSS wordline_driver")
    edited = edited.replace(".ends grolen", "".join(
        f"XCq{bit} Q{bit} VSS cparasitic c=1f\n" for bit in range(8)) + ".ends grolen")
    source = tmp_path / "grolen.spice"
    source.write_text(edited)
    names = [tokens[0] for tokens in instances(netlist.grolen_slice(source))]
    assert "Xwl_margin" in names
    assert "XCq0" in names and "XCq1" not in names


def test_top_without_array_fails(tmp_path):
    source = tmp_path / "grolen.spice"
    source.write_text(re.sub(r"(?m)^Xarray.*\n(\+.*\n)*", "", TOP))
    with pytest.raises(SystemExit):
        netlist.grolen_slice(source)


# ----------------------------------------------------------------------------
#  Array
# ----------------------------------------------------------------------------

def test_every_wordline_carries_sixteen_cells():
    header, body = netlist.subcircuit(ARRAY, "array_slice")
    taps = {}
    for group in body:
        tokens = [token for line in group for token in netlist.words(line)]
        if not tokens or tokens[0][:1] not in ("X", "x"):
            continue
        if tokens[-1] == "wordline_load":
            taps.setdefault(tokens[1], []).append("load")
        elif tokens[-1] in ("column", "partner"):
            for net in tokens[1:17]:
                taps.setdefault(net, []).append(tokens[-1])
    expected = {}
    for row in range(16):
        expected[f"wl{row}_1"] = ["column"]
        expected[f"wl{row}_2"] = ["partner"]
        expected[f"wl{row}_16"] = ["load"]
    assert taps == expected


def test_every_array_instance_is_kept_or_is_another_bit():
    _, full_body = netlist.subcircuit(netlist.array(), "array")
    kept = {tokens[0] for tokens in instances(ARRAY)}
    cut = []
    for group in full_body:
        tokens = [token for line in group for token in netlist.words(line)]
        if not tokens or tokens[0][:1] not in ("X", "x"):
            continue
        if tokens[0] not in kept:
            cut.append(tokens[0])
            assert tokens[-1] in ("column", "partner"), tokens[0]
            assert not tokens[0].endswith("0"), tokens[0]
    assert sorted(cut) == sorted([f"Xcolumn{bit}" for bit in range(1, 8)]
                                 + [f"Xpartner{bit}" for bit in range(1, 8)])


def test_array_keeps_wire_and_replica():
    full_header, full_body = netlist.subcircuit(netlist.array(), "array")
    kept = {tokens[0] for tokens in instances(ARRAY)}
    for group in full_body:
        tokens = [token for line in group for token in netlist.words(line)]
        if tokens and tokens[0][:1] == "X" and tokens[-1] not in ("column", "partner"):
            assert tokens[0] in kept, tokens[0]


def test_wordline_load_is_fourteen_access_devices():
    cell = {tokens[0]: dict(token.split("=") for token in tokens[6:])
            for tokens in instances((ROOT / "cells" / "bitcell.spice").read_text())}
    loads = [tokens for tokens in instances(ARRAY) if tokens[0].startswith("XMA")]
    assert len(loads) == 2
    rails = []
    for tokens in loads:
        sizes = dict(token.split("=") for token in tokens[6:])
        original = cell[tokens[0]]
        assert tokens[2] == "WL" and tokens[1] == tokens[3]
        assert sizes.pop("ng") == "14"
        assert sizes["l"] == original["l"]
        for name in ("w", "ad", "as", "pd", "ps"):
            assert float(sizes[name][:-1]) == pytest.approx(14 * float(original[name][:-1]))
            assert sizes[name][-1] == original[name][-1]
        rails.append(tokens[1])
    assert sorted(rails) == ["VDD", "VSS"]


def test_scaled_keeps_the_unit():
    assert netlist.scaled("w=0.15u", 14) == "w=2.1u"
    assert netlist.scaled("ad=6.7e-14", 2) == "ad=1.34e-13"
    with pytest.raises(SystemExit):
        netlist.scaled("w={wide}", 2)


def test_bitcell_without_wordline_devices_fails(tmp_path):
    source = tmp_path / "bitcell.spice"
    source.write_text((ROOT / "cells" / "bitcell.spice").read_text().replace(" WL ", " WLX "))
    with pytest.raises(SystemExit):
        netlist.wordline_load(14, source)
