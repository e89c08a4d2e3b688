"""Render a GDS to a small PNG with KLayout in batch."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# gds layer/datatype and colour, bottom to top
LAYERS = [
    ((64, 20), 0x9ad0ff),  # nwell
    ((65, 20), 0x6fbf6f),  # diffusion
    ((66, 20), 0xd04040),  # poly
    ((67, 20), 0x9050c0),  # li
    ((68, 20), 0x3070e0),  # metal1
    ((69, 20), 0xe07020),  # metal2
    ((70, 20), 0x40a040),  # metal3
    ((89, 44), 0xe0c020),  # mim top plate
    ((71, 20), 0xa06090),  # metal4
]


def render(gds, png, width, box=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    if box:
        area = db.DBox(*box)
    else:
        area = view.cellview(0).layout().top_cell().dbbox().enlarged(4.0, 4.0)
    height = max(1, round(width * area.height() / area.width()))
    view.resize(width, height)
    view.zoom_box(area)
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width, args.box)
    return 0


if __name__ == "__main__":
    sys.exit(main())
