# ============================================================================
#  plot.py  PNG picture of a drawn block
# ============================================================================
# Run as: klayout -zz -r layout/plot.py -rd gds=build/layout/column.gds -rd png=doc/column_layout.png
#         [-rd top=CELL] [-rd width=2400] [-rd height=190] [-rd rotate=90]

import os
import sys

import pya

SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0),
         (49, 0), (50, 0)}

# counterclockwise, in degrees
ROTATIONS = {"0": pya.Trans.R0, "90": pya.Trans.R90, "180": pya.Trans.R180, "270": pya.Trans.R270}


def fail(message):
    sys.stderr.write(f"plot.py: {message}\n")
    sys.exit(1)


def option(name, default=None):
    value = globals().get(name, default)
    if value is None:
        fail(f"give -rd {name}=...")
    return value


def size(name, default):
    text = option(name, default)
    try:
        pixels = int(text)
    except ValueError:
        fail(f"{name} must be a whole number of pixels, not {text!r}")
    if pixels <= 0:
        fail(f"{name} must be positive, not {pixels}")
    return pixels


# ----------------------------------------------------------------------------
#  Options and kit
# ----------------------------------------------------------------------------
gds = option("gds")
png = option("png")
top_name = option("top", "")
# the column is laid on its side by default, so the picture is wide rather than tall
width = size("width", "2400")
height = size("height", "190")
rotate = str(option("rotate", "90"))
if rotate not in ROTATIONS:
    fail(f"rotate must be one of {', '.join(ROTATIONS)}, not {rotate!r}")

if not os.environ.get("PDK_ROOT"):
    fail("PDK_ROOT is not set, so the kit's layer properties cannot be found")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    fail(f"no layer properties at {properties}")
if not os.path.isfile(gds):
    fail(f"no layout at {gds}")

# ----------------------------------------------------------------------------
#  Turned copy of the block
# ----------------------------------------------------------------------------
source = pya.Layout()
source.read(gds)
if top_name:
    block = source.cell(top_name)
    if block is None:
        fail(f"{gds} has no cell {top_name}")
else:
    tops = source.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, give -rd top=...")
    block = tops[0]

picture = pya.Layout()
picture.dbu = source.dbu
top = picture.create_cell("picture")
copy = picture.create_cell(block.name)
copy.copy_tree(block)
top.insert(pya.CellInstArray(copy.cell_index(), pya.Trans(ROTATIONS[rotate], 0, 0)))
turned = os.path.join(os.path.dirname(png) or ".", f".{block.name}_turned.gds")
picture.write(turned)

# ----------------------------------------------------------------------------
#  Picture
# ----------------------------------------------------------------------------
view = pya.LayoutView()
view.load_layout(turned, True)
view.load_layer_props(properties)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
os.remove(turned)
