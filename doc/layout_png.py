"""Draws a GDS as a small PNG with KLayout: $PYTHON_EXE doc/layout_png.py GDS PNG [WIDTH] [--no-labels]"""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour and fill pattern index, drawn bottom to top
LAYERS = [
    ((64, 20), 0x9a9a9a, 9),   # nwell
    ((65, 20), 0x2ca02c, 5),   # diff
    ((65, 44), 0x8c6d31, 5),   # tap
    ((66, 20), 0xd62728, 5),   # poly
    ((67, 20), 0x9467bd, 13),  # li
    ((68, 20), 0x1f77b4, 9),   # met1
    ((69, 20), 0xe377c2, 13),  # met2
    ((70, 20), 0x17becf, 9),   # met3
    ((71, 20), 0xff7f0e, 1),   # met4, outline only over the cells
    ((72, 20), 0x8c564b, 1),   # met5
]


def main(gds, png, width=900, labels=True):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")
    index = view.load_layout(gds)
    view.max_hier()
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = layout.top_cell().bbox()
    height = int(width * box.height() / max(box.width(), 1))
    view.save_image(png, width, height)


if __name__ == "__main__":
    words = [word for word in sys.argv[1:] if word != "--no-labels"]
    main(words[0], words[1], *(int(word) for word in words[2:3]), labels="--no-labels" not in sys.argv)
