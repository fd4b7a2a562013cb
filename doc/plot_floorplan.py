"""Writes doc/flash5_floorplan.png from build/sky130A/gds/flash5.gds (run make build KIT=sky130A first)."""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, fill colour, dither pattern
LAYERS = [
    (64, 20, "nwell", 0xb0b0b0, 1),
    (65, 20, "diff", 0x2e8b57, 0),
    (65, 44, "tap", 0x6b8e23, 0),
    (66, 20, "poly", 0xd62728, 0),
    (66, 13, "poly.res", 0xff7f0e, 0),
    (70, 20, "met3", 0x1f77b4, 9),
    (71, 20, "met4", 0x9467bd, 5),
    (72, 20, "met5", 0xe6b800, 2),
]


def plot(gds, png, width):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: no layout; build it with make build KIT=sky130A")
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    view.max_hier()
    for number, datatype, name, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(index).layout()
    box = layout.top_cell().dbbox().enlarged(2, 2)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the flash5 floorplan from its GDS.")
    parser.add_argument("--gds", default="build/sky130A/gds/flash5.gds")
    parser.add_argument("--out", default="doc/flash5_floorplan.png")
    parser.add_argument("--width", type=int, default=2400)
    args = parser.parse_args(argv)
    try:
        plot(args.gds, args.out, args.width)
    except (FileNotFoundError, RuntimeError) as error:
        print(f"plot_floorplan: error: {error}", file=sys.stderr)
        return 2
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
