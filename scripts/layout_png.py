import argparse
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=600)
parser.add_argument("--across", action="store_true", help="turn the layout a quarter left, so a strip runs left to right")
args = parser.parse_args()

gds = args.gds
scratch = tempfile.TemporaryDirectory()
if args.across:
    # a copy whose top cell holds the layout turned, so the picture is wide rather than tall; it is written
    # to a scratch folder, never beside the picture
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    turned = layout.create_cell(top.name + "_across")
    turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R270)))
    gds = str(Path(scratch.name) / "across.gds")
    turned.write(gds)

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
view.save_image(args.png, args.width, round(args.width * box.height() / box.width()))
scratch.cleanup()
