"""Draws the picture of the multipath amplifier layout from the built GDS, without a caption (caption.py adds it).

Usage: $PYTHON_EXE doc/plots/layout.py build/layout/mpamp.gds OUTPUT.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom to top: diffusion, poly, metal1 to metal4, MIM
LAYERS = {
    (65, 20): "#b0b0b0",
    (66, 20): "#d04040",
    (68, 20): "#4060d0",
    (69, 20): "#40a0a0",
    (70, 20): "#c09020",
    (71, 20): "#8050b0",
    (89, 44): "#e0c0e0",
}


def main(gds, output):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 1000
    view.save_image(output, width, int(width * box.height() / box.width()) + 20)


if __name__ == "__main__":
    main(*sys.argv[1:])
