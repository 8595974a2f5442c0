import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block/gls"))
import sdf_icarus  # noqa: E402

CASE = ROOT / "tests/cases/sdf/cond.sdf"


def iopath(text, instance, source, sink):
    tree = sdf_icarus.parse(text)
    for cell in tree[1:]:
        if sdf_icarus.keyword(cell) != "CELL":
            continue
        parts = {sdf_icarus.keyword(part): part for part in cell[1:]}
        if len(parts["INSTANCE"]) < 2 or parts["INSTANCE"][1] != instance:
            continue
        found = [entry for delay in cell[1:] if sdf_icarus.keyword(delay) == "DELAY" for block in delay[1:]
                 for entry in block[1:] if sdf_icarus.keyword(entry) == "IOPATH"
                 and entry[1] == source and entry[2] == sink]
        assert len(found) == 1
        return [sdf_icarus.triple(value, "test") for value in found[0][3:]]
    raise AssertionError(f"no cell {instance}")


def swap_conds(text):
    """The same SDF with each pair of COND groups in the other order."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().startswith("(COND")]
    for first in starts[::2]:
        lines[first:first + 4] = lines[first + 2:first + 4] + lines[first:first + 2]
    return "\n".join(lines) + "\n"


# COLLAPSE

def test_cond_groups_collapse_to_the_worst_of_each_edge():
    converted = sdf_icarus.convert_text(CASE.read_text())
    assert not re.search(r"\(\s*COND\b", converted)
    assert iopath(converted, "gate", "A", "Y") == [[0.102] * 3, [0.062] * 3]
    assert iopath(converted, "gate", "B", "Y") == [[0.11] * 3, [0.095] * 3]


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_worst_does_not_depend_on_the_order(order):
    text = CASE.read_text()
    if order == "swapped":
        text = swap_conds(text)
        assert text != CASE.read_text()
    converted = sdf_icarus.convert_text(text)
    assert iopath(converted, "gate", "A", "Y") == [[0.102] * 3, [0.062] * 3]
    assert iopath(converted, "gate", "B", "Y") == [[0.11] * 3, [0.095] * 3]


def test_each_part_of_a_triple_takes_its_own_worst():
    text = CASE.read_text().replace("(IOPATH A Y (0.0860:0.0860:0.0860)", "(IOPATH A Y (0.0860:0.1050:0.0900)")
    converted = sdf_icarus.convert_text(text)
    assert iopath(converted, "gate", "A", "Y")[0] == [0.102, 0.105, 0.102]


def test_timingcheck_and_header_triples_are_left_out():
    converted = sdf_icarus.convert_text(CASE.read_text())
    assert "TIMINGCHECK" not in converted and "SETUP" not in converted
    assert "VOLTAGE" not in converted and "TEMPERATURE" not in converted
    assert "(TIMESCALE 1ns)" in converted


def test_plain_iopaths_and_interconnects_are_kept():
    converted = sdf_icarus.convert_text(CASE.read_text())
    assert iopath(converted, "flop\\[0\\]", "CLK", "Q") == [[0.267] * 3, [0.233] * 3]
    assert iopath(converted, "flop\\[0\\]", "RN", "Q") == [None, [0.0] * 3]
    assert "(INTERCONNECT gate/Y \\flop\\[0\\]/D (0.0010:0.0010:0.0010) (0.0010:0.0010:0.0010))" in converted


def test_output_converts_to_itself():
    converted = sdf_icarus.convert_text(CASE.read_text())
    assert sdf_icarus.convert_text(converted) == converted


# GARBLED AND MISSING

@pytest.mark.parametrize("change", [
    ("(IOPATH A Y (0.0860:0.0860:0.0860)", "(IOPATH A Y (0.08x0:0.0860:0.0860)"),
    ("(IOPATH A Y (0.0860:0.0860:0.0860)", "(IOPATH A Y (0.0860:0.0860)"),
    ("(CELLTYPE \"XOR2_X1\")", "(CELLTYPE \"XOR2_X1\""),
    ("(DELAYFILE", "(DELAYFILES"),
    ("(IOPATH B Y (0.0840:0.0840:0.0840) (0.0660:0.0660:0.0660)))",
     "(IOPATH B Y (0.0840:0.0840:0.0840)))"),
    ("(INSTANCE gate)", ""),
])
def test_garbled_sdf_fails(change):
    text = CASE.read_text()
    assert change[0] in text
    with pytest.raises(sdf_icarus.SdfError):
        sdf_icarus.convert_text(text.replace(change[0], change[1], 1))


def test_sdf_without_cells_fails():
    with pytest.raises(sdf_icarus.SdfError):
        sdf_icarus.convert_text('(DELAYFILE (SDFVERSION "3.0") (TIMESCALE 1ns))')


def test_empty_sdf_fails():
    with pytest.raises(sdf_icarus.SdfError):
        sdf_icarus.convert_text("")


def test_missing_sdf_fails(tmp_path, capsys):
    assert sdf_icarus.main([str(tmp_path / "none.sdf"), "-o", str(tmp_path / "out.sdf")]) == 1
    assert "none.sdf" in capsys.readouterr().err
    assert not (tmp_path / "out.sdf").exists()


def test_command_writes_the_copy(tmp_path):
    out = tmp_path / "icarus.sdf"
    assert sdf_icarus.main([str(CASE), "-o", str(out)]) == 0
    assert out.read_text() == sdf_icarus.convert_text(CASE.read_text())


# ENTRIES

def test_entries_keep_each_cond_and_unescape_names():
    iopaths, interconnects = sdf_icarus.read_entries(CASE.read_text())
    gate = [entry for entry in iopaths if entry.instance == "gate" and entry.source == "A"]
    assert [(entry.cond, entry.edges[0][1]) for entry in gate] == [(("B", "==", "1'b1"), 0.086),
                                                                 (("B", "==", "1'b0"), 0.102)]
    flop = [entry for entry in iopaths if entry.instance == "flop[0]"]
    assert [(entry.celltype, entry.cond, entry.source, entry.sink) for entry in flop] == [
        ("DFFRN_X1", (), "CLK", "Q"), ("DFFRN_X1", (), "RN", "Q")]
    assert flop[1].edges[0] is None
    assert [(entry.source, entry.sink) for entry in interconnects] == [("a", "gate/A"), ("gate/Y", "flop[0]/D")]


def test_entries_of_a_garbled_cell_fail():
    with pytest.raises(sdf_icarus.SdfError):
        sdf_icarus.read_entries(CASE.read_text().replace('(CELLTYPE "XOR2_X1")', "(CELLTYPE)"))
