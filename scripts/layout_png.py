#!/usr/bin/env python3
"""Render a GDS to a PNG with KLayout's layout view.

usage: klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pixel_core.gds -rd png=doc/pixel_core_layout.png
       klayout -zz -r scripts/layout_png.py -rd layers=routing -rd width=700 \
           -rd gds=build/flow/results/sky130hd/errcap_seq/base/6_final.gds -rd png=doc/sequencer_layout.png
"""
import pya

gds = globals().get("gds", "build/layout/pixel_core.gds")
png = globals().get("png", "doc/pixel_core_layout.png")
width = int(globals().get("width", "1000"))
window = globals().get("window", "")
shown = globals().get("layers", "drawing")

# layers of the kit shown, bottom to top, with their colours: the drawn core with its device layers and
# labels, or a routed standard-cell block by its metal and vias only
LAYERS = {
    "drawing": [
        ("nwell", 64, 20, 0xc8c8a0), ("diff", 65, 20, 0x40a040), ("tap", 65, 44, 0x60c060),
        ("poly", 66, 20, 0xd02020), ("li1", 67, 20, 0x9060d0), ("met1", 68, 20, 0x4070e0),
        ("met2", 69, 20, 0xe07030), ("met3", 70, 20, 0x30b0b0), ("capm", 89, 44, 0xb03090),
        ("met4", 71, 20, 0x707070), ("via3", 70, 44, 0x202020),
    ],
    "routing": [
        ("li1", 67, 20, 0xb0a0d0), ("met1", 68, 20, 0x4070e0), ("via", 68, 44, 0x202020),
        ("met2", 69, 20, 0xe07030), ("via2", 69, 44, 0x202020), ("met3", 70, 20, 0x30b0b0),
        ("via3", 70, 44, 0x202020), ("met4", 71, 20, 0x707070), ("via4", 71, 44, 0x202020),
        ("met5", 72, 20, 0xc03030),
    ],
}
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for name, layer, datatype, colour in LAYERS[shown]:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
if shown == "drawing":
    for layer, datatype in LABELS:
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        view.insert_layer(view.end_layers(), props)
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.3")
else:
    view.set_config("text-visible", "false")

if window:
    x1, y1, x2, y2 = (float(v) for v in window.split(","))
    box = pya.DBox(x1, y1, x2, y2)
else:
    box = view.active_cellview().cell.dbbox()
    if shown == "drawing":
        box = box.enlarged(0.3, 0.3)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: generated from {gds}, {width} x {height} pixels")
