# ============================================================================
#  test_column_layout.py  Ports of the drawn column
# ============================================================================

import importlib.util
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
METAL_PINS = {(8, 2), (10, 2), (30, 2)}


def schematic_ports():
    text = (ROOT / "cells" / "column.spice").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(".subckt column"))
    return line.split()[2:]


def test_every_port_is_labelled_once_on_metal(tmp_path):
    spec = importlib.util.spec_from_file_location("column_layout", ROOT / "layout" / "column.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    path = tmp_path / "column.gds"
    module.build(path)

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
