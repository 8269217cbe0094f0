"""Render build/layout/komtrim_tia.gds to doc/komtrim_tia_layout.png (run with $PYTHON_EXE)."""
import sys

import klayout.lay as lay

# layer, datatype, fill colour, dither pattern (0 solid, 5 sparse); drawn bottom to top
LAYERS = [
    (64, 20, 0xd8d0a0, 5),   # nwell
    (65, 20, 0x40b040, 0),   # diff and tap
    (66, 20, 0xd03030, 0),   # poly
    (66, 13, 0xf0a0a0, 0),   # poly resistor marker
    (68, 20, 0x3050e0, 0),   # met1
    (69, 20, 0xc040c0, 0),   # met2
    (70, 20, 0x30b0b0, 0),   # met3
    (71, 20, 0xe09020, 0),   # met4
    (89, 44, 0x606060, 5),   # mim top plate
]


def main(gds="build/layout/komtrim_tia.gds", png="doc/komtrim_tia_layout.png", width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}"
        node.fill_color = 0xff000000 | colour
        node.frame_color = 0xff000000 | colour
        node.dither_pattern = pattern
        node.width = 0
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:])
