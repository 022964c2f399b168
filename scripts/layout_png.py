# ==========================================================================
# layout_png.py            Picture of the drawn core from its GDS
# ==========================================================================

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG with the kit's layer colours.")
parser.add_argument("gds", nargs="?", default="build/layout/ota.gds")
parser.add_argument("png", nargs="?", default="doc/ota_layout.png")
parser.add_argument("--width", type=int, default=900)
args = parser.parse_args()

# Layer colours of the kit, when the kit is there
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(args.gds, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
else:
    view.add_missing_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(args.width * box.height() / box.width())
view.save_image(args.png, args.width, height)
print(f"wrote {args.png} ({args.width} x {height})")
