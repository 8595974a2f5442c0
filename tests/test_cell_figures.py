import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cell_figures as figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/cell_figures"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def kit():
    return figures.read_library(KIT_LIB)


def test_kit_inverter_delay_is_the_table_entry_at_the_grid_point(kit):
    # row 0.0966 ns, column 0.0234 pF of sg13g2_inv_1's cell_rise and cell_fall
    delays = figures.arc_delays(kit, "sg13g2_inv_1", "Y", "A")
    assert delays["rise"] == pytest.approx(0.127379)
    assert delays["fall"] == pytest.approx(0.11785)


def test_kit_drive_ratio_matches_a_hand_reading(kit):
    # sg13g2_inv_4's fall_transition at 0.0936 pF (its own grid point) is 0.0889119 ns and
    # sg13g2_inv_1's at 0.0234 pF is 0.0889091 ns
    ratio = figures.drive(kit, "sg13g2_inv_4", reference="sg13g2_inv_1")
    assert ratio["fall"] == pytest.approx(0.0889119 / 0.0889091, rel=1e-6)


def test_drive_ratio_interpolates_between_loads(kit):
    # sg13g2_inv_1 against itself: 0.0936 pF lies two thirds of the way from 0.0648 to 0.108,
    # so 0.202911 + (0.329086 - 0.202911) * 2 / 3 = 0.287028 over 0.0889091
    ratio = figures.drive(kit, "sg13g2_inv_1", reference="sg13g2_inv_1")
    assert ratio["fall"] == pytest.approx(0.287028 / 0.0889091, rel=1e-5)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_the_slowest_state_is_taken_in_either_order(tmp_path, first, second):
    text = (CASES / "two_states.lib").read_text()
    path = tmp_path / "two_states.lib"
    path.write_text(text.replace("FIRST_RISE", str(first)).replace("SECOND_RISE", str(second)))
    library = figures.read_library(path)
    assert figures.arc_delays(library, "MADE_UP_XOR", "Y", "A")["rise"] == pytest.approx(0.3)


def test_a_pin_pair_without_timing_fails(tmp_path):
    path = tmp_path / "two_states.lib"
    path.write_text((CASES / "two_states.lib").read_text().replace("FIRST_RISE", "0.2").replace("SECOND_RISE", "0.3"))
    with pytest.raises(figures.FigureError, match="no timing from B to Y"):
        figures.arc_delays(figures.read_library(path), "MADE_UP_XOR", "Y", "B")


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("library (x) { cell (", "not a readable"),
                                           ("library (x) { }\n", "0 cells named")])
def test_a_missing_or_garbled_library_fails(tmp_path, text, message):
    path = tmp_path / "broken.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(figures.FigureError, match=message):
        figures.rows(figures.read_library(path), figures.read_library(KIT_LIB), ["INV_X1"])


def test_a_cell_without_a_neighbour_fails(kit):
    with pytest.raises(figures.FigureError, match="no kit neighbour"):
        figures.rows(kit, kit, ["NOCELL_X1"])


def test_the_command_fails_on_a_missing_library(tmp_path):
    run = subprocess.run([sys.executable, "benches/cell_figures.py", "--lib", str(tmp_path / "none.lib"),
                          "--kit", str(KIT_LIB), "INV_X1"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "cannot read" in run.stderr
