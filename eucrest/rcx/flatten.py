"""Flat copy of a built cell for the resistance extraction, with the top cell's port labels only.

The kit's pin shapes are left out, so that Magic makes each port at its label's point and not
over the whole pin.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..kit import KitError, load


def flatten(kit, source, cell, target):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{source}: no cell {cell}")

    # labels of the subcells would give unconnected pieces one name after flattening
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            _drop_texts(layout.cell(index).shapes(layer))
    top.flatten(-1, True)

    pins = {tuple(value) for name, value in kit.layers.items() if name.endswith("_pin")}
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if (info.layer, info.datatype) in pins:
            top.shapes(layer).clear()

    ports = sum(1 for layer in layout.layer_indexes() for _ in top.shapes(layer).each(db.Shapes.STexts))
    if ports == 0:
        raise ValueError(f"{source}: cell {cell} has no port label")
    for index in [index for index in layout.each_top_cell() if index != top.cell_index()]:
        layout.prune_cell(index, -1)
    layout.write(str(target))
    return ports


def _drop_texts(shapes):
    for shape in list(shapes.each(db.Shapes.STexts)):
        shapes.erase(shape)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", required=True)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        ports = flatten(load(args.kit), args.gds, args.cell, args.out)
    except (OSError, RuntimeError, ValueError, KitError) as error:
        print(f"flatten: {error}", file=sys.stderr)
        return 1
    print(f"flatten: {args.out}, {ports} port labels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
