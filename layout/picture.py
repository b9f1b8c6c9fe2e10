"""Picture of a drawn layout."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the layout with the kit's colours
print(f"picture: {gds} with {properties}", flush=True)
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide the cut, marker and text layers, which only clutter a whole-block view
hidden = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim", "HeatTrans", "Substrate", "TEXT", "pSD"}
for layer in view.each_layer():
    if layer.source_name in hidden or layer.name.split(".")[0] in hidden:
        layer.visible = False
view.zoom_fit()

# save a small picture
view.save_image_with_options(png, 900, 900, 0, 0, 0, db.DBox(), False)
print(f"picture: wrote {png} ({os.path.getsize(png) // 1024} kB)", flush=True)
