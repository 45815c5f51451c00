import argparse
import os
from pathlib import Path

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Render a GDS cell to PNG with the PDK's layer colours.")
parser.add_argument("gds", type=Path)
parser.add_argument("png", type=Path)
parser.add_argument("--cell", default="ring_pair")
parser.add_argument("--width", type=int, default=2000)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(args.gds), True)
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
if properties.exists():
    view.load_layer_props(str(properties))
view.active_cellview().cell_name = args.cell
view.max_hier()
view.zoom_fit()

# implants and markers hide the devices under them, so only the drawn masks that show the arrangement stay visible
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (68, 20), (69, 20), (70, 20), (125, 44), (66, 13), (68, 5), (70, 5)}
# outlines only, which keeps the PNG near 50 kB where hatching took 200 kB
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
    layer.dither_pattern = 1

box = view.active_cellview().cell.dbbox()
height = round(args.width * box.height() / box.width())
args.png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(args.png), args.width, height)
