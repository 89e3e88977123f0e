# ambgmc biquad 3 layout picture

import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "ambgmc_biquad3.gds")
PNG = os.path.join(ROOT, "doc", "ambgmc_biquad3_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Show the drawing layers only, so the picture stays small
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}

view = lay.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide what is not in the drawing set
layout = view.cellview(0).layout()
for layer in view.each_layer():
    info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
    layer.visible = info is not None and (info.layer, info.datatype) in SHOWN

# size the picture to the block, 1000 pixels wide
view.max_hier()
view.zoom_fit()
box = layout.top_cell().dbbox()
height = round(1000 * box.height() / box.width())
print("png: drawing %s, %.0f x %.0f um" % (GDS, box.width(), box.height()))
view.save_image(PNG, 1000, height)
print("png: wrote %s, %d bytes" % (PNG, os.path.getsize(PNG)))
