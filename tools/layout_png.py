"""Render a GDS to a small PNG with KLayout (`make layout-png` draws doc/cedar_core_layout.png).

Usage: klayout -b -r tools/layout_png.py -rd gds=build/layout/cedar_core.gds -rd png=doc/cedar_core_layout.png
"""
import pya

# Layers drawn, with colours: (GDS layer, datatype) -> (fill, frame)
LAYERS = [
    ((64, 20), 0x8080ff),   # nwell
    ((65, 20), 0x00cc00),   # diffusion
    ((66, 20), 0xff0000),   # poly
    ((67, 20), 0xa0a0a0),   # li1
    ((68, 20), 0x0000ff),   # met1
    ((69, 20), 0xff00ff),   # met2
    ((70, 20), 0x00aaaa),   # met3
    ((71, 20), 0xcc8800),   # met4
]

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, dtype), colour in LAYERS:
    lp = pya.LayerPropertiesNode()
    lp.source = f"{layer}/{dtype}@1"
    lp.fill_color = colour
    lp.frame_color = colour
    lp.dither_pattern = 5
    view.insert_layer(view.end_layers(), lp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 900
view.save_image(png, width, int(width * box.height() / box.width()) + 20)  # noqa: F821
