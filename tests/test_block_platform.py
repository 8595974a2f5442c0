import re
import shutil
import subprocess
import sys

import gdstk
import pytest

from conftest import ROOT

from block import platform

KIT = platform.Path(platform.os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2"
CELLS = ["XOR2_X1", "FA_X1", "DFFRN_X1", "SYNC2RN_X1", "RSTSYNC_X1", "NAND2_X1", "MUX2_X1", "INV_X1", "INV_X4",
         "BUF_X4", "TIEHILO", "TAP", "FILL1", "FILL2"]


def write_platform(out, *extra):
    return subprocess.run([sys.executable, "block/platform.py", "--out", str(out), *extra], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    if not (ROOT / "build/gds/dds11t.gds").is_file():
        pytest.fail("build/gds/dds11t.gds is missing: run make gds")
    out = tmp_path_factory.mktemp("platform") / "dds11t"
    run = write_platform(out)
    assert run.returncode == 0, run.stderr
    return out


# OUR CELLS ONLY
def test_lef_holds_our_site_and_cells(written):
    text = (written / "lef/dds11t.lef").read_text()
    assert re.findall(r"^SITE (\S+)$", text, re.M) == ["CoreSite11T"]
    assert sorted(re.findall(r"^MACRO (\S+)$", text, re.M)) == sorted(CELLS)
    assert text.rstrip().endswith("END LIBRARY")


def test_liberty_gds_and_cdl_hold_our_cells_only(written):
    lib = (written / "lib/dds11t_typ_1p20V_25C.lib").read_text()
    assert set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", lib, re.M)) <= set(CELLS)
    assert sorted(cell.name for cell in gdstk.read_gds(str(written / "gds/dds11t.gds")).cells) == sorted(CELLS)
    cdl = (written / "cdl/dds11t.cdl").read_text()
    assert sorted(re.findall(r"^\.SUBCKT (\S+)", cdl, re.M)) == sorted(CELLS)


def test_no_kit_cell_is_named(written):
    for path in written.rglob("*"):
        if path.suffix in {".lef", ".lib", ".cdl", ".mk", ".tcl", ".v"}:
            assert not re.search(r"sg13g2_(?!tech\.lef)[a-z]", path.read_text()), path
    assert b"sg13g2_" not in (written / "gds/dds11t.gds").read_bytes()


def test_config_names_our_site_cells_and_kit_technology_lef(written):
    config = (written / "config.mk").read_text()
    assert "export PLACE_SITE = CoreSite11T" in config
    assert "export FILL_CELLS = FILL1 FILL2" in config
    assert "export DONT_USE_CELLS = SYNC2RN_X1 RSTSYNC_X1 TAP FILL1 FILL2" in config
    assert f"export TECH_LEF = {KIT / 'lef/sg13g2_tech.lef'}" in config
    assert "FA_X1 adder" in (written / "cells_adders.v").read_text()
    assert (written / "make_tracks.tcl").read_text() == (ROOT / "tech/make_tracks.tcl").read_text()


def test_layer_map_is_named_by_full_path(written):
    lyt = (written / "sg13g2.lyt").read_text()
    named = re.findall(r"<map-file>(.*)</map-file>", lyt)
    assert named == [str((written / "sg13g2.map").resolve())]
    assert platform.Path(named[0]).is_file()


def test_follow_pins_take_the_rail_width_and_two_rows(written):
    pdn = (written / "pdn.tcl").read_text()
    assert "-layer {Metal1} -width {0.440} -pitch {9.240} -offset {0} -followpins" in pdn


# MISSING INPUTS
def test_a_missing_kit_file_fails(tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(KIT, kit, ignore=shutil.ignore_patterns("*.gds", "*.cdl", "*.lib", "sg13g2.map"))
    run = write_platform(tmp_path / "out", "--kit-platform", str(kit))
    assert run.returncode == 1
    assert "kit platform file missing" in run.stderr and "sg13g2.map" in run.stderr


def test_a_missing_library_gds_fails(tmp_path):
    run = write_platform(tmp_path / "out", "--gds", str(tmp_path / "none.gds"))
    assert run.returncode == 1
    assert "library GDS missing" in run.stderr


def test_a_lef_without_its_macro_fails(tmp_path):
    lef = tmp_path / "INV_X1.lef"
    lef.write_text((ROOT / "lef/INV_X1.lef").read_text().replace("MACRO INV_X1", "MACRO INV_X2"))
    with pytest.raises(SystemExit):
        platform.merged_lef(ROOT / "lef/dds11t_site.lef", [lef])


def test_a_site_lef_without_a_site_fails(tmp_path):
    site = tmp_path / "site.lef"
    site.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(SystemExit):
        platform.merged_lef(site, [ROOT / "lef/INV_X1.lef"])
