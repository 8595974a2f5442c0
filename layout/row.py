import argparse
import math
import sys
from pathlib import Path

import gdstk

from layout.layers import PR_BOUNDARY

ROOT = Path(__file__).resolve().parents[1]

# Reflection about x first, then rotation, as gdstk applies them.
ORIENTATIONS = {
    "N": (False, 0.0),
    "FN": (True, math.pi),
    "FS": (True, 0.0),
    "S": (False, math.pi),
}


class RowError(Exception):
    pass


def gds_path(argument):
    path = Path(argument)
    if path.suffix == "" and path.parent == Path("."):
        return ROOT / "build" / "gds" / f"{argument}.gds"
    return path


def boundary(cell):
    polygons = cell.get_polygons(depth=0, layer=PR_BOUNDARY[0], datatype=PR_BOUNDARY[1])
    if len(polygons) != 1:
        raise RowError(f"{cell.name} has {len(polygons)} prBoundary shapes, one expected")
    (x0, y0), (x1, y1) = polygons[0].bounding_box()
    return x0, y0, x1, y1


def load(path):
    if not path.is_file():
        raise RowError(f"no such file {path}")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise RowError(f"cannot read {path}: {error}") from None
    tops = library.top_level()
    named = [cell for cell in tops if cell.name == path.stem]
    if named:
        return named[0], library.cells
    if len(tops) == 1:
        return tops[0], library.cells
    raise RowError(f"{path} has {len(tops)} top cells and none named {path.stem}")


def placed_box(box, orientation):
    x0, y0, x1, y1 = box
    mirror_x = orientation in ("FN", "S")
    mirror_y = orientation in ("FS", "S")
    xs = (-x1, -x0) if mirror_x else (x0, x1)
    ys = (-y1, -y0) if mirror_y else (y0, y1)
    return xs[0], ys[0], xs[1], ys[1]


def place(cell, box, orientation, x, y):
    reflection, rotation = ORIENTATIONS[orientation]
    left, bottom, _, _ = placed_box(box, orientation)
    return gdstk.Reference(cell, (x - left, y - bottom), rotation=rotation, x_reflection=reflection)


def build(paths, top_name):
    library = gdstk.Library(top_name, unit=1e-6, precision=1e-9)
    names = {}
    cells = []

    # CELLS
    for path in paths:
        top, members = load(path)
        if top.name in names:
            raise RowError(f"cell {top.name} given twice ({names[top.name]} and {path})")
        for member in members:
            if member is not top and member.name in names:
                member.name = f"{top.name}_{member.name}"
            names[member.name] = path
        library.add(*members)
        cells.append((top, boundary(top)))

    heights = {round(box[3] - box[1], 6) for _, box in cells}
    if len(heights) != 1:
        raise RowError(f"cells of unequal height {sorted(heights)}")
    height = heights.pop()

    # ROWS
    # The second row is the first mirrored in Y, so the two share the VDD rail.
    row = gdstk.Cell(top_name)
    x = 0.0
    for cell, box in cells:
        width = box[2] - box[0]
        row.add(place(cell, box, "N", x, 0.0))
        row.add(place(cell, box, "FS", x, height))
        row.add(place(cell, box, "FN", x + width, 0.0))
        row.add(place(cell, box, "S", x + width, height))
        x += 2 * width
    library.add(row)
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description="Abutted N/FN row over an FS/S row of the given cells.")
    parser.add_argument("cells", nargs="+", help="build/gds/NAME.gds files, or bare cell names")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "build" / "gds" / "ring_row.gds")
    args = parser.parse_args(argv)

    try:
        library = build([gds_path(argument) for argument in args.cells], args.output.stem)
    except RowError as error:
        print(f"row: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.output))
    print(f"row: {len(args.cells)} cells, {4 * len(args.cells)} instances in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
