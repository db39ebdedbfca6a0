"""Picture of a drawn cell: klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG
[-rd lyp=LAYER_PROPERTIES] [-rd width=PIXELS]; the cell's top at its full extent, the kit's
layer colours, no grid."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("layout_png: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"layout_png: {gds} missing")
lyp = globals().get("lyp") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                           "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width = int(globals().get("width") or 900)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"layout_png: {png}, {width} x {height}, cell {box.width():.1f} x {box.height():.1f} um")
