import pytest

from layout import tech
from layout.build import load_cell
from layout.cell import CellLayout, LayoutError

TEMPLATE, RULES = tech.load()


def cell_with_pin(y1):
    cell = CellLayout("PINTEST", sites=4, template=TEMPLATE, rules=RULES)
    cell.frame()
    cell.pin("A", 0.64, 0.76, 0.80, y1)
    return cell


# PIN GRID
def test_pin_on_two_grid_points_passes(tmp_path):
    cell_with_pin(1.34).write(tmp_path / "ok.gds")


def test_pin_on_one_grid_point_stops(tmp_path):
    with pytest.raises(LayoutError, match="pin A covers 1 grid points"):
        cell_with_pin(1.255).write(tmp_path / "short.gds")


# GRID AND SHAPES
def test_off_grid_edge_stops():
    cell = CellLayout("GRIDTEST", sites=2, template=TEMPLATE, rules=RULES)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        cell.metal1(0.5, 0.5, 0.7025, 0.9)


def test_diagonal_wire_stops():
    cell = CellLayout("WIRETEST", sites=2, template=TEMPLATE, rules=RULES)
    with pytest.raises(LayoutError, match="diagonal"):
        cell.wire([(0.5, 0.8), (0.9, 1.2)])


def test_contacts_that_do_not_fit_stop():
    cell = CellLayout("CONTTEST", sites=2, template=TEMPLATE, rules=RULES)
    with pytest.raises(LayoutError, match="do not fit"):
        cell.contact_column(0.5, 1.0, 1.1)


# CELL SCRIPTS
def test_missing_cell_script_stops(tmp_path):
    with pytest.raises(LayoutError, match="no layout script"):
        load_cell("NOCELL", tmp_path)


def test_cell_script_building_another_name_stops(tmp_path):
    (tmp_path / "WRONG").mkdir()
    (tmp_path / "WRONG" / "layout.py").write_text(
        "from layout.cell import CellLayout\n\n\ndef build():\n    return CellLayout('OTHER', sites=1)\n")
    with pytest.raises(LayoutError, match="builds OTHER"):
        load_cell("WRONG", tmp_path)
