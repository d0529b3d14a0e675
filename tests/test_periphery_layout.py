# ============================================================================
#  test_periphery_layout.py  Pitch and ports of the drawn periphery
# ============================================================================

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
METAL_PINS = {(8, 2), (10, 2), (30, 2)}
METAL1 = (8, 0)
METAL3 = (30, 0)
PITCH = 2.73


def load_periphery():
    spec = importlib.util.spec_from_file_location("periphery_layout", ROOT / "layout" / "periphery.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_ports(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(f".subckt {name} "))
    return line.split()[2:]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("periphery")
    load_periphery().build(folder)
    layouts = {}
    for name in ("wordline_driver", "row_decoder"):
        layout = db.Layout()
        layout.read(str(folder / f"{name}.gds"))
        layouts[name] = layout
    return layouts


def labels(layout):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                assert (info.layer, info.datatype) in METAL_PINS, shape.text.string
                found.append(shape.text.string)
    return found


def rail_heights(layout):
    """Centres of the Metal1 rails that reach the output edge, in um."""
    cell = layout.top_cell()
    edge = cell.dbbox().right
    index = layout.find_layer(*METAL1)
    heights = set()
    for shape in cell.shapes(index).each():
        box = shape.dbbox()
        if box.right > edge - 1.0 and box.width() > 2.0 and box.height() == pytest.approx(0.26):
            heights.add(round(box.center().y, 3))
    return sorted(heights)


@pytest.mark.parametrize("name", ["wordline_driver", "row_decoder"])
def test_every_port_is_labelled_once_on_metal(built, name):
    assert sorted(labels(built[name])) == sorted(schematic_ports(name))


def test_driver_is_one_row_pitch_high(built):
    assert rail_heights(built["wordline_driver"]) == [0.0, PITCH]


def test_decoder_rows_are_on_the_bitcell_pitch(built):
    assert rail_heights(built["row_decoder"]) == pytest.approx([PITCH * k for k in range(19)])


def test_block_lines_stay_within_their_block(built):
    periphery = load_periphery()
    layout = built["row_decoder"]
    track = periphery.ROWS_X + periphery.ROW_LINE["PA"]
    index = layout.find_layer(*METAL3)
    lengths = [shape.dbbox().height() for shape in layout.top_cell().shapes(index).each()
               if shape.dbbox().height() > 1.0 and abs(shape.dbbox().center().x - track) < 0.01]
    assert len(lengths) == 5
    assert max(lengths) < periphery.BLOCK


def test_predecoder_table_matches_the_cell():
    text = (ROOT / "cells" / "row_decoder.spice").read_text()
    for output, inputs in load_periphery().PREDECODERS:
        if output == "PAR":
            continue
        prefix = f"XM{output[1]}{output[2]}N"
        found = [line.split()[2] for line in text.splitlines() if line.startswith(prefix)]
        assert found == inputs, output


def test_every_row_takes_its_timed_line_on_top_and_its_block_line():
    text = (ROOT / "cells" / "row_decoder.spice").read_text()
    for row in range(16):
        first = next(line for line in text.splitlines() if line.startswith(f"XMR{row}N1 "))
        second = next(line for line in text.splitlines() if line.startswith(f"XMR{row}N2 "))
        assert first.split()[2] == f"PB{row % 4}", row
        assert second.split()[2] == f"PA{row // 4}", row


def test_only_the_long_lines_carry_wlen():
    for output, inputs in load_periphery().PREDECODERS:
        assert ("WLEN" in inputs) == (output.startswith("PB") or output == "PAR"), output


def test_driver_table_matches_the_cell():
    table = load_periphery().DRIVER
    text = (ROOT / "cells" / "wordline_driver.spice").read_text()
    for name, (w, l, fingers) in table.items():
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert f"w={w}u" in line and f"l={l}u" in line, name
