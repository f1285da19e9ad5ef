"""Draw the core's GDS as a small PNG, metal layers over the devices."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype and colour, bottom up
LAYERS = [
    ((64, 20), 0xd0d0d0),  # nwell
    ((65, 20), 0x60a060),  # diffusion
    ((66, 20), 0xc04040),  # poly
    ((89, 44), 0x00c0c0),  # capacitor top plate
    ((68, 20), 0x4060e0),  # metal1
    ((69, 20), 0xe040e0),  # metal2
    ((70, 20), 0x40c0ff),  # metal3
    ((71, 20), 0xe0a000),  # metal4
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    view.save_image(png, 1200, 560)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
