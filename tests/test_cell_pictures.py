import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SVG = "{http://www.w3.org/2000/svg}"

# Kit layers, written out here so that the tests do not share the writer's table
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2_TEXT = (10, 25)
UNLISTED = (250, 7)


def makefile_cells():
    match = re.search(r"^CELLS := (.+)$", (ROOT / "Makefile").read_text(), re.M)
    assert match, "no CELLS line in the Makefile"
    return match[1].split()


CELLS = makefile_cells()


# HELPERS

def run_writer(*args):
    return subprocess.run([sys.executable, "-m", "layout.svg", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def write_gds(path, *shapes, name="PICTURE"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell(name).add(*shapes)
    library.write_gds(str(path))
    return path


def box(layer, x0=0.0, y0=0.0, x1=0.48, y1=4.62):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def drawn(svg_path):
    root = ElementTree.parse(svg_path).getroot()
    return root, root.findall(f".//{SVG}polygon")


def own_polygons(gds_path):
    cell = gdstk.read_gds(str(gds_path)).top_level()[0]
    return [polygon for polygon in cell.get_polygons()
            if (polygon.layer, polygon.datatype) not in (METAL1_TEXT, METAL2_TEXT)]


@pytest.fixture(scope="module")
def pictures(tmp_path_factory):
    """Every cell's picture written afresh from build/gds."""
    output = tmp_path_factory.mktemp("svg")
    result = run_writer("--lyp", LYP, "-o", output, *(ROOT / f"build/gds/{cell}.gds" for cell in CELLS))
    assert result.returncode == 0, result.stderr
    return output


# STYLE AND CONTENT

def test_metal1_takes_the_kit_colour(tmp_path):
    entry = next(entry for entry in ElementTree.parse(LYP).getroot().iter("properties")
                 if entry.findtext("source") == "8/0")
    gds = write_gds(tmp_path / "PICTURE.gds", box(METAL1))

    result = run_writer("--lyp", LYP, "-o", tmp_path, gds)
    assert result.returncode == 0, result.stderr
    root, polygons = drawn(tmp_path / "PICTURE.svg")
    style = re.search(r"\.l8d0 \{([^}]*)\}", root.find(f".//{SVG}style").text)[1]
    assert f"fill:{entry.findtext('fill-color')};" in style
    assert f"stroke:{entry.findtext('frame-color')};" in style
    assert [polygon.get("class") for polygon in polygons] == ["l8d0"]


def test_label_and_text_layer_are_left_out(tmp_path):
    gds = write_gds(tmp_path / "PICTURE.gds", box(METAL1), box(METAL1_TEXT),
                    gdstk.Label("A", (0.24, 2.31), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))

    result = run_writer("--lyp", LYP, "-o", tmp_path, gds)
    assert result.returncode == 0, result.stderr
    root, polygons = drawn(tmp_path / "PICTURE.svg")
    assert root.find(f".//{SVG}text") is None
    assert [polygon.get("class") for polygon in polygons] == ["l8d0"]


def test_references_are_flattened(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell("CHILD").add(box(METAL1, x1=0.16, y1=0.16))
    library.new_cell("PICTURE").add(box(METAL1), gdstk.Reference(child, (0.0, 1.0)),
                                    gdstk.Reference(child, (0.0, 2.0)))
    library.write_gds(str(tmp_path / "PICTURE.gds"))

    result = run_writer("--lyp", LYP, "-o", tmp_path, tmp_path / "PICTURE.gds")
    assert result.returncode == 0, result.stderr
    assert len(drawn(tmp_path / "PICTURE.svg")[1]) == 3


@pytest.mark.parametrize("cell", CELLS)
def test_picture_holds_the_cell_and_no_text(pictures, cell):
    root, polygons = drawn(pictures / f"{cell}.svg")
    assert root.find(f".//{SVG}text") is None
    assert len(polygons) == len(own_polygons(ROOT / f"build/gds/{cell}.gds"))


# FAILURES

def test_unlisted_layer_stops_the_writer(tmp_path):
    gds = write_gds(tmp_path / "PICTURE.gds", box(METAL1), box(UNLISTED))

    result = run_writer("--lyp", LYP, "-o", tmp_path, gds)
    assert result.returncode == 1
    assert "svg: " in result.stderr and "layer 250/7 has no entry" in result.stderr
    assert not (tmp_path / "PICTURE.svg").exists()


@pytest.mark.parametrize("lyp_text, message", [
    (None, "cannot read layer properties"),
    ("<layer-properties><properties>", "cannot parse layer properties"),
    ("<layer-properties><properties><source>Metal1</source></properties></layer-properties>",
     "layer source 'Metal1' is not layer/datatype"),
    ("<layer-properties><properties><source>8/0</source><fill-color>blue</fill-color>"
     "<frame-color>#39bfff</frame-color></properties></layer-properties>", "colour 'blue' is not #rrggbb"),
    ("<layer-properties/>", "names no layers"),
])
def test_bad_layer_properties_stop_the_writer(tmp_path, lyp_text, message):
    lyp = tmp_path / "kit.lyp"
    if lyp_text is not None:
        lyp.write_text(lyp_text)
    gds = write_gds(tmp_path / "PICTURE.gds", box(METAL1))

    result = run_writer("--lyp", lyp, "-o", tmp_path, gds)
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_gds_stops_the_writer(tmp_path):
    result = run_writer("--lyp", LYP, "-o", tmp_path, tmp_path / "NOCELL.gds")
    assert result.returncode == 1
    assert f"svg: GDS {tmp_path / 'NOCELL.gds'} does not exist" in result.stderr


# COMMITTED PICTURES

def test_committed_pictures_are_the_built_ones(pictures):
    assert sorted(path.stem for path in (ROOT / "doc/cells").glob("*.svg")) == sorted(CELLS)
    for cell in CELLS:
        assert (ROOT / f"doc/cells/{cell}.svg").read_bytes() == (pictures / f"{cell}.svg").read_bytes(), cell
