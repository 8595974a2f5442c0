import itertools
import os
import re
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
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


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


def assert_writer_stops(tmp_path, cell, cdl, message):
    gds = layouts.write_gds(cell, tmp_path / f"{cell.name}.gds")
    (tmp_path / f"{cell.name}.cdl").write_text(cdl)
    output = tmp_path / f"{cell.name}.lef"

    result = run_writer("--gds", gds, "--cdl", tmp_path / f"{cell.name}.cdl", "-o", output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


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
        elif words[0].startswith("ANTENNA") and section not in (None, "OBS"):
            macro["pins"][section].setdefault("antenna", []).append(" ".join(words).rstrip(" ;"))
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
    layouts.gate_below(cell, 0.24, 2.00)
    layouts.diffusion_at(cell, 1.28, 2.52)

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


def join_a_and_y_through_poly(cell, cdl):
    layouts.box(cell, layouts.GATPOLY, 0.60, 1.19, 0.80, 1.84)
    layouts.box(cell, layouts.CONT, 0.64, 1.68, 0.80, 1.84)
    return cdl


def join_a_and_y_through_diffusion(cell, cdl):
    layouts.box(cell, layouts.ACTIV, 0.16, 2.20, 0.87, 2.50)
    layouts.box(cell, layouts.CONT, 0.16, 2.26, 0.32, 2.42)
    return cdl


def split_y(cell, cdl):
    layouts.pin(cell, "Y", [(0.40, 3.40, 0.56, 3.60)])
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
    (join_a_and_y_through_poly, "joins pins A and Y through Cont, GatPoly, diffusion or Via1"),
    (join_a_and_y_through_diffusion, "joins pins A and Y through Cont, GatPoly, diffusion or Via1"),
    (split_y, "pin Y of TWOPIN lies on 2 unconnected pieces"),
])
def test_layout_and_netlist_errors_stop_the_writer(tmp_path, change, message):
    cell = layouts.two_pin()
    cdl = change(cell, TWO_PIN_CDL)
    assert_writer_stops(tmp_path, cell, cdl, message)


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


# ANTENNA AREAS

def antenna(macro, pin):
    """A pin's antenna lines as (keyword, um2) in their order; the model as (keyword, name)."""
    found = []
    for line in macro["pins"][pin].get("antenna", []):
        words = line.split()
        found.append((words[0], words[1] if words[0] == "ANTENNAMODEL" else float(words[1])))
        if words[0] != "ANTENNAMODEL":
            assert words[2:] == ["LAYER", "Metal1"], line
    return found


def areas(macro, pin):
    values = dict(antenna(macro, pin))
    return values.get("ANTENNAGATEAREA", 0.0), values.get("ANTENNADIFFAREA", 0.0)


def cell_lef(name):
    return parse_macro((REPOSITORY / "lef" / f"{name}.lef").read_text())


def kit_macro(name):
    text = KIT_LEF.read_text()
    found = re.search(rf"^MACRO {name}\n.*?^END {name}\n", text, re.S | re.M)
    assert found, f"no MACRO {name} in {KIT_LEF}"
    return parse_macro(found.group(0))


def cdl_devices(path):
    """(drain, gate, source, w um, l um, m) of every transistor of a one-cell CDL."""
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("M"):
            continue
        values = dict(word.split("=") for word in words[6:])
        assert values.get("ng", "1") == "1", f"{path}: {line}: the test reads one-finger devices only"
        devices.append((words[1], words[2], words[3], float(values["w"].rstrip("u")),
                        float(values["l"].rstrip("u")), int(values.get("m", "1"))))
    return devices


def test_two_pin_antenna_lines_are_in_the_kit_form(tmp_path):
    macro = parse_macro(write_lef(tmp_path, layouts.two_pin()))

    # Hand values from the boxes of gate_below and diffusion_at: 0.13 x 0.40 and 0.30 x 0.74
    assert antenna(macro, "A") == [("ANTENNAMODEL", "OXIDE1"), ("ANTENNAGATEAREA", 0.052)]
    assert antenna(macro, "Y") == [("ANTENNADIFFAREA", 0.222), ("ANTENNAMODEL", "OXIDE1")]
    assert "antenna" not in macro["pins"]["VDD"] and "antenna" not in macro["pins"]["VSS"]


def test_xor2_a_gate_area_is_the_hand_value_from_its_cdl():
    # MN0 0.74, MP0 1.12, MN3 0.74 and MP3 0.89 um, 3.49 um at 0.13 um
    assert areas(cell_lef("XOR2_X1"), "A") == (pytest.approx(3.49 * 0.13, abs=1e-9), 0.0)
    assert 3.49 * 0.13 == pytest.approx(0.4537)


def test_xor2_y_diffusion_area_is_the_hand_value_from_its_drawn_widths():
    # Y's NMOS drain lies between MN2's gate edge at x = 2.48 and MN3's at
    # 2.86: 0.38 um of MN2's 0.51 um band, and 0.31 um (from x = 2.55) of the
    # 0.23 um by which MN3's 0.74 um widens it. Its PMOS drain is MP2's 0.89 um
    # from the Activ's end at 2.01 to MP2's gate at 2.35, 0.34 um.
    hand = 0.38 * 0.51 + 0.31 * 0.23 + 0.34 * 0.89
    assert hand == pytest.approx(0.5677)
    assert areas(cell_lef("XOR2_X1"), "Y") == (0.0, pytest.approx(hand, abs=1e-9))


def lef_cells():
    return sorted(path.stem for path in (REPOSITORY / "lef").glob("*.lef") if path.stem != "dds11t_site")


@pytest.mark.parametrize("name", lef_cells())
def test_gate_areas_equal_the_cdl_and_diffusion_is_where_the_cdl_has_it(name):
    macro = cell_lef(name)
    devices = cdl_devices(REPOSITORY / "cells" / name / f"{name}.cdl")
    assert devices or all(values["USE"] != "SIGNAL" for values in macro["pins"].values())
    for pin, values in macro["pins"].items():
        if values["USE"] != "SIGNAL":
            assert "antenna" not in values
            continue
        gate, diffusion = areas(macro, pin)
        cdl_gate = sum(w * l * m for _, g, _, w, l, m in devices if g == pin)
        reaches_diffusion = any(pin in (d, s) for d, _, s, *_ in devices)
        assert gate == pytest.approx(cdl_gate, abs=1e-6), pin
        assert (diffusion > 0) == reaches_diffusion, pin
        assert ("ANTENNAMODEL", "OXIDE1") in antenna(macro, pin)


def test_every_library_cell_has_a_lef():
    cells = re.search(r"^CELLS :=(.*)$", (REPOSITORY / "Makefile").read_text(), re.M).group(1).split()
    assert sorted(cells) == lef_cells()


def two_pin_with_b(*extra):
    """TWOPIN with a third pin B on a Metal1 stub at x 0.40 to 0.56, y 3.20 to 3.50."""
    cell = layouts.two_pin()
    layouts.pin(cell, "B", [(0.40, 3.20, 0.56, 3.50)])
    for layer, rect in extra:
        layouts.box(cell, layer, *rect)
    return cell, TWO_PIN_CDL.replace("A Y VDD", "A B Y VDD").replace("A:I", "A:I B:I")


B_CONT = (layouts.CONT, (0.40, 3.27, 0.56, 3.43))
B_POLY = (layouts.GATPOLY, (0.33, 3.20, 0.63, 3.50))


@pytest.mark.parametrize("extra", [
    (),
    (B_CONT,),
    (B_CONT, B_POLY),
    # GatPoly ending on the Activ's edge, sharing no area with it
    (B_CONT, B_POLY, (layouts.ACTIV, (0.63, 3.00, 0.90, 3.60))),
    # Activ under the metal without a Cont
    ((layouts.ACTIV, (0.40, 3.20, 0.56, 3.50)),),
], ids=["metal only", "cont on field", "cont on field poly", "poly touching activ", "activ without cont"])
def test_a_pin_reaching_neither_gate_nor_diffusion_stops_the_writer(tmp_path, extra):
    cell, cdl = two_pin_with_b(*extra)
    assert_writer_stops(tmp_path, cell, cdl, "pin B of TWOPIN reaches neither a transistor gate")


def test_poly_reaching_5_nm_into_activ_is_a_gate(tmp_path):
    cell, cdl = two_pin_with_b(B_CONT, B_POLY, (layouts.ACTIV, (0.625, 3.00, 0.90, 3.60)))
    macro = parse_macro(write_lef(tmp_path, cell, cdl))
    # 0.005 um of poly over 0.30 um of Activ; the diffusion beside it has no contact
    assert antenna(macro, "B") == [("ANTENNAMODEL", "OXIDE1"), ("ANTENNAGATEAREA", 0.0015)]


def test_a_pin_with_gate_and_diffusion_carries_both_in_the_kit_order(tmp_path):
    # B's poly runs right across an Activ and a second Cont reaches that Activ
    cell, cdl = two_pin_with_b(B_CONT, B_POLY,
                               (layouts.ACTIV, (0.40, 3.55, 0.90, 3.85)),
                               (layouts.GATPOLY, (0.33, 3.50, 0.46, 3.95)),
                               (layouts.METAL1, (0.48, 3.50, 0.80, 3.80)),
                               (layouts.CONT, (0.56, 3.60, 0.72, 3.76)))
    macro = parse_macro(write_lef(tmp_path, cell, cdl))
    # Gate 0.06 x 0.30 (Activ from x 0.40 to the poly's edge at 0.46); diffusion 0.44 x 0.30
    assert antenna(macro, "B") == [("ANTENNADIFFAREA", 0.132), ("ANTENNAMODEL", "OXIDE1"),
                                   ("ANTENNAGATEAREA", 0.018)]


def test_a_gate_reached_through_metal2_counts(tmp_path):
    # A Metal1 island with a poly contact, joined to Y's metal by Via1, Metal2 and Via1
    cell = layouts.two_pin()
    layouts.gate_below(cell, 1.40, 2.80)
    layouts.box(cell, layouts.METAL1, 1.30, 2.70, 1.50, 2.90)
    layouts.box(cell, layouts.VIA1, 1.35, 2.75, 1.45, 2.85)
    layouts.box(cell, layouts.VIA1, 0.67, 2.75, 0.77, 2.85)
    layouts.box(cell, layouts.METAL2, 0.62, 2.70, 1.50, 2.90)
    cell.filter([layouts.PR_BOUNDARY])
    layouts.box(cell, layouts.PR_BOUNDARY, 0, 0, 1.92, layouts.HEIGHT)
    macro = parse_macro(write_lef(tmp_path, cell))
    assert areas(macro, "Y") == (pytest.approx(0.052), pytest.approx(0.222))


def test_openroad_reads_the_areas_that_the_lef_states(tmp_path):
    tech = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef/sg13g2_tech.lef"
    lefs = [REPOSITORY / "lef" / f"{name}.lef" for name in lef_cells()]
    result = subprocess.run(["openroad", "-python", "-no_init", "-exit", str(CASES / "openroad_antenna.py"),
                             str(tech), str(SITE_LEF), *map(str, lefs)],
                            capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    read = {}
    for line in result.stdout.splitlines():
        if line.startswith("ANTENNA "):
            words = line.split()
            diffusion, gate = words[4:words.index("gate")], words[words.index("gate") + 1:]
            for found in (gate, diffusion):
                assert found == ["-"] or (len(found) == 1 and found[0].startswith("Metal1:")), line
            read[words[1], words[2]] = tuple(
                0.0 if found == ["-"] else float(found[0].removeprefix("Metal1:")) for found in (gate, diffusion))
    stated = {(name, pin): areas(cell_lef(name), pin)
              for name in lef_cells() for pin in cell_lef(name)["pins"]}
    assert set(read) == set(stated)
    for key, value in stated.items():
        assert read[key] == pytest.approx(value, abs=1e-6), key
    assert read["XOR2_X1", "A"] == pytest.approx((0.4537, 0.0))


def readme_antenna_rows():
    text = (REPOSITORY / "README.md").read_text()
    section = re.search(r"^### Antenna areas\n(.*?)(?=^#)", text, re.S | re.M)
    assert section, "README.md has no section Antenna areas"
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in section.group(1).splitlines() if line.startswith("| ")]
    assert rows and rows[0][0] == "pin", "no table in README.md, Antenna areas"
    assert all(cell.startswith("---") for cell in rows[1]), "no separator row under the table's header"
    return rows[2:]


def number(word):
    return 0.0 if word == "-" else float(word)


def test_readme_antenna_table_equals_our_lef_and_the_kit_lef():
    rows = readme_antenna_rows()
    named = [row[0] for row in rows]
    assert named == ["XOR2_X1 A", "XOR2_X1 Y", "DFFRN_X1 D", "DFFRN_X1 CLK", "DFFRN_X1 RN", "DFFRN_X1 Q",
                     "FA_X1 CI"]
    for ours, gate, diffusion, kit, kit_gate, kit_diffusion in rows:
        cell, pin = ours.split()
        assert areas(cell_lef(cell), pin) == (number(gate), number(diffusion)), ours
        if kit == "none":
            assert kit_gate == kit_diffusion == "-"
            continue
        kit_cell, kit_pin = kit.split()
        assert areas(kit_macro(kit_cell), kit_pin) == (number(kit_gate), number(kit_diffusion)), kit


def test_kit_figures_that_the_issue_names():
    assert areas(kit_macro("sg13g2_xor2_1"), "A") == (0.4433, 0.0)
    assert areas(kit_macro("sg13g2_dfrbpq_1"), "CLK") == (0.2418, 0.0)
    assert areas(kit_macro("sg13g2_dfrbpq_1"), "D") == (0.1092, 0.0)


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
