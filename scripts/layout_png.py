import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.max_hier()

# active, poly, wells, pSD, metal1 to metal4 and the MIM outline; metal5 and TopMetal1, the capacitor's plates, would hide the devices
shown = {(1, 0), (5, 0), (31, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layers.next()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 600, round(600 * box.height() / box.width()))
