import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from cases.ring_cells import write
from layout.build import load_cell
from layout.layers import ACTIV, PSD

ROOT = Path(__file__).resolve().parents[3]
LIBRARY_CELLS = tomllib.loads((ROOT / "signoff" / "dds11t.toml").read_text())["library"]["cells"]


@dataclass
class PsdEdit:
    name: str
    cell: str
    delete: list = field(default_factory=list)  # bounding boxes of the pSD shapes taken out
    draw: list = field(default_factory=list)  # pSD boxes drawn besides


# EDITS OF THE GENERATED CELLS
# The first five take out the pSD over one ptap leg, the shapes that the review's draws deleted.
LEFT_LEG_PSD = ((-0.18, 0.0), (0.18, 1.79))
EDITS = [
    PsdEdit("TIEHILO_PTAP_LEFT_BARE", "TIEHILO", delete=[LEFT_LEG_PSD]),
    PsdEdit("XOR2_X1_PTAP_RIGHT_BARE", "XOR2_X1", delete=[((4.14, 0.0), (4.50, 1.79))]),
    PsdEdit("DFFRN_X1_PTAP_RIGHT_BARE", "DFFRN_X1", delete=[((10.86, 0.0), (11.22, 1.79))]),
    PsdEdit("INV_X1_PTAP_RIGHT_BARE", "INV_X1", delete=[((1.74, 0.0), (2.10, 1.79))]),
    PsdEdit("FA_X1_PTAP_RIGHT_BARE", "FA_X1", delete=[((8.94, 0.0), (9.30, 1.79))]),
    PsdEdit("TIEHILO_PSD_AT_LEG_END", "TIEHILO", delete=[LEFT_LEG_PSD], draw=[((-0.18, 0.0), (0.18, 1.76))]),
    PsdEdit("TIEHILO_PSD_5NM_SHORT", "TIEHILO", delete=[LEFT_LEG_PSD], draw=[((-0.18, 0.0), (0.18, 1.755))]),
    PsdEdit("TIEHILO_NTAP_LEFT_PSD", "TIEHILO", draw=[((-0.18, 2.31), (0.18, 4.65))]),
]

# INV_X1 with the bare TIEHILO abutted on its right, so INV_X1's leg pSD covers TIEHILO's left leg
HIDDEN_ROW = ("ROW_HIDDEN", "INV_X1", "TIEHILO_PTAP_LEFT_BARE")


def same_box(polygon, box):
    return all(abs(a - b) < 1e-6 for corner, wanted in zip(polygon.bounding_box(), box) for a, b in zip(corner, wanted))


def edited(edit):
    layout = load_cell(edit.cell, ROOT / "cells")
    cell = layout.cell
    for box in edit.delete:
        found = [polygon for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == PSD and same_box(polygon, box)]
        if len(found) != 1:
            raise ValueError(f"{edit.name}: {len(found)} pSD shapes of {edit.cell} at {box}, one expected")
        cell.remove(*found)
    for box in edit.draw:
        cell.add(gdstk.rectangle(*box, layer=PSD[0], datatype=PSD[1]))
    cell.name = edit.name
    return layout


def build(folder):
    """Every library cell as generated, each edit, and the hidden row, one GDS a case."""
    folder = Path(folder)
    layouts = {name: load_cell(name, ROOT / "cells") for name in LIBRARY_CELLS}
    layouts.update({edit.name: edited(edit) for edit in EDITS})
    files = [write(folder / f"{name}.gds", layout.cell) for name, layout in layouts.items()]

    name, left, right = HIDDEN_ROW
    row = gdstk.Cell(name)
    row.add(gdstk.Reference(layouts[left].cell, (0, 0)))
    row.add(gdstk.Reference(layouts[right].cell, (layouts[left].width, 0)))
    files.append(write(folder / f"{name}.gds", row, layouts[left].cell, layouts[right].cell))
    return files


def uncovered(path, x0, y0, x1, y1):
    """Area of the window's Activ that no pSD of the flattened file covers, in um2."""
    (top,) = gdstk.read_gds(str(path)).top_level()
    flat = top.copy(f"{top.name}_flat").flatten()
    window = [gdstk.rectangle((x0, y0), (x1, y1))]
    activ = gdstk.boolean(flat.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]), window, "and")
    bare = gdstk.boolean(activ, flat.get_polygons(layer=PSD[0], datatype=PSD[1]), "not")
    return sum(polygon.area() for polygon in bare)
