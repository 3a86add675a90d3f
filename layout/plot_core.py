import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, outline colour, dither pattern
LAYERS = [
    (64, 18, 0xd9ccf2, 0x7a5cc2, 2),   # dnwell
    (64, 20, 0xcce6cc, 0x4c994c, 2),   # nwell
    (65, 20, 0x66bb66, 0x2e7d32, 0),   # diff
    (66, 20, 0xe53935, 0xb71c1c, 0),   # poly
    (67, 20, 0x8d6e63, 0x5d4037, 1),   # li1
    (68, 20, 0x42a5f5, 0x1565c0, 1),   # met1
    (69, 20, 0xab47bc, 0x6a1b9a, 1),   # met2
    (70, 20, 0x26c6da, 0x00838f, 1),   # met3
    (89, 44, 0xffb300, 0xff6f00, 1),   # capm
    (71, 20, 0xef6c00, 0xbf360c, 3),   # met4
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    view.max_hier()

    for layer, datatype, fill, frame, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    bounds = view.cellview(index).layout().top_cell().dbbox()
    height = int(args.width * bounds.height() / bounds.width())
    view.zoom_box(bounds.enlarged(1.0, 1.0))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
