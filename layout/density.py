# Metal coverage of the drawn cores

import argparse
import sys

import klayout.db as db

# name, layer, kit's global minimum and maximum density in per cent
METALS = [
    ("Metal1", (8, 0), 35.0, 60.0),
    ("Metal2", (10, 0), 35.0, 60.0),
    ("Metal3", (30, 0), 35.0, 60.0),
    ("Metal4", (50, 0), 35.0, 60.0),
    ("Metal5", (67, 0), 35.0, 60.0),
    ("TopMetal1", (126, 0), 25.0, 70.0),
    ("TopMetal2", (134, 0), 25.0, 70.0),
]


def coverage(layout, cell, layer):
    box = cell.bbox()
    if box.empty():
        raise ValueError(f"cell {cell.name} is empty")
    index = layout.find_layer(*layer)
    if index is None:
        return 0.0
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return 100.0 * region.area() / box.area()


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="layout/density.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    options = parser.parse_args(arguments)

    layout = db.Layout()
    layout.read(options.gds)
    cell = layout.cell(options.cell)
    if cell is None:
        print(f"density: no cell {options.cell} in {options.gds}", file=sys.stderr)
        return 1

    # Print each metal against the kit's global window
    print(f"density: {options.cell}, coverage of the bounding box against the kit's global minimum and maximum")
    for name, layer, low, high in METALS:
        share = coverage(layout, cell, layer)
        state = "inside" if low <= share <= high else "outside"
        print(f"{name.lower()}_density_pct = {share:.1f}  ({state} {low:g} to {high:g} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
