"""The gate bench benches/gate_bench.py: its decks and arithmetic on made-up figures, and the figures of
the build's run (build/gatebench/gatebench.json, written by make gatebench)."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gate_bench as bench  # noqa: E402
from sim.ngspice import pdk_root  # noqa: E402

CASES = ROOT / "tests/cases/gate_bench"
KIT_LIBERTY = pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_PORTS = {"sg13g2_and2_1": ("X", "A", "B", "VDD", "VSS"), "sg13g2_xor2_1": ("X", "A", "B", "VDD", "VSS"),
             "sg13g2_a21o_1": ("X", "A1", "A2", "B1", "VDD", "VSS")}
INV = bench.GATES["INV_X1"]


# KIT ADDER BIT
def test_adder_netlist_becomes_a_subcircuit_of_kit_cells():
    text, used = bench.adder_subckt((CASES / "kit_adder.v").read_text(), KIT_PORTS)
    assert used == ("sg13g2_and2_1", "sg13g2_xor2_1", "sg13g2_a21o_1", "sg13g2_xor2_1")
    assert text.splitlines() == [".subckt kit_adder a b ci s co VDD VSS",
                                 "X2 _0_ a ci VDD VSS sg13g2_and2_1",
                                 "X3 _1_ a ci VDD VSS sg13g2_xor2_1",
                                 "X4 co b _1_ _0_ VDD VSS sg13g2_a21o_1",
                                 "X5 s b _1_ VDD VSS sg13g2_xor2_1",
                                 ".ends kit_adder"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("module kit_adder", "module other"), "no module kit_adder"),
    (lambda text: text.replace("(a, b, ci, s, co)", "(a, b, s, co)"), "ports"),
    (lambda text: text.replace("sg13g2_and2_1", "sg13g2_and3_1"), "not extracted"),
    (lambda text: text.replace(".B(ci),", ""), "open"),
    (lambda text: text.replace(".B(ci)", ".B(ci), .C(b)"), "does not have"),
    (lambda text: text.replace("endmodule", "assign s = a;\nendmodule"), "other than cell instances"),
])
def test_garbled_adder_netlist_fails(change, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.adder_subckt(change((CASES / "kit_adder.v").read_text()), KIT_PORTS)


def test_adder_cells_are_read_from_the_netlist():
    assert bench.adder_cells((CASES / "kit_adder.v").read_text()) == ("sg13g2_and2_1", "sg13g2_xor2_1",
                                                                        "sg13g2_a21o_1")


# DECKS
def test_states_count_in_binary_first_input_most_significant():
    mux = bench.GATES["MUX2_X1"]
    assert bench.states(mux)[:3] == [(0, 0, 0), (0, 0, 1), (0, 1, 0)]
    assert bench.state_name(mux, (1, 0, 1)) == "A0&!A1&S"
    assert bench.states(bench.GATES["TIEHILO"]) == [()]
    assert bench.state_name(bench.GATES["TIEHILO"], ()) == "none"


def test_kit_instances_take_the_kit_pin_order():
    buffer = bench.GATES["BUF_X4"]
    nets = {"A": "a_kit", "Y": "y_kit", "VDD": "vdd_kit", "VSS": "0"}
    lines = bench.instances(buffer, "kit", nets, {"sg13g2_buf_4": ("X", "A", "VDD", "VSS")})
    assert lines == ["Xkit0 y_kit a_kit vdd_kit 0 sg13g2_buf_4"]


def test_kit_port_without_a_pin_fails():
    nets = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}
    with pytest.raises(bench.BenchError, match="port C"):
        bench.instances(INV, "kit", nets, {"sg13g2_inv_1": ("Y", "A", "C", "VDD", "VSS")})


def test_both_sides_of_a_deck_see_the_same_stimulus_and_load():
    deck = bench.transient_deck(bench.GATES["NAND2_X1"], {"NAND2_X1": ("A", "B", "Y", "VDD", "VSS"),
                                                          "sg13g2_nand2_1": ("Y", "A", "B", "VDD", "VSS")},
                                ["NAND2_X1", "sg13g2_nand2_1"], 8)
    lines = deck.text.splitlines()
    sources = [line.split(None, 3)[3] for line in lines if line.startswith("VIN_")]
    assert len(sources) == 2 and sources[0] == sources[1]
    assert "0.1n 0 0.261n 1.2" in sources[0]            # 0.0966 ns over 60% of the swing is 0.161 ns
    assert [line.split()[3] for line in lines if line.startswith("CLOAD_")] == ["0.0234p", "0.0234p"]
    assert [line for line in lines if line.startswith("VSIDE_")] == ["VSIDE_ours_B b_ours 0 1.2",
                                                                   "VSIDE_kit_B b_kit 0 1.2"]


def test_leakage_deck_counts_the_inputs_held_high():
    deck = bench.leakage_deck(INV, {"INV_X1": ("A", "Y", "VDD", "VSS"), "sg13g2_inv_1": ("Y", "A", "VDD", "VSS")},
                              ["INV_X1", "sg13g2_inv_1"], 4)
    assert "let leak_ours_1 = -(i(VDD_ours_1) + i(VIN_ours_1_A)) * 1.2" in deck.text
    assert "let leak_ours_0 = -(i(VDD_ours_0)) * 1.2" in deck.text


# ARITHMETIC
def made_up(side="ours", final_rise=0.0, final_fall=1.2):
    """INV_X1's measures: the input rises, the output falls, in 2 ns windows."""
    return {f"delay_{side}_rise": 100e-12, f"delay_{side}_fall": 120e-12,
            f"supply_{side}_rise": -1e-15, f"supply_{side}_fall": -30e-15,
            f"load_{side}_rise": -25e-15, f"load_{side}_fall": 28e-15,
            f"source_{side}_rise": -3.6e-15, f"source_{side}_fall": 3.0e-15,
            f"final_{side}_rise": final_rise, f"final_{side}_fall": final_fall}


def test_energy_delay_and_capacitance_by_hand():
    windows = {"supply_ours_rise": 2e-9, "supply_ours_fall": 2e-9}
    figures = bench.transient_figures(INV, "ours", made_up(), windows, {"A": 50000.0, "!A": 25000.0})
    # input rising: Y falls, 1.2 V x 1 fC less 50 nW over 2 ns = 1.2 - 0.1 fJ
    assert figures["energy_fj"]["fall"] == pytest.approx(1.1)
    # input falling: Y rises, 1.2 V x (30 - 28) fC less 25 nW over 2 ns = 2.4 - 0.05 fJ
    assert figures["energy_fj"]["rise"] == pytest.approx(2.35)
    assert figures["energy_fj"]["cycle"] == pytest.approx(3.45)
    assert figures["delay_ps"] == pytest.approx({"fall": 100.0, "rise": 120.0})
    assert figures["input_ff"] == pytest.approx((3.6 + 3.0) / 2 / 1.2)


@pytest.mark.parametrize("final_rise, final_fall", [(0.0013, 1.2), (0.0, 1.1986)])
def test_output_short_of_its_rail_when_a_window_closes_fails(final_rise, final_fall):
    windows = {"supply_ours_rise": 2e-9, "supply_ours_fall": 2e-9}
    with pytest.raises(bench.BenchError, match="from its rail"):
        bench.transient_figures(INV, "ours", made_up(final_rise=final_rise, final_fall=final_fall), windows,
                                {"A": 50.0, "!A": 25.0})


def test_negative_cycle_energy_fails():
    values = made_up()
    values["supply_ours_fall"] = 30e-15
    with pytest.raises(bench.BenchError, match="energy of a cycle"):
        bench.transient_figures(INV, "ours", values, {"supply_ours_rise": 2e-9, "supply_ours_fall": 2e-9},
                                {"A": 50.0, "!A": 25.0})


def test_tie_output_off_its_rail_fails():
    tie = bench.GATES["TIEHILO"]
    values = {"leak_ours_none": 40e-12, "level_ours_none_hi": 1.2, "level_ours_none_lo": 0.2}
    with pytest.raises(bench.BenchError, match="LO is at 0.200 V"):
        bench.leakage_figures(tie, "ours", values)
    values["level_ours_none_lo"] = 0.0
    assert bench.leakage_figures(tie, "ours", values) == {"none": pytest.approx(40.0)}


def test_zero_leakage_fails():
    with pytest.raises(bench.BenchError, match="0 pW"):
        bench.leakage_figures(INV, "ours", {"leak_ours_0": 0.0, "leak_ours_1": 1e-12})


# SECOND SIMULATION
def test_our_liberty_is_read_at_the_grid_point():
    # INV_X1's cell_rise row 0.0966 ns, column 0.0234 pF is 0.11607 ns; capacitance 0.0032358 pF
    liberty = bench.liberty_figures(bench.OUR_LIBERTY, "INV_X1", "A", "Y")
    assert liberty["delay_ps"]["rise"] == pytest.approx(116.07)
    assert liberty["input_ff"] == pytest.approx(3.2358)
    assert liberty["leakage_pw"] == {"!A": 37.481, "A": 78.514}


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.liberty_figures(tmp_path / "none.lib", "INV_X1", "A", "Y")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(bench.OUR_LIBERTY.read_text().replace("rise_power", "rise_pow"))
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.liberty_figures(garbled, "INV_X1", "A", "Y")


LIBERTY = {"delay_ps": {"rise": 100.0, "fall": 200.0}, "energy_fj": 10.0, "input_ff": 4.0,
           "leakage_pw": {"!A": 40.0, "A": 80.0}}


def bench_figures(**changes):
    figures = {"delay_ps": {"rise": 100.0, "fall": 200.0}, "energy_fj": {"cycle": 10.0}, "input_ff": 4.0,
               "leakage_pw": {"!A": 40.0, "A": 80.0}}
    for key, value in changes.items():
        if key in ("rise", "fall"):
            figures["delay_ps"][key] = value
        elif key == "cycle":
            figures["energy_fj"]["cycle"] = value
        elif key in ("on", "off"):
            figures["leakage_pw"]["A" if key == "on" else "!A"] = value
        else:
            figures[key] = value
    return figures


@pytest.mark.parametrize("changes, failed", [
    ({}, False),
    ({"rise": 104.9}, False), ({"rise": 105.1}, True), ({"rise": 95.1}, False), ({"rise": 94.9}, True),
    ({"fall": 209.9}, False), ({"fall": 210.1}, True), ({"fall": 190.1}, False), ({"fall": 189.9}, True),
    ({"cycle": 10.99}, False), ({"cycle": 11.01}, True), ({"cycle": 9.01}, False), ({"cycle": 8.99}, True),
    ({"input_ff": 4.19}, False), ({"input_ff": 4.21}, True), ({"input_ff": 3.79}, True),
    ({"on": 83.9}, False), ({"on": 84.1}, True), ({"off": 37.9}, True),
])
def test_second_simulation_bounds(changes, failed):
    assert bool(bench.second_simulation(bench_figures(**changes), LIBERTY)) == failed


def test_second_simulation_catches_swapped_edges_and_states():
    assert bench.second_simulation(bench_figures(rise=200.0, fall=100.0), LIBERTY)
    assert bench.second_simulation(bench_figures(on=40.0, off=80.0), LIBERTY)


def test_second_simulation_without_the_state_fails():
    failures = bench.second_simulation(bench_figures(), {**LIBERTY, "leakage_pw": {"!A": 40.0}})
    assert failures == ["INV_X1: the Liberty has no leakage_power when A"]


# THE BUILD'S RUN
@pytest.fixture(scope="module")
def results():
    path = bench.RESULTS
    if not path.is_file():
        pytest.fail(f"missing {path}, which make gatebench writes")
    return json.loads(path.read_text())


def test_run_passed_its_own_checks(results):
    assert results["failures"] == []
    assert set(results["cells"]) == set(bench.GATES)


def test_inverter_on_the_bench_against_our_liberty(results):
    ours = results["cells"]["INV_X1"]["ours"]
    assert bench.second_simulation(ours, bench.liberty_figures(bench.OUR_LIBERTY, "INV_X1", "A", "Y")) == []


def test_kit_inverter_on_the_bench_within_a_quarter_of_the_kit_liberty(results):
    # the kit's Liberty is not made from this extraction, so it bounds the bench's kit cells loosely,
    # enough to catch a wrong pin map or a factor of 2
    kit = results["cells"]["INV_X1"]["kit"]
    liberty = bench.liberty_figures(KIT_LIBERTY, "sg13g2_inv_1", "A", "Y")
    for edge in ("rise", "fall"):
        assert kit["delay_ps"][edge] == pytest.approx(liberty["delay_ps"][edge], rel=0.25)
    assert kit["energy_fj"]["cycle"] == pytest.approx(liberty["energy_fj"], rel=0.25)
    assert kit["input_ff"] == pytest.approx(liberty["input_ff"], rel=0.25)
    assert kit["leakage_pw"]["A"] == pytest.approx(liberty["leakage_pw"]["A&!Y"], rel=0.25)
    assert kit["leakage_pw"]["!A"] == pytest.approx(liberty["leakage_pw"]["!A&Y"], rel=0.25)


def test_identical_devices_leak_alike(results):
    # INV_X1 and NAND2_X1 use the kit X1 cells' widths, and leakage does not see the wiring
    for cell in ("INV_X1", "NAND2_X1"):
        entry = results["cells"][cell]
        assert entry["ours"]["leakage_pw"] == pytest.approx(entry["kit"]["leakage_pw"], rel=1e-3)
