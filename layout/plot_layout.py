# ==============================================================================
# plot_layout.py        PNG of the drawn bank from its GDS
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, in drawing order
LAYERS = [
    ((64, 20), 0x9ad0ff),   # nwell
    ((65, 20), 0x40c040),   # diffusion
    ((66, 20), 0xd04040),   # poly
    ((67, 20), 0xc0a060),   # li
    ((68, 20), 0x4060ff),   # met1
    ((69, 20), 0xc040c0),   # met2
    ((70, 20), 0x40c0c0),   # met3
    ((89, 44), 0xffb000),   # capm
    ((71, 20), 0x808080),   # met4
]


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 600, 1100)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
