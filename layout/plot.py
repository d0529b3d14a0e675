# ============================================================================
#  plot.py  PNG picture of the drawn column
# ============================================================================
# Run as: klayout -zz -r layout/plot.py -rd gds=build/layout/column.gds -rd png=doc/column_layout.png

import os

import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
PROPERTIES = os.path.join(PDK, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0),
         (49, 0), (50, 0)}

source = pya.Layout()
source.read(gds)
column = source.top_cell()

# lay the column on its side, so the picture is wide rather than tall
picture = pya.Layout()
picture.dbu = source.dbu
top = picture.create_cell("picture")
copy = picture.create_cell("column")
copy.copy_tree(column)
top.insert(pya.CellInstArray(copy.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))
turned = os.path.join(os.path.dirname(png) or ".", ".column_turned.gds")
picture.write(turned)

view = pya.LayoutView()
view.load_layout(turned, True)
view.load_layer_props(PROPERTIES)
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
view.save_image(png, 2400, 190)
os.remove(turned)
