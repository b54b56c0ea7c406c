# moltia_front layout picture
#
# klayout -zz -rd gds=GDS -rd png=PNG -r layout/plot.py

import os
import sys

import pya

# layers shown: wells, diffusion, poly, metals, MIM, EXTBlock
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (128, 0), (111, 0)}

try:
    gds_path = gds
    png_path = png
except NameError:
    sys.exit("plot.py: give -rd gds=FILE -rd png=FILE")

tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(gds_path):
    sys.exit("plot.py: no layout at " + gds_path)
if not os.path.isfile(tech):
    sys.exit("plot.py: no layer properties at " + tech)

print("plot.py: reading " + gds_path)
view = pya.LayoutView()
view.load_layout(gds_path, False)
view.load_layer_props(tech)
view.max_hier()

# caption on a layer of its own, below the cell
layout = view.cellview(0).layout()
top = view.cellview(0).cell
box = top.bbox()
caption = layout.layer(255, 0)
text = pya.Text("moltia_front as drawn (make layout), not extracted", box.left, box.bottom - int(3.0 / layout.dbu))
text.size = int(3.0 / layout.dbu)
top.shapes(caption).insert(text)
props = pya.LayerPropertiesNode()
props.source = "255/0"
props.frame_color = 0x000000
view.insert_layer(view.end_layers(), props)

# hide every layer that is not listed, and the port labels with them
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN or layer.source_layer == 255
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "3.0")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

view.save_image(png_path, 800, 700)
print("plot.py: wrote %s, %d bytes" % (png_path, os.path.getsize(png_path)))
