#!/usr/bin/env python3
"""Render a drawn cell's GDS to a small PNG for the docs."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawn layer, colour; later entries are drawn on top
LAYERS = [
    ((64, 20), 0x7fbf7f),  # nwell
    ((65, 20), 0x3f9f3f),  # diffusion
    ((66, 20), 0xbf3f3f),  # poly
    ((67, 20), 0x9f7fbf),  # li
    ((68, 20), 0x3f7fff),  # metal1
    ((69, 20), 0xff7f3f),  # metal2
    ((70, 20), 0x3fbfbf),  # metal3
    ((89, 44), 0xbfbf3f),  # MIM plate
    ((71, 20), 0xbf7fbf),  # metal4
]


def render(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    return box


if __name__ == "__main__":
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    box = render(gds, png, *(int(value) for value in sys.argv[3:4]))
    print(f"wrote {png}: {box.width():.1f} x {box.height():.1f} um")
