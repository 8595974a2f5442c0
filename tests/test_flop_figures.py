import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flop_figures as figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def kit():
    return figures.figures(figures.read_library(KIT_LIB), figures.KIT_FLOP)


def test_kit_clock_to_q_is_the_table_entry_at_the_grid_point(kit):
    # row 0.0966 ns, column 0.0234 pF of the kit's cell_rise and cell_fall
    assert kit["clock_to_q_rise"] == pytest.approx(0.259633)
    assert kit["clock_to_q_fall"] == pytest.approx(0.24679)


def test_kit_setup_matches_a_hand_interpolation(kit):
    # 0.0966 ns lies 0.156702 of the way from 0.0186 to 0.51636 on both axes:
    # 0.112479 and 0.0401797 give 0.101150, 0.274294 and 0.185892 give 0.260441, and those 0.126112
    assert kit["setup_rise"] == pytest.approx(0.126112, abs=2e-6)


def test_interpolation_refuses_to_extrapolate():
    with pytest.raises(figures.FigureError, match="outside"):
        figures.interpolate([1.0, 2.0], [0.1, 0.2], 0.25)


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("library (x) { cell (", "not a readable"),
                                           ("library (x) { }\n", "0 cells named")])
def test_a_missing_or_garbled_library_fails(tmp_path, text, message):
    path = tmp_path / "broken.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(figures.FigureError, match=message):
        figures.figures(figures.read_library(path), "DFFRN_X1")


def test_the_command_fails_on_a_missing_library(tmp_path):
    run = subprocess.run([sys.executable, "benches/flop_figures.py", "--lib", str(tmp_path / "none.lib"),
                          "--kit", str(KIT_LIB)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "cannot read" in run.stderr
