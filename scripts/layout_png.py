"""Draws a GDS file as a small PNG: metals and MIM coloured on white, everything else hidden."""

import argparse

import klayout.lay as lay

# sky130 drawing layers (layer, datatype) and their fill colours
COLOURS = {
    (67, 20): 0x9a9a9a,  # local interconnect
    (68, 20): 0x3c64dc,  # metal1
    (69, 20): 0xd04ab8,  # metal2
    (70, 20): 0x2ea8a0,  # metal3
    (71, 20): 0xe08a28,  # metal4
    (72, 20): 0x8c5a2c,  # metal5
    (89, 44): 0xe8a0a0,  # MIM (capm)
}

# Solid fills keep the file small and read well at this scale. KLayout paints the MIM layer
# over metal5, so the capacitors stay visible under the tank sheets.
SOLID = 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/nouqad_plan.gds")
    parser.add_argument("png", nargs="?", default="doc/nouqad_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if props.visible:
            props.fill_color = COLOURS[key]
            props.frame_color = COLOURS[key]
            props.dither_pattern = SOLID
            props.transparent = False
        view.set_layer_properties(layers, props)
        layers.next()

    # The image follows the cell's aspect ratio, with a margin of 2 % of its width on every side.
    cell_box = view.cellview(0).cell.dbbox()
    box = cell_box.enlarged(0.02 * cell_box.width())
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
