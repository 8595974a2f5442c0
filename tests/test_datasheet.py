"""The datasheet doc/datasheet.md, its generator doc/datasheet_page.py and its check rules/datasheet.py."""
import json
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rules"))
sys.path.insert(0, str(ROOT / "doc"))
import datasheet as check  # noqa: E402
import datasheet_page as sheet  # noqa: E402

PAGE = ROOT / "doc/datasheet.md"
INV_DELAY = "| 116.1 / 115.4 / 1.006 |"


def page():
    return PAGE.read_text()


def failures_of(text):
    return check.compare(text, page())


def build_root(tmp_path, leave_out=()):
    """A project with the inputs that the check reads and no build/signoff/."""
    for name in ("lef", "lib", "tech", "signoff"):
        (tmp_path / name).symlink_to(ROOT / name)
    for name in ("build/energy/energy.json", "build/gatebench/gatebench.json"):
        if name not in leave_out:
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc/cells").symlink_to(ROOT / "doc/cells")
    shutil.copy(PAGE, tmp_path / "doc/datasheet.md")
    return tmp_path


# THE PAGE AGAINST THE BUILD
def test_committed_page_matches_the_build():
    failures, count = check.check(PAGE)
    assert failures == []
    assert count > 400


def test_check_reads_nothing_under_build_signoff(tmp_path):
    root = build_root(tmp_path)
    assert not (root / "build/signoff").exists()
    failures, _ = check.check(root / "doc/datasheet.md", root)
    assert failures == []


@pytest.mark.parametrize("name", ["build/energy/energy.json", "build/gatebench/gatebench.json"])
def test_missing_results_file_fails(tmp_path, name):
    root = build_root(tmp_path, leave_out=(name,))
    with pytest.raises(check.CheckError, match=f"missing {name}"):
        check.check(root / "doc/datasheet.md", root)


def test_garbled_results_file_fails(tmp_path):
    root = build_root(tmp_path)
    (root / "build/gatebench/gatebench.json").write_text("{\"cells\": ")
    with pytest.raises(check.CheckError, match="not JSON"):
        check.check(root / "doc/datasheet.md", root)


@pytest.mark.parametrize("name, keys", [("build/energy/energy.json", ("configs", "dffrn", "cycle")),
                                        ("build/gatebench/gatebench.json", ("run",))])
def test_results_without_a_figure_fail(tmp_path, name, keys):
    root = build_root(tmp_path)
    path = root / name
    results = json.loads(path.read_text())
    parent = results
    for key in keys[:-1]:
        parent = parent[key]
    del parent[keys[-1]]
    path.write_text(json.dumps(results))
    with pytest.raises(check.CheckError, match=f"lack '{keys[-1]}'"):
        check.check(root / "doc/datasheet.md", root)


def test_missing_page_fails(tmp_path):
    with pytest.raises(check.CheckError, match="missing"):
        check.check(tmp_path / "datasheet.md")


# FIGURES JUST INSIDE AND JUST PAST THE BOUND
@pytest.mark.parametrize("factor, failed", [(1.019, False), (1.021, True), (0.981, False), (0.979, True)])
def test_figure_off_by_a_share(factor, failed):
    assert INV_DELAY in page()
    text = page().replace(INV_DELAY, f"| {116.1 * factor:.6g} / 115.4 / 1.006 |")
    found = failures_of(text)
    assert bool(found) == failed
    if failed:
        assert found == [f"Cells beside the kit, INV_X1, delay, rise (ps): the page gives {116.1 * factor:.6g}, the "
                         f"build 116.1, {abs(factor - 1):.1%} off, more than 2%"]


@pytest.mark.parametrize("factor, failed", [(1.019, False), (1.021, True), (0.981, False), (0.979, True)])
def test_prose_figure_off_by_a_share(factor, failed):
    found = re.search(r"ours take (\S+) um2", page())
    value = float(found.group(1))
    text = page().replace(found.group(0), f"ours take {value * factor:.6g} um2")
    assert bool(failures_of(text)) == failed


def test_kit_figure_and_ratio_are_held_too():
    assert failures_of(page().replace(INV_DELAY, "| 116.1 / 118 / 1.006 |"))
    assert failures_of(page().replace(INV_DELAY, "| 116.1 / 115.4 / 1.03 |"))


# ROWS, NUMBERS AND NAMES
def test_removed_row_fails():
    text = "\n".join(line for line in page().splitlines() if not line.startswith("| NAND2_X1 | `A&B`")) + "\n"
    assert failures_of(text) == ["Leakage by state: row NAND2_X1 `A&B` is missing"]


def test_removed_cell_fails_as_a_library_cell_without_a_row():
    text = "\n".join(line for line in page().splitlines() if "| TAP |" not in line) + "\n"
    assert failures_of(text) == ["Cells beside the kit: row TAP is missing"]
    assert check.library_rows(text, ["INV_X1", "TAP"], ROOT / "doc/cells") == \
        ["Cells beside the kit: cell TAP of the library has no row"]


def test_added_row_fails():
    line = next(line for line in page().splitlines() if line.startswith("| INV_X1 | `A`"))
    text = page().replace(line, line + "\n" + line.replace("`A`", "`B`"))
    assert failures_of(text) == ["Leakage by state: row INV_X1 `B` is not in the build's results"]


@pytest.mark.parametrize("garbled", ["11b.1", "116,1", "116.1.0", "", "about 116"])
def test_garbled_number_fails(garbled):
    found = failures_of(page().replace(INV_DELAY, f"| {garbled} / 115.4 / 1.006 |"))
    assert len(found) == 1 and "does not parse" in found[0]


def test_figure_written_where_none_belongs_fails():
    assert failures_of(page().replace("| TAP | none | \u2014 | 4.435 | \u2014 |", "| TAP | none | \u2014 | 4.435 | 3 |"))


def test_changed_word_fails():
    assert failures_of(page().replace("the kit's 3.78 um", "the kit's 3.78 mm"))


def test_cell_without_a_picture_fails(tmp_path):
    (tmp_path / "INV_X1.svg").write_text("<svg/>")
    assert check.library_rows(page(), ["INV_X1", "TAP"], tmp_path) == \
        [f"Cells beside the kit: cell TAP has no picture {tmp_path / 'TAP.svg'}"]


def test_pending_row_that_does_not_stand_fails():
    assert check.pending_named(page(), {"request:figure:tau", "request:figure:t_w"}) == []
    assert check.pending_named(page(), {"request:figure:tau"}) == \
        ["the page names request:figure:t_w, which signoff/pending does not hold"]


def test_table_row_of_another_width_fails():
    text = page().replace(INV_DELAY, "| 116.1 / 115.4 / 1.006 | 3 |")
    assert any("row '| <img src=\"cells/INV_X1.svg\"" in failure for failure in failures_of(text))


def test_zero_figure_must_stay_zero():
    assert check.within(0.0, 0.0)
    assert not check.within(1e-9, 0.0)


# GENERATOR
@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0), (-3.0, 2.0), (2.0, -3.0)])
def test_worst_constraint_is_the_larger_in_either_order(values):
    assert sheet.worst(values) == 2.0


@pytest.mark.parametrize("ours, kit, expected", [(2.0, 4.0, 0.5), (4.0, 2.0, 2.0), (-1.0, 2.0, None),
                                                 (2.0, -1.0, None), (None, 2.0, None), (2.0, 0.0, None)])
def test_ratio_only_of_two_positive_figures(ours, kit, expected):
    assert sheet.ratio(ours, kit) == expected


def test_figures_keep_four_digits():
    assert [sheet.figure(value) for value in (116.07, 0.0234, 1021.04, 3.2e-11, None)] == \
        ["116.1", "0.0234", "1021", "3.2e-11", "\u2014"]


def test_lef_sizes_are_read_per_macro():
    text = "MACRO A\n  SIZE 1.44 BY 3.78 ;\nEND A\nMACRO B\n  SIZE 0.48 BY 3.78 ;\nEND B\n"
    assert sheet.lef_sizes(text, "made-up") == {"A": (1.44, 3.78), "B": (0.48, 3.78)}


@pytest.mark.parametrize("text, message", [("MACRO A\nEND A\n", "0 SIZE lines"),
                                           ("MACRO A\n  SIZE x BY 3.78 ;\nEND A\n", "SIZE x BY 3.78")])
def test_garbled_lef_fails(text, message):
    with pytest.raises(sheet.SheetError, match=message):
        sheet.lef_sizes(text, "made-up")


def test_inverter_area_by_hand():
    # four sites of 0.48 um on the 4.62 um row; three of the kit's on its 3.78 um
    row = next(row for row in sheet.collect().rows if row.cell == "INV_X1")
    assert row.figures["area"] == pytest.approx((4 * 0.48 * 4.62, 3 * 0.48 * 3.78))


def test_every_library_cell_has_one_row_in_order():
    assert [row.cell for row in sheet.collect().rows] == sheet.library_cells(ROOT)
