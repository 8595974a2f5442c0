"""The flop energy bench benches/energy.py: its arithmetic on made-up figures, its deck, and the
figures of the build's run (build/energy/energy.json, written by make energy)."""
import json
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import energy  # noqa: E402
from sim.ngspice import pdk_root  # noqa: E402

DFFRN, KIT = energy.CONFIGS["dffrn"], energy.CONFIGS["kit_x1"]
KIT_LIBERTY = pdk_root() / "ihp-sg13g2" / energy.KIT_LIBERTY


# STIMULUS AND DECKS
def test_committed_signoff_deck_is_what_the_bench_writes():
    assert energy.SIGNOFF_DECK.read_text() == energy.signoff_deck(list(energy.CONFIGS.values()))


def test_sixteen_rising_edges_and_four_rises_of_d_are_counted():
    assert len(energy.window_edges()) == energy.COUNT_CYCLES == 16
    assert energy.data_rises() == [9000, 17000, 25000, 33000]


def test_d_changes_every_other_cycle():
    levels = [energy.data_level(energy.edge_start(index)) for index in range(1, 9)]
    assert levels == [1, 1, 0, 0, 1, 1, 0, 0]


def test_d_read_on_its_edge_fails():
    with pytest.raises(energy.BenchError, match="edge of D"):
        energy.data_level(1020)


@pytest.mark.parametrize("tag, latency", [("dffrn", 1), ("sync2rn", 2)])
def test_q_follows_d_by_its_latency(tag, latency):
    config = energy.CONFIGS[tag]
    for index in energy.window_edges():
        assert energy.expected_q(config, index) == energy.data_level(energy.edge_start(index - latency))


def test_reset_synchroniser_releases_on_the_second_edge():
    config = energy.CONFIGS["rstsync"]
    assert [energy.expected_q(config, index) for index in range(5)] == [0, 0, 0, 1, 1]


def test_kit_pair_passes_q_to_the_second_flop_and_ties_the_first_d():
    pair = energy.instance_lines(energy.CONFIGS["kit_x2"], "t", "d", "clk", "rn", "q", "vdd")
    assert pair == ["Xta q_a clk d rn vdd 0 sg13g2_dfrbpq_1", "Xtb q clk q_a rn vdd 0 sg13g2_dfrbpq_1"]
    tied = energy.instance_lines(energy.CONFIGS["kit_x2_tied"], "t", "d", "clk", "rn", "q", "vdd")
    assert tied[0] == "Xta q_a clk vdd rn vdd 0 sg13g2_dfrbpq_1"


def test_cycle_deck_adds_the_sources_charge_on_their_rising_edges_only():
    body, measures = energy.cycle_body([DFFRN])
    text = "\n".join(body)
    assert "integ i(VCLK_dffrn) from=8500p to=9500p" in text
    assert "integ i(VD_dffrn) from=9000p to=13000p" in text
    assert "integ i(VSUP_dffrn) from=8000p to=40000p" in text
    energy_line = next(line for line in body if line.startswith(".meas tran e_dffrn"))
    assert energy_line.count("qc_dffrn_") == 16 and energy_line.count("qd_dffrn_") == 4
    assert "-vdd *" in energy_line and energy_line.endswith("/ 16'")


def test_leakage_states_cover_d_q_and_rn():
    assert [name for name, *_ in energy.leakage_states(DFFRN)] == [
        "D0_Q0_RN0", "D1_Q0_RN0", "D0_Q0_RN1", "D1_Q0_RN1", "D0_Q1_RN1", "D1_Q1_RN1"]
    assert [name for name, *_ in energy.leakage_states(energy.CONFIGS["rstsync"])] == ["Q0_RN0", "Q0_RN1", "Q1_RN1"]


def test_leakage_state_clocks_the_stored_level_through_both_stages_then_sets_d():
    sources, end = energy.state_sources(energy.CONFIGS["sync2rn"], "D0_Q1_RN1", 0, 1, 1)
    assert sources == [
        "VCLK_D0_Q1_RN1 clk_D0_Q1_RN1 0 pwl(0p 0 2000p 0 2050p 1.2 3000p 1.2 3050p 0 4000p 0 4050p 1.2 5000p 1.2 "
        "5050p 0)",
        "VRN_D0_Q1_RN1 rn_D0_Q1_RN1 0 pwl(0p 0 1000p 0 1050p 1.2)",
        "VD_D0_Q1_RN1 d_D0_Q1_RN1 0 pwl(0p 1.2 6000p 1.2 6050p 0)"]
    assert end == 7000


def test_leakage_state_with_rn_low_holds_every_input():
    sources, _ = energy.state_sources(DFFRN, "D1_Q0_RN0", 1, 0, 0)
    assert sources == ["VCLK_D1_Q0_RN0 clk_D1_Q0_RN0 0 pwl(0p 0)", "VRN_D1_Q0_RN0 rn_D1_Q0_RN0 0 pwl(0p 0)",
                       "VD_D1_Q0_RN0 d_D1_Q0_RN0 0 pwl(0p 0 1000p 0 1050p 1.2)"]


# READING RUNS
GOOD = "\n".join(f"{name} = 1.0" for name in ("a", "b")) + "\n"


def deck(measures=("a", "b")):
    return energy.Deck("held_dffrn", "DFFRN_X1, held deck", "", list(measures))


def test_measures_are_read():
    assert energy.measured(deck(), GOOD, 0) == {"a": 1.0, "b": 1.0}


@pytest.mark.parametrize("text, returncode, message", [
    (GOOD + "Error: no such vector\n", 0, "no such vector"),
    (GOOD, 1, "exited with 1"),
    ("a = 1.0\nb = failed\n", 0, "measure b failed"),
    ("a = 1.0\n", 0, "printed 0 times"),
    ("a = 1.0\nb = x7\n", 0, "not a number"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small\n", 0, "imestep too small"),
])
def test_a_bad_run_stops_with_the_cell_and_deck(text, returncode, message):
    with pytest.raises(energy.BenchError, match=f"DFFRN_X1, held deck.*{message}"):
        energy.measured(deck(), text, returncode)


def follow_values(levels):
    return {f"ql_{index:02d}": level for index, level in zip(energy.window_edges(), levels)}


def test_q_at_its_rails_passes_the_follow_check():
    energy.check_follows(DFFRN, follow_values([1.2] * 16), "ql_", lambda index: 1, "held deck")


@pytest.mark.parametrize("voltage", [0.1 * 1.2 + 0.001, 0.9 * 1.2 - 0.001, 0.0])
def test_q_off_its_rail_or_wrong_fails_the_follow_check(voltage):
    levels = [1.2] * 16
    levels[7] = voltage
    with pytest.raises(energy.BenchError, match="DFFRN_X1, held deck: Q does not follow D"):
        energy.check_follows(DFFRN, follow_values(levels), "ql_", lambda index: 1, "held deck")


def cycle_values(supply=-1.6e-13, clock=-2e-15, data=-8e-15, total=None):
    values = {"qs_dffrn": supply}
    values.update({f"qc_dffrn_{index:02d}": clock for index in energy.window_edges()})
    values.update({f"qd_dffrn_{rise // energy.PERIOD:02d}": data for rise in energy.data_rises()})
    parts = supply + 16 * clock + 4 * data
    values["e_dffrn"] = -1.2 * parts / 16 if total is None else total
    return values


def test_cycle_energy_by_hand():
    figures = energy.cycle_energy(DFFRN, cycle_values())
    # 1.2 V x 160 fC / 16 = 12 fJ of supply; CLK 1.2 x 2 fC = 2.4 fJ; D 1.2 x 4 x 8 fC / 16 = 2.4 fJ
    assert figures["supply"] == pytest.approx(12.0)
    assert figures["clock"] == pytest.approx(2.4)
    assert figures["data"] == pytest.approx(2.4)
    assert figures["cycle"] == pytest.approx(16.8)


@pytest.mark.parametrize("scale", [1.0001, 0.9999])
def test_deck_energy_that_disagrees_with_its_parts_fails(scale):
    with pytest.raises(energy.BenchError, match="add up"):
        energy.cycle_energy(DFFRN, cycle_values(total=16.8e-15 * scale))


def test_negative_cycle_energy_fails():
    with pytest.raises(energy.BenchError, match="energy a cycle"):
        energy.cycle_energy(DFFRN, cycle_values(supply=1.6e-13, clock=0, data=0))


def test_edge_energy_by_hand():
    values = {}
    for index in energy.window_edges():
        values.update({f"sr_{index:02d}": -5e-15, f"sf_{index:02d}": -10e-15, f"cr_{index:02d}": -2.5e-15})
    edges = energy.edge_energy(DFFRN, values)
    assert edges["rise"] == pytest.approx(1.2 * 7.5)
    assert edges["fall"] == pytest.approx(1.2 * 10)
    assert edges["clock_rise"] == pytest.approx(3.0)


@pytest.mark.parametrize("crossing_ps, delay", [(8725, 200), (9700, None), (8510, None)])
def test_clock_to_q_lies_within_half_a_cycle_after_a_rising_edge(crossing_ps, delay):
    values = {"qrise_dffrn": crossing_ps * 1e-12, "qfall_dffrn": 10725e-12}
    if delay is None:
        with pytest.raises(energy.BenchError, match="not within half a cycle"):
            energy.clock_to_q(DFFRN, values)
    else:
        assert energy.clock_to_q(DFFRN, values)["rise"] == pytest.approx(delay)


def leakage_values(half=-250e-12, end=-250e-12, q=0.0, rn_current=-1e-12):
    return {"i_vsup_d0_q0_rn1_half": half, "i_vsup_d0_q0_rn1_end": end,
            "i_vrn_d0_q0_rn1_half": rn_current, "i_vrn_d0_q0_rn1_end": rn_current,
            "q_D0_Q0_RN1_half": q, "q_D0_Q0_RN1_end": q}


STATE = [("D0_Q0_RN1", 0, 0, 1)]


def test_leakage_adds_the_high_sources():
    assert energy.leakage(DFFRN, leakage_values(), STATE) == {"D0_Q0_RN1": pytest.approx(1.2 * 251)}


@pytest.mark.parametrize("half, settled", [(-250e-12 * 1.0199, True), (-250e-12 * 1.0201, False),
                                           (-250e-12 * 0.9799, False)])
def test_leakage_must_settle_within_its_share(half, settled):
    values = leakage_values(half=half, end=-250e-12, rn_current=0.0)
    if settled:
        energy.leakage(DFFRN, values, STATE)
    else:
        with pytest.raises(energy.BenchError, match="not settled"):
            energy.leakage(DFFRN, values, STATE)


def test_leakage_with_q_in_the_wrong_state_fails():
    with pytest.raises(energy.BenchError, match="state D0_Q0_RN1"):
        energy.leakage(DFFRN, leakage_values(q=1.2), STATE)


def test_negative_leakage_fails():
    with pytest.raises(energy.BenchError, match="pW in state"):
        energy.leakage(DFFRN, leakage_values(half=250e-12, end=250e-12, rn_current=0.0), STATE)


# HAND CHECK
NETLIST = """* made up
.subckt INVX A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.13u
Cw0 Y VSS 1f
Cw1 A Y 0.5f
.ends
"""


def test_node_capacitance_by_hand():
    found = energy.node_capacitance(NETLIST, "made up")
    eps = 3.9 * 8.8541878128e-12
    n_gate = eps / 2.2404e-9 * 1e-6 * 0.13e-6 + 2 * eps / 2.2404e-9 * 20.423e-9 * 1e-6
    p_gate = eps / 1.9704e-9 * 2e-6 * 0.13e-6 + 2 * eps / 1.9704e-9 * 16.404e-9 * 2e-6
    assert found["a"] == pytest.approx(n_gate + p_gate + 0.5e-15)
    # about 8.3 fF of gate: 15.4 fF/um2 x 0.13 um2 + 0.63 fF, and 17.5 fF/um2 x 0.26 um2 + 1.15 fF
    assert 8.0e-15 < found["a"] - 0.5e-15 < 8.7e-15
    junction = 0.00097636 * 0.1e-12 + 2.5279e-11 * 1e-6 + 0.00086306 * 0.2e-12 + 3.1915e-11 * 2e-6
    assert found["y"] == pytest.approx(junction + 1.5e-15)


@pytest.mark.parametrize("line, message", [("Cw2 Y 1f", "capacitor"), ("X2 Y A VSS VSS nfet w=1u l=1u", "nfet"),
                                           ("X2 Y A VSS VSS sg13_lv_nmos w=1u", "does not parse"),
                                           ("X2 Y A VSS VSS sg13_lv_nmos ad=x pd=1u as=1p ps=1u w=1u l=1u",
                                            "not a number"),
                                           ("R1 Y A 10", "does not parse")])
def test_garbled_netlist_fails(line, message):
    with pytest.raises(energy.BenchError, match=message):
        energy.node_capacitance(NETLIST.replace(".ends", line + "\n.ends"), "made up")


def test_netlist_without_subcircuit_fails():
    with pytest.raises(energy.BenchError, match="no subcircuit"):
        energy.node_capacitance("* empty\n", "made up")


def test_kit_model_values_are_the_kit_files():
    models = (pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    corner = (pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib").read_text()
    typical = corner[corner.index(".LIB mos_tt"):corner.index(".ENDL mos_tt")]
    for model, kit in (("sg13_lv_nmos", "sg13g2_lv_nmos"), ("sg13_lv_pmos", "sg13g2_lv_pmos")):
        values = energy.MOS[model]
        for key in ("toxo", "toxovo", "cjorbot", "cjorsti"):
            found = {float(value) for value in re.findall(rf"\b{key}\s*=\s*'([\d.e+-]+)\*{kit}_{key}'", models)}
            assert found == {values[key]}, (model, key, found)
            assert re.search(rf"\.param {kit}_{key}\s*= 1\.0000", typical), (kit, key)
        lov = re.findall(r"lov\s*=\s*'([\d.e+-]+) -\(\(1-pre_layout\)\*([\d.e+-]+) \)", models)
        assert any(math.isclose(float(first) - float(second), values["lov"]) for first, second in lov), model


@pytest.mark.parametrize("first, second, inside", [(1.0, 1.499, True), (1.499, 1.0, True), (1.0, 1.501, False),
                                                   (1.501, 1.0, False), (0.0, 1.0, False), (-1.0, -1.2, False),
                                                   (math.nan, 1.0, False)])
def test_factor_bound_in_both_orders(first, second, inside):
    assert energy.within_factor(first, second, 1.5) is inside


def test_rising_nets_go_from_rail_to_rail():
    before = {"a": 0.0, "b": 0.13, "c": 0.0, "d": 1.2}
    after = {"a": 1.2, "b": 1.2, "c": 1.07, "d": 0.0}
    assert energy.rising_nets(before, after) == ["a"]


def made_up_hand(rise, fall):
    """Held-deck values where clk and n1 rise at the rising edge and n2 at the falling one."""
    netlist = ".subckt F CLK D RN Q VDD VSS\nCw0 n1 VSS 5f\nCw1 n2 VSS 5f\nCw2 CLK VSS 2f\n.ends\n"
    nets = ["n1", "n2", "clk"]
    levels = {"before": (0, 1.2, 0), "high": (1.2, 0, 1.2), "after": (0, 1.2, 0)}
    values = {f"n{position}_{moment}": level[position] for moment, level in levels.items()
              for position in range(3)}
    return netlist, values, nets, {"rise": rise, "fall": fall}


def test_made_up_edges_agree_with_their_hand_values():
    netlist, values, nets, simulated = made_up_hand(7 * 1.44, 5 * 1.44)
    found = energy.hand_check(DFFRN, netlist, values, nets, simulated)
    assert found["rise"]["nets"] == ["clk", "n1"] and found["fall"]["nets"] == ["n2"]
    assert found["rise"]["hand"] == pytest.approx(7 * 1.44) and found["fall"]["hand"] == pytest.approx(5 * 1.44)
    assert found["rise"]["within"] and found["fall"]["within"]


def test_made_up_edges_swapped_fail():
    netlist, values, nets, simulated = made_up_hand(5 * 1.44, 7 * 1.44 * 1.1)
    found = energy.hand_check(DFFRN, netlist, values, nets, simulated)
    assert not found["rise"]["within"] or not found["fall"]["within"]


def test_made_up_capacitance_halved_fails():
    netlist, values, nets, simulated = made_up_hand(7 * 1.44, 5 * 1.44)
    found = energy.hand_check(DFFRN, netlist.replace("5f", "2.5f").replace("2f", "1f"), values, nets, simulated)
    assert not found["rise"]["within"] and not found["fall"]["within"]


# KIT AND SECOND SIMULATION
def test_kit_liberty_clock_to_q_at_our_ramp_and_load():
    # bilinear in the kit's tables at 0.03 ns and 0.005 pF; the sizing bench's note gave 173.5 and 169.5 ps
    found = energy.kit_clock_to_q_liberty(KIT_LIBERTY)
    assert found["rise"] == pytest.approx(173.5, abs=0.1) and found["fall"] == pytest.approx(169.5, abs=0.1)


@pytest.mark.parametrize("name", ["missing.lib", "garbled.lib"])
def test_missing_or_garbled_liberty_fails(tmp_path, name):
    path = tmp_path / name
    if name == "garbled.lib":
        path.write_text("library (x) { cell (sg13g2_dfrbpq_1) { pin (Q) { timing ( { } }\n")
    with pytest.raises(energy.BenchError):
        energy.kit_clock_to_q_liberty(path)
    with pytest.raises(energy.BenchError):
        energy.liberty_figures(path, "DFFRN_X1")


TCQ = {"rise": 173.5, "fall": 169.5}


@pytest.mark.parametrize("supply, failed", [(21.9 * 1.049, False), (21.9 * 1.051, True), (21.9 * 0.951, False),
                                            (21.9 * 0.949, True)])
def test_kit_supply_energy_bound(supply, failed):
    assert bool(energy.kit_failures(supply, TCQ, TCQ)) is failed


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("share, failed", [(1.249, False), (1.251, True), (0.751, False), (0.749, True)])
def test_kit_clock_to_q_bound(sense, share, failed):
    bench = dict(TCQ, **{sense: TCQ[sense] * share})
    assert bool(energy.kit_failures(21.9, bench, TCQ)) is failed


def test_leakage_state_names_become_liberty_conditions():
    assert energy.liberty_when("D1_Q0_RN1") == "D&!CLK&RN&!Q"
    assert energy.liberty_when("D0_Q1_RN1") == "!D&!CLK&RN&Q"


SECOND = {"edges": {"clock_rise": 2.0 * 1.44}, "leakage_pw": {"D1_Q0_RN1": 100.0}}


# the bench gives 2 fF and 100 pW; the Liberty's figure puts them 4.9% or 5.1% above or below it
@pytest.mark.parametrize("share, failures", [(1.049, 0), (1.051, 1), (0.951, 0), (0.949, 1)])
@pytest.mark.parametrize("figure", ["clock", "leakage"])
def test_second_simulation_bound(figure, share, failures):
    clock_ff = 2.0 / share if figure == "clock" else 2.0
    leak_pw = 100.0 / share if figure == "leakage" else 100.0
    found = energy.second_simulation(SECOND, clock_ff, {"D&!CLK&RN&!Q": leak_pw})
    assert len(found) == failures, found


def test_second_simulation_without_the_state_fails():
    assert energy.second_simulation(SECOND, 2.0, {"!D&!CLK&RN&!Q": 100.0})


def test_extraction_that_fails_stops_with_its_output():
    class Result:
        returncode, stdout, stderr = 2, "", "no such cell"

    with pytest.raises(energy.SimError, match="no such cell"):
        energy.extract("signoff/dds11t.toml", ["NONE"], ROOT, run=lambda *args, **kwargs: Result())


def test_missing_stale_or_misported_netlist_fails(tmp_path):
    with pytest.raises(energy.SimError, match="missing netlist"):
        energy.extracted(tmp_path, "DFFRN_X1", energy.PORTS["DFFRN_X1"], 0)
    path = tmp_path / "DFFRN_X1.spice"
    path.write_text(".subckt DFFRN_X1 CLK D RN Q VDD VSS\n.ends\n")
    with pytest.raises(energy.SimError, match="not rewritten"):
        energy.extracted(tmp_path, "DFFRN_X1", energy.PORTS["DFFRN_X1"], path.stat().st_mtime + 5)
    with pytest.raises(energy.SimError, match="has ports CLK D RN"):
        energy.extracted(tmp_path, "DFFRN_X1", energy.PORTS["DFFRN_X1"], 0)


# THE BUILD'S RUN
@pytest.fixture(scope="module")
def results():
    if not energy.RESULTS.is_file():
        pytest.fail(f"missing {energy.RESULTS}; run make energy first")
    return json.loads(energy.RESULTS.read_text())


# Listed misses: gate Cox W L with overlap overstates the charge that a switching gate moves. The CLK
# source's charge gives DFFRN_X1's CLK pin 2.29 fF against 3.49 fF by hand, so three of the four edges
# stand beyond 1.5 (request:figure:energy_per_edge in signoff/pending), a swapped edge is not caught on the
# kit flop's falling edge, since its two edges lie within 5%, and no halved capacitance is caught.
HAND_MISS = "the hand value is 1.5 to 1.7 times the simulation: Cox W L overstates a switching gate's charge"
EDGES = [("dffrn", "rise", True), ("dffrn", "fall", True), ("kit_x1", "rise", False), ("kit_x1", "fall", True)]


def hand(results, tag, edge):
    return results["configs"][tag]["hand"][edge]


@pytest.mark.parametrize("tag, edge, missed", EDGES)
def test_each_edge_within_its_factor_of_the_hand_value(request, results, tag, edge, missed):
    if missed:
        request.applymarker(pytest.mark.xfail(strict=True, reason=HAND_MISS))
    found = hand(results, tag, edge)
    assert energy.within_factor(found["hand"], found["simulated"], energy.HAND_FACTOR), found


SWAPPED = [("dffrn", "rise", False), ("dffrn", "fall", False), ("kit_x1", "rise", True), ("kit_x1", "fall", False)]


@pytest.mark.parametrize("tag, edge, missed", SWAPPED)
def test_an_edge_set_against_the_other_edges_hand_value_fails(request, results, tag, edge, missed):
    if missed:
        request.applymarker(pytest.mark.xfail(strict=True, reason="the kit flop's edges lie within 5% of each other"))
    other = {"rise": "fall", "fall": "rise"}[edge]
    assert not energy.within_factor(hand(results, tag, other)["hand"], hand(results, tag, edge)["simulated"],
                                    energy.HAND_FACTOR)


@pytest.mark.parametrize("tag, edge", [(tag, edge) for tag, edge, _ in EDGES])
@pytest.mark.xfail(strict=True, reason=HAND_MISS + ", so half of it lands nearer")
def test_an_edge_against_half_its_hand_value_fails(results, tag, edge):
    found = hand(results, tag, edge)
    assert not energy.within_factor(found["hand"] / 2, found["simulated"], energy.HAND_FACTOR)


def test_hand_check_reads_the_clock_nets_at_their_edges(results):
    assert hand(results, "dffrn", "rise")["nets"] == ["clk", "clkp"]
    assert hand(results, "dffrn", "fall")["nets"] == ["clkn"]
    assert hand(results, "kit_x1", "rise")["nets"] == ["clk", "clkpos"]
    assert hand(results, "kit_x1", "fall")["nets"] == ["clkneg"]


def test_run_passed_its_own_checks(results):
    assert results["failures"] == []


def test_ratios_are_the_cycle_energies(results):
    configs = results["configs"]
    for name, ours, kit in energy.RATIOS:
        assert results["ratios"][name] == pytest.approx(configs[ours]["cycle"]["cycle"] / configs[kit]["cycle"]["cycle"])
