import pytest

from spice_bench import RAIL, ROOT, VDD, BenchError, judge, level, netlist, read_liberty

CASES = ROOT / "tests/cases"

CONSTRAINT_RUN = ("No. of Data Rows : 869\n\n  Measurements for Transient Analysis\n\n"
                  "q_0                 =  1.199999e+00\nq_1                 =  5.392396e-08\n")
ENERGY_RUN = ("  Measurements for Transient Analysis\n\n"
              "supply_rise         =  -2.51372e-14 from=  3.20000e-09 to=  5.20000e-09\n"
              "q_rise_after        =  1.199999e+00\n")
ENERGY_MEASURES = ["supply_rise", "q_rise_after"]


# LIBERTY
@pytest.mark.parametrize("path", ["two_stage/liberty_made_up_garbled.lib",
                                  "flop_energy/liberty_made_up_flop_energy_garbled.lib"],
                         ids=["two-stage", "flop-energy"])
def test_garbled_liberty_fails(path):
    with pytest.raises(BenchError, match="does not parse as Liberty"):
        read_liberty(CASES / path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="missing Liberty"):
        read_liberty(tmp_path / "dds11t_typ_1p20V_25C.lib")


# RUNS
@pytest.mark.parametrize("output, names, expected", [
    (CONSTRAINT_RUN, ["q_0", "q_1"], {"q_0": 1.199999, "q_1": 5.392396e-08}),
    (ENERGY_RUN, ENERGY_MEASURES, {"supply_rise": -2.51372e-14, "q_rise_after": 1.199999}),
], ids=["q-readings", "energy-measures"])
def test_good_run_gives_measures(output, names, expected):
    assert judge(output, 0, "test", names) == pytest.approx(expected)


@pytest.mark.parametrize("output, returncode, message", [
    (ENERGY_RUN, 1, "exited with 1"),
    (ENERGY_RUN + "Error: unknown subckt: xdut clk rn q vdd 0 rstsync_x1\n", 0, "unknown subckt"),
    ("Error: measure  q_0  find(AT) : out of interval\n .meas tran q_0 find v(q) at=9n failed!\n", 0,
     "out of interval"),
    (ENERGY_RUN + " .meas tran quiet_rise avg i(vvdd) from=4.7n to=5.2n failed!\n", 0, "failed!"),
    ("doAnalyses: TRAN:  Timestep too small; time = 5.1e-09\n", 0, "Timestep too small"),
    (ENERGY_RUN.replace("q_rise_after", "q_rise_before"), 0, "q_rise_after printed 0 times"),
    (ENERGY_RUN.replace("1.199999e+00", "nan"), 0, "q_rise_after is 'nan'"),
], ids=["exit", "error-line", "measure-error", "measure-failed", "timestep", "missing-measure", "not-a-number"])
def test_bad_run_fails(output, returncode, message):
    with pytest.raises(BenchError, match=message):
        judge(output, returncode, "test", ENERGY_MEASURES)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing netlist"):
        netlist("SYNC2RN_X1", tmp_path)


def test_wrong_port_order_fails(tmp_path):
    (tmp_path / "RSTSYNC_X1.spice").write_text(".subckt RSTSYNC_X1 RN CLK Q VDD VSS\n.ends RSTSYNC_X1\n")
    with pytest.raises(BenchError, match="ports RN CLK Q VDD VSS"):
        netlist("RSTSYNC_X1", tmp_path)


def test_node_level_band():
    assert level(RAIL * VDD) == 0
    assert level(RAIL * VDD + 1e-4) is None
    assert level((1 - RAIL) * VDD) == 1
    assert level((1 - RAIL) * VDD - 1e-4) is None
