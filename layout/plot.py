# ============================================================================
# plot.py  picture of the amplifier layout
# ============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, stipple
STYLE = [
    ((64, 20), 0xc8c864, 1),
    ((65, 20), 0x2f9e44, 0),
    ((65, 44), 0x7048e8, 0),
    ((66, 20), 0xe03131, 0),
    ((67, 20), 0x868e96, 1),
    ((68, 20), 0x1c7ed6, 1),
    ((69, 20), 0xf08c00, 1),
    ((70, 20), 0x9c36b5, 1),
    ((89, 44), 0x0ca678, 2),
    ((71, 20), 0xfab005, 3),
]


def plot(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, stipple in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
