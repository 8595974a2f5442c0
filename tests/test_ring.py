import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk
import pytest

from cases.ring import implant
from cases.ring_cells import RingCell, write

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "rules" / "ring.py"

# CASES
# Cell name: (cell, expected category or None for a pass).
CELLS = {
    "GOOD3": (RingCell("GOOD3"), None),
    "FILL1": (RingCell("FILL1", sites=1), None),
    "GOOD8": (RingCell("GOOD8", sites=8), None),
    "OPEN_AT_LIMIT": (RingCell("OPEN_AT_LIMIT", left=(1.75, 2.33), right=(1.77, 2.35)), None),
    "CONT_AT_LIMIT": (RingCell("CONT_AT_LIMIT", drop=[(0, 3.18), (0.72, 0)]), None),
    "OPEN_LEFT_WIDE": (RingCell("OPEN_LEFT_WIDE", left=(1.755, 2.34)), "ring.opening"),
    "OPEN_RIGHT_WIDE": (RingCell("OPEN_RIGHT_WIDE", right=(1.76, 2.345)), "ring.opening"),
    "OPEN_WORST_LEFT": (RingCell("OPEN_WORST_LEFT", left=(1.74, 2.34), right=(1.75, 2.34)), "ring.opening"),
    "OPEN_WORST_RIGHT": (RingCell("OPEN_WORST_RIGHT", left=(1.75, 2.34), right=(1.74, 2.34)), "ring.opening"),
    "OPEN_OFF_EDGE": (RingCell("OPEN_OFF_EDGE", left=(2.10, 2.68)), "ring.missing"),
    "OPEN_LOW": (RingCell("OPEN_LOW", right=(1.0, 1.58)), "ring.missing"),
    "CONT_GAP": (RingCell("CONT_GAP", drop=[(0, 3.18), (0, 3.66)]), "ring.cont"),
    "CONT_GAP_BOTTOM": (RingCell("CONT_GAP_BOTTOM", drop=[(0.24, 0), (0.72, 0)]), "ring.cont"),
    "CONT_965_LEFT": (RingCell("CONT_965_LEFT", drop=[(0, 3.18), (1.44, 3.18)], shift={(0, 3.66): (0, 3.665)}),
                      "ring.cont"),
    "CONT_965_RIGHT": (RingCell("CONT_965_RIGHT", drop=[(0, 3.18), (1.44, 3.18)],
                                shift={(1.44, 3.66): (1.44, 3.665)}), "ring.cont"),
    "CONT_WORST_LEFT": (RingCell("CONT_WORST_LEFT", drop=[(0, 3.18), (0, 3.66), (1.44, 3.18)],
                                 shift={(1.44, 3.66): (1.44, 3.665)}), "ring.cont"),
    "CONT_WORST_RIGHT": (RingCell("CONT_WORST_RIGHT", drop=[(1.44, 3.18), (1.44, 3.66), (0, 3.18)],
                                  shift={(0, 3.66): (0, 3.665)}), "ring.cont"),
    "CUT_BOTTOM": (RingCell("CUT_BOTTOM", cuts=[((0.45, -0.2), (0.5, 0.2))]), "ring.missing"),
    "CUT_TOP": (RingCell("CUT_TOP", cuts=[((0.9, 4.4), (0.95, 4.8))]), "ring.missing"),
    "CUT_PTAP_LEG": (RingCell("CUT_PTAP_LEG", cuts=[((-0.2, 1.1), (0.2, 1.2))]), "ring.missing"),
    "CUT_NTAP_LEG": (RingCell("CUT_NTAP_LEG", cuts=[((1.2, 3.4), (1.7, 3.45))]), "ring.missing"),
    "CUT_CORNER": (RingCell("CUT_CORNER", cuts=[((1.29, 4.47), (1.6, 4.8))]), "ring.missing"),
    "NARROW_LEG": (RingCell("NARROW_LEG", leg_width=0.28), "ring.missing"),
    "NO_NWELL": (RingCell("NO_NWELL", nwell=False), "ring.missing"),
    "PSD_AT_LEG_END": (RingCell("PSD_AT_LEG_END", psd_cuts=[((-0.3, 1.76), (0.3, 1.9))]), None),
    "PSD_SHORT_LEFT": (RingCell("PSD_SHORT_LEFT", psd_cuts=[((-0.3, 1.755), (0.3, 1.9))]), "ring.ptap_implant"),
    "PSD_SHORT_RIGHT": (RingCell("PSD_SHORT_RIGHT", psd_cuts=[((1.14, 1.755), (1.74, 1.9))]), "ring.ptap_implant"),
    "PSD_WORST_LEFT": (RingCell("PSD_WORST_LEFT", psd_cuts=[((-0.3, 1.56), (0.3, 1.9)), ((1.14, 1.66), (1.74, 1.9))]),
                       "ring.ptap_implant"),
    "PSD_WORST_RIGHT": (RingCell("PSD_WORST_RIGHT", psd_cuts=[((-0.3, 1.66), (0.3, 1.9)), ((1.14, 1.56), (1.74, 1.9))]),
                        "ring.ptap_implant"),
    "STRIP_MIDDLE_BARE": (RingCell("STRIP_MIDDLE_BARE", sites=1, psd_cuts=[((0.2, 0.5), (0.28, 0.6))]),
                          "ring.ptap_implant"),
    "NO_PSD": (RingCell("NO_PSD", psd=False), "ring.ptap_implant"),
    "NTAP_PSD_AT_EDGE": (RingCell("NTAP_PSD_AT_EDGE", psd_extra=[((0.18, 2.10), (1.26, 4.47))]), None),
    "NTAP_PSD_OVER": (RingCell("NTAP_PSD_OVER", psd_extra=[((0.18, 2.10), (1.26, 4.475))]), "ring.ntap_implant"),
    "NTAP_WORST_LEFT": (RingCell("NTAP_WORST_LEFT", psd_extra=[((-0.2, 2.3), (0.2, 2.74)), ((1.24, 2.3), (1.64, 2.54))]),
                        "ring.ntap_implant"),
    "NTAP_WORST_RIGHT": (RingCell("NTAP_WORST_RIGHT",
                                  psd_extra=[((-0.2, 2.3), (0.2, 2.54)), ((1.24, 2.3), (1.64, 2.74))]),
                         "ring.ntap_implant"),
    "NO_ACTIV": (RingCell("NO_ACTIV", activ=False), "ring.input"),
    "NO_BOUNDARY": (RingCell("NO_BOUNDARY", boundary=False), "ring.input"),
}

ROW_GOOD = RingCell("GOOD3")
ROW_BAD = RingCell("ROWBAD", left=(1.74, 2.34), right=(1.74, 2.34))
ROWS = {
    "row_good": [ROW_GOOD, RingCell("FILL1", sites=1)],
    "row_bad_last": [ROW_GOOD, ROW_BAD],
    "row_bad_first": [ROW_BAD, ROW_GOOD],
}


def runner(*arguments, reports):
    command = [sys.executable, str(RUNNER), "--reports", str(reports), *map(str, arguments)]
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish(process):
    stdout, stderr = process.communicate(timeout=300)
    lines = {}
    for text in stdout.splitlines():
        assert text.startswith("ring: "), text
        lines[text.split()[1]] = text
    return process.returncode, lines, stderr


def lyrdb_categories(path):
    root = ElementTree.parse(path).getroot()
    return {item.findtext("category").strip("'") for item in root.iter("item")}


# KLAYOUT RUNS
# Every case goes through one runner call, and the runs that need their own exit
# code start alongside it, since each klayout start costs a few seconds.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("ring")
    cells = base / "cells"
    cells.mkdir()
    files = [write(cells / f"{name}.gds", cell) for name, (cell, _) in CELLS.items()]

    two_tops = write(cells / "TWO_TOPS.gds", RingCell("TWO_TOPS"), RingCell("STRAY"))
    garbage = cells / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 4)
    missing = cells / "missing.gds"
    files += [two_tops, garbage, missing]

    for row, members in ROWS.items():
        folder = base / row
        folder.mkdir()
        paths = [write(folder / f"{cell.name}.gds", cell) for cell in members]
        subprocess.run([sys.executable, "-m", "layout.row", "-o", str(base / f"{row}.gds"), *map(str, paths)],
                       check=True, capture_output=True, cwd=ROOT)
        files.append(base / f"{row}.gds")

    good = [cells / "GOOD3.gds", cells / "FILL1.gds"]
    processes = {
        "batch": runner(*files, reports=base / "batch"),
        "good": runner("--row", base / "good_row.gds", *good, reports=base / "good"),
        "single": runner(cells / "OPEN_LEFT_WIDE.gds", reports=base / "single"),
        "row_missing": runner("--row", base / "absent_row.gds", missing, reports=base / "row_missing"),
    }
    results = {name: finish(process) for name, process in processes.items()}
    results["base"] = base
    return results


# SINGLE CELLS

@pytest.mark.parametrize("name", [name for name, (_, expected) in CELLS.items() if expected is None])
def test_correct_ring_passes(runs, name):
    _, lines, _ = runs["batch"]
    assert lines[name] == f"ring: {name} pass"


@pytest.mark.parametrize("name", [name for name, (_, expected) in CELLS.items() if expected])
def test_broken_ring_fails(runs, name):
    _, lines, _ = runs["batch"]
    expected = CELLS[name][1]
    assert lines[name].startswith(f"ring: {name} FAIL {expected}: ")


BARE = "ring.ptap_implant: {} um of Activ outside NWell without the cell's pSD, {} x {}"
UNDER = "ring.ntap_implant: {} um of Activ inside NWell under pSD, {} x {}"


@pytest.mark.parametrize("name, text", [
    ("OPEN_LEFT_WIDE", "ring.opening: 0.585 > 0.580 um on the left leg"),
    ("OPEN_RIGHT_WIDE", "ring.opening: 0.585 > 0.580 um on the right leg"),
    ("CONT_965_LEFT", "ring.cont: 0.965 > 0.960 um without Cont on the left leg"),
    ("CONT_965_RIGHT", "ring.cont: 0.965 > 0.960 um without Cont on the right leg"),
    ("PSD_SHORT_LEFT", BARE.format("0.300 x 0.005", "left leg", "-0.150..0.150, y 1.755..1.760")),
    ("PSD_SHORT_RIGHT", BARE.format("0.300 x 0.005", "right leg", "1.290..1.590, y 1.755..1.760")),
    ("NTAP_PSD_OVER", UNDER.format("1.080 x 0.005", "top", "0.180..1.260, y 4.470..4.475")),
])
def test_one_grid_step_past_the_limit_fails(runs, name, text):
    _, lines, _ = runs["batch"]
    assert text in lines[name]
    assert "; " not in lines[name] and "more)" not in lines[name]


# Each pair puts the greater finding on the left leg, then on the right.
@pytest.mark.parametrize("name, text", [
    ("OPEN_WORST_LEFT", "ring.opening: 0.600 > 0.580 um on the left leg"),
    ("OPEN_WORST_RIGHT", "ring.opening: 0.600 > 0.580 um on the right leg"),
    ("CONT_WORST_LEFT", "ring.cont: 1.440 > 0.960 um without Cont on the left leg"),
    ("CONT_WORST_RIGHT", "ring.cont: 1.440 > 0.960 um without Cont on the right leg"),
    ("PSD_WORST_LEFT", BARE.format("0.300 x 0.200", "left leg", "")),
    ("PSD_WORST_RIGHT", BARE.format("0.300 x 0.200", "right leg", "")),
    ("NTAP_WORST_LEFT", UNDER.format("0.300 x 0.400", "left leg", "")),
    ("NTAP_WORST_RIGHT", UNDER.format("0.300 x 0.400", "right leg", "")),
])
def test_greatest_finding_is_named(runs, name, text):
    _, lines, _ = runs["batch"]
    assert text in lines[name]
    assert "(+1 more)" in lines[name]


def test_cont_gap_on_horizontal_segment(runs):
    _, lines, _ = runs["batch"]
    assert "ring.cont: 1.350 > 0.960 um without Cont on the bottom, y 0.000, x -0.150..1.200" in lines["CONT_GAP_BOTTOM"]


def test_cut_away_from_well_edge_is_placed(runs):
    _, lines, _ = runs["batch"]
    assert "ring.missing: 0.300 x 0.100 um of the band uncovered, left leg x -0.150..0.150, y 1.100..1.200" \
        in lines["CUT_PTAP_LEG"]


def test_opening_without_well_edge_is_missing_ring(runs):
    _, lines, _ = runs["batch"]
    assert "ring.opening" not in lines["NO_NWELL"]
    assert "ring.missing: 0.300 x 0.580 um" in lines["NO_NWELL"]


# IMPLANTS

def test_ntap_outside_nwell_is_no_ptap(runs):
    _, lines, _ = runs["batch"]
    assert BARE.format("1.740 x 2.430", "top/left leg/right leg", "-0.150..1.590, y 2.340..4.770") in lines["NO_NWELL"]


def test_tie_strip_is_checked_between_its_legs(runs):
    _, lines, _ = runs["batch"]
    assert BARE.format("0.080 x 0.100", "within the cell", "0.200..0.280, y 0.500..0.600") in lines["STRIP_MIDDLE_BARE"]


# INPUTS THE CHECK CANNOT USE

@pytest.mark.parametrize("name, reason", [
    ("NO_ACTIV", "no Activ (1/0) in NO_ACTIV"),
    ("NO_BOUNDARY", "no prBoundary (189/4) in NO_BOUNDARY"),
    ("TWO_TOPS", "2 top cells"),
    ("garbage", "cannot read"),
    ("missing", "no such file"),
])
def test_unusable_input_fails(runs, name, reason):
    _, lines, _ = runs["batch"]
    assert lines[name].startswith(f"ring: {name} FAIL ring.input: ")
    assert reason in lines[name]
    assert lyrdb_categories(runs["base"] / "batch" / f"{name}.lyrdb") == {"ring.input"}


def test_batch_with_failures_exits_non_zero(runs):
    returncode, lines, _ = runs["batch"]
    assert returncode == 1
    assert len(lines) == len(CELLS) + 3 + 2 + 2 + 2


def test_failing_cell_alone_exits_non_zero(runs):
    returncode, lines, _ = runs["single"]
    assert returncode == 1
    assert list(lines) == ["OPEN_LEFT_WIDE"]
    assert "ring.opening" in lines["OPEN_LEFT_WIDE"]


# ABUTTED ROWS

def test_good_cells_and_their_row_pass(runs):
    returncode, lines, stderr = runs["good"]
    assert returncode == 0, stderr
    assert list(lines) == ["GOOD3", "FILL1", "good_row/GOOD3", "good_row/FILL1"]
    assert all(line.endswith(" pass") for line in lines.values())


def test_row_has_both_rows_of_instances(runs):
    library = gdstk.read_gds(str(runs["base"] / "good_row.gds"))
    (top,) = library.top_level()
    placements = sorted((reference.cell.name, round(reference.origin[0], 3), round(reference.origin[1], 3),
                         bool(reference.x_reflection), round(reference.rotation, 3))
                        for reference in top.references)
    assert placements == [
        ("FILL1", 2.88, 0.0, False, 0.0),
        ("FILL1", 2.88, 9.24, True, 0.0),
        ("FILL1", 3.84, 0.0, True, 3.142),
        ("FILL1", 3.84, 9.24, False, 3.142),
        ("GOOD3", 0.0, 0.0, False, 0.0),
        ("GOOD3", 0.0, 9.24, True, 0.0),
        ("GOOD3", 2.88, 0.0, True, 3.142),
        ("GOOD3", 2.88, 9.24, False, 3.142),
    ]


def test_two_cell_row_passes(runs):
    _, lines, _ = runs["batch"]
    assert lines["row_good/GOOD3"] == "ring: row_good/GOOD3 pass"
    assert lines["row_good/FILL1"] == "ring: row_good/FILL1 pass"


@pytest.mark.parametrize("row", ["row_bad_last", "row_bad_first"])
def test_row_names_the_bad_cell(runs, row):
    _, lines, _ = runs["batch"]
    assert lines[f"{row}/GOOD3"] == f"ring: {row}/GOOD3 pass"
    assert lines[f"{row}/ROWBAD"].startswith(f"ring: {row}/ROWBAD FAIL ring.opening: 0.600 > 0.580 um")


def test_row_of_a_missing_cell_fails(runs):
    returncode, lines, _ = runs["row_missing"]
    assert returncode == 1
    assert lines["absent_row"].startswith("ring: absent_row FAIL ring.run: row not built: row: no such file")


# RUNNER FAILURES

def test_missing_klayout_fails(tmp_path):
    gds = write(tmp_path / "GOOD3.gds", RingCell("GOOD3"))
    returncode, lines, _ = finish(runner("--klayout", tmp_path / "absent" / "klayout", gds, reports=tmp_path))
    assert returncode == 1
    assert lines["GOOD3"] == "ring: GOOD3 FAIL ring.run: klayout not found"


REPORT_WRITER = 'for a in "$@"; do case "$a" in report=*) echo "{}" > "${{a#report=}}";; esac; done'


@pytest.mark.parametrize("script, reason", [
    pytest.param("exit 0", "cannot parse", id="no-report"),
    pytest.param("exit 3", "klayout exited with 3", id="crash"),
    pytest.param(REPORT_WRITER.format("<report-database/>"), "no KLayout report database", id="empty-report"),
    pytest.param(REPORT_WRITER.format("garbage"), "cannot parse", id="garbage-report"),
])
def test_klayout_without_usable_report_fails(tmp_path, script, reason):
    fake = tmp_path / "klayout"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    gds = write(tmp_path / "GOOD3.gds", RingCell("GOOD3"))
    returncode, lines, _ = finish(runner("--klayout", fake, gds, reports=tmp_path))
    assert returncode == 1
    assert lines["GOOD3"].startswith("ring: GOOD3 FAIL ring.run: ")
    assert reason in lines["GOOD3"]


# LIBRARY CELLS WITH THEIR IMPLANT EDITED

@pytest.fixture(scope="module")
def library_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("ring_library")
    (base / "cells").mkdir()
    files = implant.build(base / "cells")
    returncode, lines, _ = finish(runner(*files, reports=base / "reports"))
    return {"returncode": returncode, "lines": lines, "files": files}


@pytest.mark.parametrize("name", implant.LIBRARY_CELLS + ["TIEHILO_PSD_AT_LEG_END"])
def test_generated_cell_passes(library_runs, name):
    assert library_runs["lines"][name] == f"ring: {name} pass"


LEG = "0.300 x 1.580"
ABOVE_BAND = "y 0.180..1.760"


@pytest.mark.parametrize("name, text", [
    ("TIEHILO_PTAP_LEFT_BARE", BARE.format(LEG, "left leg", f"-0.150..0.150, {ABOVE_BAND}")),
    ("XOR2_X1_PTAP_RIGHT_BARE", BARE.format(LEG, "right leg", f"4.170..4.470, {ABOVE_BAND}")),
    ("DFFRN_X1_PTAP_RIGHT_BARE", BARE.format(LEG, "right leg", f"10.890..11.190, {ABOVE_BAND}")),
    ("INV_X1_PTAP_RIGHT_BARE", BARE.format(LEG, "right leg", f"1.770..2.070, {ABOVE_BAND}")),
    ("FA_X1_PTAP_RIGHT_BARE", BARE.format(LEG, "right leg", f"8.970..9.270, {ABOVE_BAND}")),
    ("TIEHILO_PSD_5NM_SHORT", BARE.format("0.300 x 0.005", "left leg", "-0.150..0.150, y 1.755..1.760")),
    ("TIEHILO_NTAP_LEFT_PSD", UNDER.format("0.330 x 2.310", "top/left leg", "-0.150..0.180, y 2.340..4.650")),
    ("ROW_HIDDEN/TIEHILO_PTAP_LEFT_BARE",
     BARE.format(LEG, "left leg", f"1.770..2.070, {ABOVE_BAND}, N at 1.920, 0.000")),
])
def test_edited_implant_fails(library_runs, name, text):
    assert library_runs["lines"][name] == f"ring: {name} FAIL {text}"


def test_neighbour_covers_the_bare_leg_in_the_row(library_runs):
    name, left, _ = implant.HIDDEN_ROW
    row = next(path for path in library_runs["files"] if path.stem == name)
    assert implant.uncovered(row, 1.77, 0.0, 2.07, 1.76) == 0.0
    assert library_runs["lines"][f"{name}/{left}"] == f"ring: {name}/{left} pass"


def test_library_batch_exits_non_zero(library_runs):
    assert library_runs["returncode"] == 1
    assert len(library_runs["lines"]) == len(implant.LIBRARY_CELLS) + len(implant.EDITS) + 2
