"""Draws the array's GDS as a small PNG: python layout/render.py build/layout/array.gds doc/array.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour and KLayout stipple, from the bottom up. The vdd straps on Metal5 and
# TopMetal1 would hide everything, so they are left out, and a MIM is drawn as its outline.
LAYERS = [
    ((36, 0), 0x696969, 1),  # MIM, outline only
    ((31, 0), 0xC8E6C8, 0),  # NWell
    ((1, 0), 0x2E8B57, 0),   # Activ
    ((5, 0), 0xD2322D, 0),   # GatPoly
    ((8, 0), 0x4169E1, 5),   # Metal1
    ((10, 0), 0xDAA520, 0),  # Metal2
    ((30, 0), 0x8A2BE2, 0),  # Metal3
    ((50, 0), 0x20B2AA, 0),  # Metal4
    ((128, 0), 0xD2322D, 0), # PolyRes, the rppd body
]

WIDTH = 1400


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (number, datatype), colour, stipple in LAYERS:
        if layout.find_layer(number, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
