import itertools
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

TESTS = Path(__file__).resolve().parent
REPOSITORY = TESTS.parent
CASES = TESTS / "cases"
TEMPLATE = REPOSITORY / "tech" / "template.toml"
SITE_LEF = REPOSITORY / "lef" / "dds11t_site.lef"

sys.path.insert(0, str(CASES))
import lef_layouts as layouts  # noqa: E402

TWO_PIN_CDL = (CASES / "TWOPIN.cdl").read_text()


# HELPERS

def run_writer(*args):
    return subprocess.run([sys.executable, "-m", "layout.lef", *map(str, args)],
                          capture_output=True, text=True, cwd=REPOSITORY)


def write_lef(tmp_path, cell, cdl=TWO_PIN_CDL, cell_class=("CORE",)):
    gds = layouts.write_gds(cell, tmp_path / f"{cell.name}.gds")
    (tmp_path / f"{cell.name}.cdl").write_text(cdl)
    output = tmp_path / f"{cell.name}.lef"
    result = run_writer("--gds", gds, "--cdl", tmp_path / f"{cell.name}.cdl",
                        "--class", *cell_class, "-o", output)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def nm(word):
    return round(float(word) * 1000)


def parse_macro(text):
    """Pins and obstructions of a one-macro LEF as {layer: [(x0, y0, x1, y1)]} in nm."""
    macro = {"pins": {}, "obs": {}, "lines": {}}
    section = layers = layer = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] in ("CLASS", "SIZE", "SITE", "SYMMETRY", "FOREIGN", "ORIGIN") and section is None:
            macro["lines"][words[0]] = " ".join(words[1:]).rstrip(" ;")
        elif words[0] == "PIN":
            section = words[1]
            macro["pins"][section] = {"layers": {}}
            layers = macro["pins"][section]["layers"]
        elif words[0] in ("DIRECTION", "USE", "SHAPE") and section not in (None, "OBS"):
            macro["pins"][section][words[0]] = words[1]
        elif words[0] == "OBS":
            section = "OBS"
            layers = macro["obs"]
        elif words[0] == "LAYER":
            layer = words[1]
            layers.setdefault(layer, [])
        elif words[0] == "RECT":
            layers[layer].append(tuple(nm(word) for word in words[1:5]))
        elif words[0] == "END" and len(words) == 2 and words[1] in (section, "LIBRARY"):
            section = None
    return macro


def area(rect):
    return (rect[2] - rect[0]) * (rect[3] - rect[1])


def overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def common(a, b):
    return max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])


def bounding_box(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


# CELL LEF

def test_two_pin_cell_matches_hand_written_lef(tmp_path):
    assert write_lef(tmp_path, layouts.two_pin()) == (CASES / "TWOPIN.lef").read_text()


def test_output_does_not_depend_on_shape_order(tmp_path):
    first = write_lef(tmp_path, layouts.two_pin())
    again = write_lef(tmp_path, layouts.two_pin())
    reordered = write_lef(tmp_path, layouts.reordered(layouts.two_pin()))
    assert first == again == reordered


def test_metal_joined_to_a_pin_is_in_its_port(tmp_path):
    cell = layouts.two_pin()

    # Y's metal runs on past its pin shape
    layouts.box(cell, layouts.METAL1, 0.64, 3.36, 0.80, 3.78)
    macro = parse_macro(write_lef(tmp_path, cell))

    assert macro["obs"]["Metal1"] == [(400, 2000, 560, 3000)]
    assert macro["pins"]["Y"]["layers"]["Metal1"] == [(640, 1680, 800, 3780)]


def test_contact_cover_touching_a_pin_is_in_its_port(tmp_path):
    macro = parse_macro(write_lef(tmp_path, layouts.covered_input()))

    port = macro["pins"]["A"]["layers"]["Metal1"]
    cover = (320, 1560, 480, 1820)
    assert sum(area(rect) for rect in port) == 400 * 160 + 160 * 1520 + area(cover)
    assert sum(area(common(rect, cover)) for rect in port if overlap(rect, cover)) == area(cover)
    assert macro["obs"]["Metal1"] == [(400, 2000, 560, 3000)]
    assert not [pair for pair in itertools.combinations(port, 2) if overlap(*pair)]


def test_cover_meeting_a_pin_at_a_corner_stays_obstruction(tmp_path):
    macro = parse_macro(write_lef(tmp_path, layouts.covered_input(cover=(0.56, 1.42, 0.64, 1.60))))

    assert (560, 1420, 640, 1600) in macro["obs"]["Metal1"]
    assert macro["pins"]["A"]["layers"]["Metal1"] == [(160, 1260, 560, 1420), (160, 1420, 320, 2940)]


def test_metal2_pin_and_via_obstruction(tmp_path):
    cell = layouts.two_pin()
    layouts.pin(cell, "A", [(0.16, 2.40, 0.56, 2.60)], metal=2)
    layouts.box(cell, layouts.VIA1, 0.19, 2.405, 0.29, 2.505)
    layouts.box(cell, layouts.METAL2, 0.16, 3.20, 0.80, 3.40)
    macro = parse_macro(write_lef(tmp_path, cell))

    assert macro["pins"]["A"]["layers"]["Metal2"] == [(160, 2400, 560, 2600)]
    assert macro["obs"]["Via1"] == [(190, 2405, 290, 2505)]
    assert macro["obs"]["Metal2"] == [(160, 3200, 800, 3400)]


def test_non_rectangular_polygons_become_rectangles_of_equal_area(tmp_path):
    cell = layouts.supplied_cell("TWOPIN", 1.92)
    layouts.pin(cell, "A", [(0.16, 1.26, 0.32, 2.94)])

    # A comb as internal wire, with a redundant vertex on its spine
    comb = [(0.48, 1.60), (0.72, 1.60), (0.72, 3.10), (0.64, 3.10), (0.64, 2.20), (0.60, 2.20),
            (0.60, 3.50), (0.52, 3.50), (0.52, 2.20), (0.52, 2.00), (0.48, 2.00)]
    cell.add(gdstk.Polygon(comb, *layouts.METAL1))

    # An L-shaped pin drawn as one polygon
    ell = [(1.20, 1.68), (1.44, 1.68), (1.44, 1.84), (1.36, 1.84), (1.36, 3.36), (1.20, 3.36)]
    for layer in (layouts.METAL1, layouts.METAL1_PIN):
        cell.add(gdstk.Polygon(ell, *layer))
    layouts.label(cell, layouts.METAL1_TEXT, "Y", 1.28, 2.52)

    macro = parse_macro(write_lef(tmp_path, cell))
    for points, rects in ((comb, macro["obs"]["Metal1"]), (ell, macro["pins"]["Y"]["layers"]["Metal1"])):
        polygon = gdstk.Polygon(points)
        expected_box = tuple(nm(value) for corner in polygon.bounding_box() for value in corner)
        assert len(rects) > 1
        assert sum(area(rect) for rect in rects) == round(polygon.area() * 1e6)
        assert bounding_box(rects) == expected_box
        assert not [pair for pair in itertools.combinations(rects, 2) if overlap(*pair)]


@pytest.mark.parametrize("name, width, cell_class", [
    ("TAP", 0.48, ["CORE WELLTAP"]),
    ("FILL1", 0.48, ["CORE", "SPACER"]),
])
def test_supply_only_cells(tmp_path, name, width, cell_class):
    cdl = f".SUBCKT {name} VDD VSS\n*.PININFO VDD:B VSS:B\n.ENDS\n"
    macro = parse_macro(write_lef(tmp_path, layouts.supplied_cell(name, width), cdl, cell_class))

    assert macro["lines"]["CLASS"] == " ".join(cell_class)
    assert macro["lines"]["SIZE"] == f"{width:.3f} BY 4.620"
    assert list(macro["pins"]) == ["VDD", "VSS"]
    assert macro["pins"]["VDD"]["USE"] == "POWER"
    assert macro["pins"]["VSS"]["USE"] == "GROUND"
    assert all(pin["SHAPE"] == "ABUTMENT" and pin["DIRECTION"] == "INOUT" for pin in macro["pins"].values())
    assert not macro["obs"]


# ERRORS

def add_cdl_port(cell, cdl):
    return cdl.replace("A Y VDD", "A B Y VDD").replace("A:I", "A:I B:I")


def add_unknown_pin(cell, cdl):
    layouts.pin(cell, "C", [(0.40, 3.20, 0.56, 3.50)])
    return cdl


def add_stray_label(cell, cdl):
    layouts.label(cell, layouts.METAL1_TEXT, "A", 0.48, 3.80)
    return cdl


def add_unlabelled_pin_shape(cell, cdl):
    for layer in (layouts.METAL1, layouts.METAL1_PIN):
        layouts.box(cell, layer, 0.40, 3.20, 0.56, 3.50)
    return cdl


def drop_pininfo(cell, cdl):
    return "\n".join(line for line in cdl.splitlines() if not line.startswith("*.PININFO"))


def drop_boundary(cell, cdl):
    cell.filter([layouts.PR_BOUNDARY])
    return cdl


def short_two_pins(cell, cdl):
    for layer in (layouts.METAL1, layouts.METAL1_PIN):
        layouts.box(cell, layer, 0.32, 2.50, 0.64, 2.60)
    return cdl


def cover_bridging_two_pins(cell, cdl):
    layouts.box(cell, layouts.CONT, 0.40, 1.61, 0.56, 1.77)
    layouts.box(cell, layouts.METAL1, 0.32, 1.56, 0.64, 1.82)
    return cdl


def pin_without_metal(cell, cdl):
    layouts.box(cell, layouts.METAL1_PIN, 0.64, 3.36, 0.80, 3.60)
    return cdl


def off_grid(cell, cdl):
    layouts.box(cell, layouts.METAL1, 0.402, 3.20, 0.56, 3.50)
    return cdl


def diagonal_edge(cell, cdl):
    cell.add(gdstk.Polygon([(0.40, 3.20), (0.56, 3.20), (0.56, 3.50)], *layouts.METAL1))
    return cdl


def metal3_shape(cell, cdl):
    cell.add(gdstk.rectangle((0.40, 3.20), (0.80, 3.50), layer=30, datatype=0))
    return cdl


def wrong_width(cell, cdl):
    cell.filter([layouts.PR_BOUNDARY])
    layouts.box(cell, layouts.PR_BOUNDARY, 0, 0, 1.20, layouts.HEIGHT)
    return cdl


@pytest.mark.parametrize("change, message", [
    (add_cdl_port, "have no pin"),
    (add_unknown_pin, "not ports of TWOPIN"),
    (add_stray_label, "outside every pin shape"),
    (add_unlabelled_pin_shape, "has no label"),
    (drop_pininfo, "no *.PININFO line"),
    (drop_boundary, "no prBoundary"),
    (short_two_pins, "carries labels A, Y"),
    (cover_bridging_two_pins, "Metal1 at 0.160 1.260 0.800 3.360 joins pins A and Y"),
    (pin_without_metal, "outside the drawn metal"),
    (off_grid, "off the 5 nm grid"),
    (diagonal_edge, "not horizontal or vertical"),
    (wrong_width, "not a whole number of CoreSite11T sites"),
    (metal3_shape, "layers the writer does not abstract: 30/0"),
])
def test_layout_and_netlist_errors_stop_the_writer(tmp_path, change, message):
    cell = layouts.two_pin()
    cdl = change(cell, TWO_PIN_CDL)
    gds = layouts.write_gds(cell, tmp_path / "TWOPIN.gds")
    (tmp_path / "TWOPIN.cdl").write_text(cdl)
    output = tmp_path / "TWOPIN.lef"

    result = run_writer("--gds", gds, "--cdl", tmp_path / "TWOPIN.cdl", "-o", output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("gds_content, cdl_written, message", [
    (None, True, "does not exist"),
    (b"\x00\x06\x00\x02\x02\x58\x00\x1c", True, "cannot read GDS"),
    (b"", True, "cannot read GDS"),
    ("valid", False, "cannot read CDL"),
])
def test_missing_or_unreadable_inputs_stop_the_writer(tmp_path, gds_content, cdl_written, message):
    gds = tmp_path / "TWOPIN.gds"
    if gds_content == "valid":
        layouts.write_gds(layouts.two_pin(), gds)
    elif gds_content is not None:
        gds.write_bytes(gds_content)
    if cdl_written:
        (tmp_path / "TWOPIN.cdl").write_text(TWO_PIN_CDL)
    output = tmp_path / "TWOPIN.lef"

    result = run_writer("--gds", gds, "--cdl", tmp_path / "TWOPIN.cdl", "-o", output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


# SITE LEF

def site_values(text):
    words = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    site = next(line[1] for line in words if line[0] == "SITE")
    values = {line[0]: line[1:-1] for line in words if line[-1] == ";"}
    assert ["END", site] in words and ["END", "LIBRARY"] in words
    return site, values


def test_site_lef_matches_template():
    template = tomllib.loads(TEMPLATE.read_text())["site"]
    site, values = site_values(SITE_LEF.read_text())

    assert site == template["name"] == "CoreSite11T"
    assert values["CLASS"] == ["CORE"]
    assert values["SYMMETRY"] == template["symmetry"].split()
    width, _, height = values["SIZE"]
    assert float(width) == pytest.approx(template["width"], abs=1e-9)
    assert float(height) == pytest.approx(template["height"], abs=1e-9)


def test_site_lef_is_current():
    result = run_writer("--site")
    assert result.returncode == 0, result.stderr
    assert result.stdout == SITE_LEF.read_text()


def test_site_lef_follows_the_template(tmp_path):
    template = tmp_path / "template.toml"
    template.write_text('[site]\nname = "WideSite"\nwidth = 0.96\nheight = 5.04\nsymmetry = "X Y"\n')
    output = tmp_path / "site.lef"

    result = run_writer("--site", "--template", template, "-o", output)
    assert result.returncode == 0, result.stderr
    site, values = site_values(output.read_text())
    assert site == "WideSite"
    assert values["SYMMETRY"] == ["X", "Y"]
    assert values["SIZE"] == ["0.960", "BY", "5.040"]
