# moltia layout picture
#
# klayout -zz -rd gds=FILE -rd png=FILE -r layout/plot.py

import os
import re
import sys

import pya

# layers shown: wells, diffusion, poly, metals, MIM, EXTBlock
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (128, 0), (111, 0)}

# device groups of each block, by instance name
GROUPS = {
    "moltia_front": [
        ("C1 and C2", r"XC[12]"),
        ("M1, M1r, M2, M2r, MCA", r"XM[12][ab]?[ABE]\d|XMCA"),
        ("MN2, MNC, MN1, MND, MNF", r"XMN"),
        ("CF", r"XCF"),
        ("MPR, MPA, MPB, M4", r"XMP[RAB]$|XM4$"),
        ("RCP", r"XRCP"),
    ],
    "moltia_bias": [
        ("MN0 to MN4, cascodes", r"XMN[0-4]|XMNC?E"),
        ("MN5", r"XMN5$"),
        ("MNF, MNFO", r"XMNFO?$"),
        ("MP0 to MP4, cascodes, MPCB", r"XMP[0-4]|XMPE|XMPCB"),
        ("MPS, MPF, MPSO, MPDO", r"XMP(S|F|SO|DO)$"),
    ],
    "moltia_follower": [
        ("M6, MP0, MPR", r"XM6C?_|XMP0C?_|XMPRC?_|XD[UC]_"),
        ("M5", r"XM5$"),
        ("CC and CG", r"XC[CG]"),
        ("M7", r"XM7$"),
        ("M5R, M4R", r"XM[54]R"),
        ("MRR, MRA, MRB, MN0, MN1", r"XMR|XMN[01]|XD[RN]"),
        ("RC", r"XRC"),
        ("MF, MFR", r"XMFR?$"),
        ("CF", r"XCF$"),
        ("MNS", r"XMNS$"),
    ],
    "moltia_drive": [
        ("C3", r"XC3_"),
        ("M8, M0, M9, M0C", r"XM[089]"),
        ("MPA, MPB, MR", r"XMP[AB]$|XMR$"),
        ("RB and RL", r"XR[BL]"),
    ],
}

CAPTION = 255
FRAME = 254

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

layout = view.cellview(0).layout()
top = view.cellview(0).cell
name = top.name
if name not in GROUPS:
    sys.exit("plot.py: no device groups for " + name)
box = top.dbbox()
span = max(box.width(), box.height())
size = span / 45.0
caption = layout.layer(CAPTION, 0)
frame = layout.layer(FRAME, 0)


def write(string, x, y, height):
    text = pya.DText(string, x, y)
    text.size = height
    top.shapes(caption).insert(text)


# name each port beside its label
ports = []
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            ports.append((shape.text.string, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
if not ports:
    sys.exit("plot.py: no port labels in the top cell of " + name)
# stagger the names of ports that sit close together
placed = []
for port, x, y in sorted(ports, key=lambda item: (item[2], item[1])):
    shift = 0
    while any(abs(x - px) < 3.0 * size and abs(y + shift - py) < size for px, py in placed):
        shift += 1.1 * size
    placed.append((x, y + shift))
    write(port, x, y + shift, size)

# frame and name each device group
for label, pattern in GROUPS[name]:
    found = pya.DBox()
    for inst in top.each_inst():
        instance = inst.property(61)
        if instance is not None and re.match(pattern, str(instance)):
            found += inst.dbbox()
    if found.empty():
        sys.exit("plot.py: no instance of %s matches %s" % (name, pattern))
    top.shapes(frame).insert(pya.DPolygon(found))
    # name a flat group at its right end, any other below its frame
    if found.height() < 1.5 * size:
        write(label, found.right + 0.5 * size, found.bottom - 0.4 * size, 0.8 * size)
    else:
        write(label, found.left, found.bottom - 1.1 * size, 0.8 * size)

# scale bar and caption below the cell
bar_y = box.bottom - 2.0 * size
top.shapes(caption).insert(pya.DBox(box.left, bar_y, box.left + 10.0, bar_y + 0.3 * size))
write("10 um", box.left + 11.0, bar_y, size)
write("%s as drawn, not extracted (%.0f x %.0f um)" % (name, box.width(), box.height()),
      box.left, bar_y - 2.0 * size, 0.8 * size)

for layer, color in ((CAPTION, 0x000000), (FRAME, 0xc00000)):
    props = pya.LayerPropertiesNode()
    props.source = "%d/0" % layer
    props.frame_color = color
    props.fill_color = color
    props.dither_pattern = 1 if layer == FRAME else 0
    props.width = 2
    view.insert_layer(view.end_layers(), props)

# hide every layer that is not listed, and the port labels with them
for layer in view.each_layer():
    source = (layer.source_layer, layer.source_datatype)
    layer.visible = source in SHOWN or layer.source_layer in (CAPTION, FRAME)
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_box(top.dbbox().enlarged(4.0 * size, 1.0 * size))

view.save_image(png_path, 900, 800)
print("plot.py: wrote %s, %d bytes" % (png_path, os.path.getsize(png_path)))
