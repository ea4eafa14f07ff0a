"""Draws a picture of a built layout for doc/, with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# Activ, GatPoly, the rppd body, Metal1 to Metal5, the MIM and TopMetal1, and labels; wells, implants
# and cuts would hide the wiring
SHOWN = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0),
         (10, 25), (30, 25), (50, 25)}

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--gds", default="build/layout/brace_array.gds")
parser.add_argument("--output", default="doc/array.png")
parser.add_argument("--width", type=int, default=1000)
args = parser.parse_args()

kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(args.gds)
view.load_layer_props(str(kit / "sg13g2.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()

bounds = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = round(args.width * bounds.height() / bounds.width())
view.resize(args.width, height)
view.zoom_box(bounds)
view.save_image(args.output, args.width, height)
