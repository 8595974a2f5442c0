import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk
import pytest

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


@pytest.mark.parametrize("name, side", [("OPEN_LEFT_WIDE", "left leg"), ("OPEN_RIGHT_WIDE", "right leg")])
def test_opening_past_limit_by_one_grid_step(runs, name, side):
    _, lines, _ = runs["batch"]
    assert f"ring.opening: 0.585 > 0.580 um on the {side}" in lines[name]
    assert "more)" not in lines[name]


@pytest.mark.parametrize("name, side", [("OPEN_WORST_LEFT", "left leg"), ("OPEN_WORST_RIGHT", "right leg")])
def test_widest_opening_is_named(runs, name, side):
    _, lines, _ = runs["batch"]
    assert f"ring.opening: 0.600 > 0.580 um on the {side}" in lines[name]
    assert "(+1 more)" in lines[name]


@pytest.mark.parametrize("name, side", [("CONT_965_LEFT", "left leg"), ("CONT_965_RIGHT", "right leg")])
def test_cont_gap_past_interval_by_one_grid_step(runs, name, side):
    _, lines, _ = runs["batch"]
    assert f"ring.cont: 0.965 > 0.960 um without Cont on the {side}" in lines[name]
    assert "more)" not in lines[name]


@pytest.mark.parametrize("name, side", [("CONT_WORST_LEFT", "left leg"), ("CONT_WORST_RIGHT", "right leg")])
def test_longest_cont_gap_is_named(runs, name, side):
    _, lines, _ = runs["batch"]
    assert f"ring.cont: 1.440 > 0.960 um without Cont on the {side}" in lines[name]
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
