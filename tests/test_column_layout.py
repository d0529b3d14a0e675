# ============================================================================
#  test_column_layout.py  Ports and device sizes of the drawn column
# ============================================================================

import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
METAL_PINS = {(8, 2), (10, 2), (30, 2)}

# drawn device and its instances in sense_amp.spice
SENSE_DEVICES = {
    "tail":    ["XMtail"],
    "input":   ["XMin", "XMinb"],
    "cross_n": ["XMn", "XMnb"],
    "cross_p": ["XMp", "XMpb"],
    "reset_l": ["XMrl", "XMrlb"],
    "reset_d": ["XMrd", "XMrdb"],
    "out_n":   ["XMso_n", "XMsob_n"],
    "out_p":   ["XMso_p", "XMsob_p"],
}


def load_column():
    spec = importlib.util.spec_from_file_location("column_layout", ROOT / "layout" / "column.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_ports():
    text = (ROOT / "cells" / "column.spice").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(".subckt column"))
    return line.split()[2:]


def cell_sizes():
    sizes = {}
    for line in (ROOT / "cells" / "sense_amp.spice").read_text().splitlines():
        found = re.match(r"(XM\w+)\s.*\sw=([\d.]+)u\s+l=([\d.]+)u(?:\s+ng=(\d+))?", line)
        if found:
            sizes[found[1]] = (float(found[2]), float(found[3]), int(found[4] or 1))
    return sizes


def test_sense_table_matches_the_cell():
    table = load_column().SENSE
    sizes = cell_sizes()
    assert sorted(table) == sorted(SENSE_DEVICES)
    for name, instances in SENSE_DEVICES.items():
        for instance in instances:
            assert sizes[instance] == table[name], instance


def test_every_port_is_labelled_once_on_metal(tmp_path):
    path = tmp_path / "column.gds"
    load_column().build(path)

    layout = db.Layout()
    layout.read(str(path))
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                assert (info.layer, info.datatype) in METAL_PINS, shape.text.string
                found.append(shape.text.string)
    assert sorted(found) == sorted(schematic_ports())
    assert len(schematic_ports()) == 30


TWINS = [("SO", "SOB"), ("drain", "drainb"), ("latch", "latchb"), ("VDD", "VSS")]


def test_risers_are_mirrored_about_the_centre():
    column = load_column()
    for first, second in TWINS:
        assert column.RISER[first] + column.RISER[second] == pytest.approx(2 * column.CENTRE), first
    assert column.RISER["SAE"] == pytest.approx(column.CENTRE)


def test_latch_risers_have_twin_neighbours():
    column = load_column()
    twin = {a: b for pair in TWINS for a, b in (pair, pair[::-1])}
    nets = [net for _, net in sorted((x, net) for net, x in column.RISER.items())]

    def neighbours(net):
        index = nets.index(net)
        return {nets[i] for i in (index - 1, index + 1) if 0 <= i < len(nets)}

    for first, second in TWINS[:3]:
        assert {twin.get(net, net) for net in neighbours(first)} == neighbours(second), first


def test_bitlines_sit_alike_between_their_supply_lines():
    column = load_column()
    bitline_half, supply_half = 0.10, 0.10
    bl_gap = column.VSS_X - supply_half - (column.LEG_X + bitline_half)
    blb_gap = (column.CELL_W - column.LEG_X - bitline_half) - (column.VDD_X + supply_half)
    assert bl_gap == pytest.approx(blb_gap)
