# ----------------------------------------------------------------------------
# layout_png.py   picture of the readout_amp layout
# ----------------------------------------------------------------------------

import pya

GDS_PATH = globals().get("gds", "build/readout_amp/readout_amp.gds")
PNG_PATH = globals().get("png", "doc/readout_amp_layout.png")
LYP_PATH = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Annotation text of the kit's cells clutters the picture, so it is hidden.
HIDDEN = {(63, 0)}

view = pya.LayoutView()
view.load_layout(GDS_PATH, True)
view.load_layer_props(LYP_PATH)
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG_PATH, 1400, 1060)
print("wrote %s" % PNG_PATH)
