# doc/lnta_core_layout.png is a generated picture: make layout_png draws it from the built GDS
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()

# contacts and implants only clutter a picture of the whole core
hidden = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (93, 44), (94, 20), (95, 20), (81, 4), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

# the picture takes the core's own proportions, 1200 pixels wide
box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_fit()
view.save_image(png, 1200, round(1200 * box.height() / box.width()))
