import pytest

from conftest import ROOT

from block.crossing_cells import NetlistError, check, main, read

LIB = ROOT / "lib/dds11t_typ_1p20V_25C.lib"
FRONT = ROOT / "tests/cases/crossing_cells/front.v"


def findings_of(tmp_path, old, new):
    text = FRONT.read_text()
    assert text.count(old) == 1
    netlist = tmp_path / "front.v"
    netlist.write_text(text.replace(old, new))
    return check(read(netlist, LIB, "dds_front"), "rst_n", ["clk", "cfg_clk"], "cfg_flag", "cfg_clk", "clk")


# THE FLOW'S NETLIST
def test_final_netlist_passes(capsys):
    assert main([]) == 0, capsys.readouterr().err


# CASES
def test_front_case_passes():
    assert check(read(FRONT, LIB, "dds_front"), "rst_n", ["clk", "cfg_clk"], "cfg_flag", "cfg_clk", "clk") == []


def test_rst_n_straight_to_a_flop_clear_fails(tmp_path):
    findings = findings_of(tmp_path, ".RN(rst_tree)", ".RN(rst_buf)")
    assert findings == ["reset: rst_n reaches flag_seen$_DFF_PN0_.RN (DFFRN_X1), not a RSTSYNC_X1 RN"]


def test_a_reset_synchroniser_missing_on_one_clock_fails(tmp_path):
    findings = findings_of(tmp_path, "RSTSYNC_X1 u_cfg_rst (.CLK(cfg_clk)", "RSTSYNC_X1 u_cfg_rst (.CLK(clk)")
    assert "reset: no RSTSYNC_X1 on cfg_clk takes rst_n" in findings


def test_a_clear_from_the_other_domain_fails(tmp_path):
    findings = findings_of(tmp_path, ".CLK(cfg_clk), .RN(cfg_rst_n)", ".CLK(cfg_clk), .RN(rst_tree)")
    assert any("clears" in one and "cfg_flag" in one and "clocked by cfg_clk" in one for one in findings)


def test_logic_between_flag_and_synchroniser_fails(tmp_path):
    text = "SYNC2RN_X1 u_flag_sync (.D(cfg_flag)"
    findings = findings_of(tmp_path, text, "XOR2_X1 glitch (.A(cfg_flag), .B(cfg_load), .Y(flag_mixed));\n"
                                           "  SYNC2RN_X1 u_flag_sync (.D(flag_mixed)")
    assert "flag: cfg_flag$_DFF_PN0_.Q reaches 0 SYNC2RN_X1 D pins" in findings
    assert any("glitch.A (XOR2_X1) outside its own toggle" in one for one in findings)


def test_a_buffer_between_flag_and_synchroniser_passes(tmp_path):
    findings = findings_of(tmp_path, "SYNC2RN_X1 u_flag_sync (.D(cfg_flag)",
                           "BUF_X4 flag_buffer (.A(cfg_flag), .Y(flag_buffered));\n"
                           "  SYNC2RN_X1 u_flag_sync (.D(flag_buffered)")
    assert findings == []


def test_synchroniser_on_the_wrong_clock_fails(tmp_path):
    findings = findings_of(tmp_path, "(.D(cfg_flag), .CLK(clk_leaf)", "(.D(cfg_flag), .CLK(cfg_clk)")
    assert "flag: u_flag_sync is clocked by cfg_clk, not clk" in findings


def test_synchroniser_cleared_by_the_other_domain_fails(tmp_path):
    findings = findings_of(tmp_path, ".CLK(clk_leaf), .RN(rst_sync_n), .Q(flag_sync)",
                           ".CLK(clk_leaf), .RN(cfg_rst_n), .Q(flag_sync)")
    assert "flag: u_flag_sync.RN comes from u_cfg_rst.Q, not clk's RSTSYNC_X1" in findings


def test_flag_into_a_second_domain_flop_fails(tmp_path):
    findings = findings_of(tmp_path, ".D(flag_sync), .CLK(clk)", ".D(cfg_flag), .CLK(clk)")
    assert any("flag_seen" in one and "outside its own toggle" in one for one in findings)


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert main(["--netlist", str(tmp_path / "none.v")]) == 1
    assert "missing file" in capsys.readouterr().err


def test_a_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(FRONT.read_text().replace("endmodule", ""))
    with pytest.raises(NetlistError, match="yosys failed"):
        read(netlist, LIB, "dds_front")


def test_a_netlist_without_the_flag_fails(tmp_path):
    findings = findings_of(tmp_path, "\\cfg_flag$_DFF_PN0_ ", "\\other_flag$_DFF_PN0_ ")
    assert findings == ["flag: 0 registers named cfg_flag"]


def test_a_netlist_without_the_reset_port_fails(tmp_path):
    netlist = tmp_path / "front.v"
    netlist.write_text(FRONT.read_text().replace("rst_n,", "reset_n,").replace("input rst_n;", "input reset_n;")
                       .replace(".A(rst_n)", ".A(reset_n)"))
    with pytest.raises(NetlistError, match="no port rst_n"):
        check(read(netlist, LIB, "dds_front"), "rst_n", ["clk", "cfg_clk"], "cfg_flag", "cfg_clk", "clk")
