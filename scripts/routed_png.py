"""Render the routed sequencer's GDS to a PNG with KLayout's layout view, metal and vias only.

usage: klayout -zz -r scripts/routed_png.py -rd gds=build/flow/results/sky130hd/errcap_seq/base/6_final.gds \
    -rd png=doc/sequencer_layout.png
"""
import pya

gds = globals().get("gds", "build/flow/results/sky130hd/errcap_seq/base/6_final.gds")
png = globals().get("png", "doc/sequencer_layout.png")
width = int(globals().get("width", "700"))

# routing layers of the kit, bottom to top, with their colours
layers = [
    ("li1", 67, 20, 0xb0a0d0), ("met1", 68, 20, 0x4070e0), ("via", 68, 44, 0x202020),
    ("met2", 69, 20, 0xe07030), ("via2", 69, 44, 0x202020), ("met3", 70, 20, 0x30b0b0),
    ("via3", 70, 44, 0x202020), ("met4", 71, 20, 0x707070), ("via4", 71, 44, 0x202020),
    ("met5", 72, 20, 0xc03030),
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for name, layer, datatype, colour in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")

box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: generated from {gds}, {width} x {height} pixels")
