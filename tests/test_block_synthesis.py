import re

import pytest

from conftest import ROOT

from block.netlist import NetlistError
from block.synth_cells import REQUIRED, count_cells, main, missing_cells

LIB = ROOT / "lib/dds11t_typ_1p20V_25C.lib"
ONE_EACH = ROOT / "tests/cases/block_synth/one_each.v"
INSTANCE = {"TIEHILO": "tie", "FA_X1": "adder", "XOR2_X1": "xor_gate", "MUX2_X1": "mux", "DFFRN_X1": "flop"}


def without(tmp_path, cell):
    text = ONE_EACH.read_text()
    netlist, removed = re.subn(rf"^\s*{cell} {INSTANCE[cell]} \(.*\);\n", "", text, flags=re.M)
    assert removed == 1
    path = tmp_path / f"no_{cell}.v"
    path.write_text(netlist)
    return path


# THE FLOW'S NETLIST
def test_flow_netlist_has_every_required_cell(capsys):
    assert main([]) == 0, capsys.readouterr().err


# CASES
def test_one_of_each_passes():
    counts = count_cells(ONE_EACH, LIB, "dds_front")
    assert {cell: counts[cell] for cell in REQUIRED} == {cell: 1 for cell in REQUIRED}
    assert missing_cells(counts, REQUIRED) == []


@pytest.mark.parametrize("cell", REQUIRED)
def test_a_missing_cell_fails(tmp_path, cell, capsys):
    assert main(["--netlist", str(without(tmp_path, cell)), "--lib", str(LIB)]) == 1
    assert f"no {cell} in" in capsys.readouterr().err


def test_two_missing_cells_are_both_named(tmp_path):
    counts = count_cells(without(tmp_path, "FA_X1"), LIB, "dds_front")
    counts.pop("TIEHILO")
    assert missing_cells(counts, REQUIRED) == ["FA_X1", "TIEHILO"]
    assert missing_cells(counts, list(reversed(REQUIRED))) == ["TIEHILO", "FA_X1"]


def test_a_kit_cell_fails(tmp_path):
    netlist = tmp_path / "kit_cell.v"
    netlist.write_text(ONE_EACH.read_text().replace("XOR2_X1 xor_gate", "sg13g2_xor2_1 xor_gate")
                       .replace(".Y(parity)", ".X(parity)"))
    with pytest.raises(NetlistError, match="yosys failed"):
        count_cells(netlist, LIB, "dds_front")


def test_a_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(ONE_EACH.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(NetlistError, match="yosys failed"):
        count_cells(netlist, LIB, "dds_front")


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert main(["--netlist", str(tmp_path / "none.v"), "--lib", str(LIB)]) == 1
    assert "missing file" in capsys.readouterr().err


def test_a_wrong_top_fails():
    with pytest.raises(NetlistError):
        count_cells(ONE_EACH, LIB, "nokit_top")
