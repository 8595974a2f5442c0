import importlib.util
import re
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flop_energy_schematic", ROOT / "benches/flop_energy_schematic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LIBERTY_CASE = ROOT / "tests/cases/dfrbpq_clock_to_q.lib"
KIT_LIBERTY_PS = {"rise": 173.5, "fall": 169.5}
KIT_BENCH_PS = {"rise": 152.2, "fall": 162.1}

GOOD_OUTPUT = """
  Measurements for Transient Analysis

q_supply            =   -2.91100e-13 from=  8.00000e-09 to=  4.00000e-08
q_rise_at           =   1.06524e-08
"""


# NETLISTS
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing netlist"):
        bench.load_netlist(tmp_path / "NONE_X1.cdl")


def test_kit_fixture_has_the_expected_ports():
    text = bench.load_netlist(bench.KIT_NETLIST)
    bench.check_ports(text, bench.KIT_CELL, bench.KIT_PORTS, bench.KIT_NETLIST)


def test_wrong_port_order_fails():
    text = ".SUBCKT DFFRN_X1 CLK D RN Q VDD VSS\n.ENDS\n"
    with pytest.raises(bench.BenchError, match="ports"):
        bench.check_ports(text, "DFFRN_X1", bench.CELLS["DFFRN_X1"], "test")


def test_m_cards_become_kit_subcircuit_instances():
    cdl = ("* comment\n.SUBCKT INV A Y VDD VSS\n"
           "MN0 Y A VSS VSS sg13_lv_nmos w=0.42u\n+ l=0.13u ng=1 m=1\n"
           "MP0 Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1\n.ENDS\n")
    lines = bench.cdl_to_spice(cdl, "test").splitlines()
    assert lines[2] == "XMN0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1"
    assert lines[3].startswith("XMP0 Y A VDD VDD sg13_lv_pmos")
    assert lines[0] == "* comment"


def test_unknown_device_model_fails():
    with pytest.raises(bench.BenchError, match="M card"):
        bench.cdl_to_spice("MN0 Y A VSS VSS nmos_generic w=1u l=0.13u\n", "test")


# EXTRACTED NETLISTS
EXTRACTED = ("* DFFRN_X1, extracted by Magic\n.subckt DFFRN_X1 D CLK RN Q VDD VSS\n"
             "X0 Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u\nCw0 CLK VDD 1.5e-16\n.ends DFFRN_X1\n")


class Finished:
    def __init__(self, returncode, stdout="", stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def test_extraction_runs_signoff_on_our_three_cells():
    calls = []
    bench.extract_layouts(run=lambda command, **options: calls.append((command, options)) or Finished(0))
    command, options = calls[0]
    assert command == ["signoff", "extract", "signoff/dds11t.toml", "DFFRN_X1", "SYNC2RN_X1", "RSTSYNC_X1"]
    assert options["cwd"] == bench.ROOT


def test_failed_extraction_fails_with_its_output():
    failed = Finished(1, stderr="FAIL  SYNC2RN_X1: no layout build/gds/SYNC2RN_X1.gds\n")
    with pytest.raises(bench.BenchError, match="exited with 1:\n.*no layout build/gds/SYNC2RN_X1.gds"):
        bench.extract_layouts(run=lambda command, **options: failed)


def test_signoff_not_found_fails():
    def missing(command, **options):
        raise FileNotFoundError(command[0])

    with pytest.raises(bench.BenchError, match="signoff not found"):
        bench.extract_layouts(run=missing)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing netlist .*DFFRN_X1.spice"):
        bench.load_extracted(tmp_path, "DFFRN_X1", time.time())


def test_stale_extracted_netlist_fails(tmp_path):
    (tmp_path / "DFFRN_X1.spice").write_text(EXTRACTED)
    with pytest.raises(bench.BenchError, match="not rewritten"):
        bench.load_extracted(tmp_path, "DFFRN_X1", time.time() + 60)


def test_extracted_netlist_with_wrong_ports_fails(tmp_path):
    (tmp_path / "DFFRN_X1.spice").write_text(EXTRACTED.replace("D CLK RN", "CLK D RN"))
    with pytest.raises(bench.BenchError, match="ports"):
        bench.load_extracted(tmp_path, "DFFRN_X1", time.time())


def test_fresh_extracted_netlist_is_taken_as_written(tmp_path):
    started = time.time()
    (tmp_path / "DFFRN_X1.spice").write_text(EXTRACTED)
    assert bench.load_extracted(tmp_path, "DFFRN_X1", started) == EXTRACTED


# DECK SET
def test_each_cell_runs_from_both_netlists_against_one_kit_run():
    runs = bench.energy_runs()
    assert len(runs) == len(set(runs))
    for cell in bench.CELLS:
        schematic, extracted = bench.CONFIGS[cell], bench.CONFIGS[f"{cell}_extracted"]
        assert (schematic.view, extracted.view) == ("schematic", "extracted")
        assert extracted.label == cell and extracted.latency == schematic.latency
        assert extracted.netlists == (f"{cell}_extracted.spice",)
    for ours, kit, cases in bench.COMPARISONS:
        assert all((name, case) in runs for name in (ours, kit) for case in cases)


def test_deck_names_are_unique():
    names = [deck.name for deck in bench.all_decks()]
    assert len(names) == len(set(names)) == 24


def test_extracted_deck_includes_the_extracted_netlist():
    text = bench.energy_deck(bench.CONFIGS["SYNC2RN_X1_extracted"], "static").text()
    assert ".include SYNC2RN_X1_extracted.spice" in text
    assert text.startswith("* SYNC2RN_X1, extracted:")


# NGSPICE OUTPUT
def test_ngspice_not_found_fails():
    with pytest.raises(bench.BenchError, match="ngspice not found"):
        bench.find_ngspice(which=lambda name: None)


def test_measures_are_read():
    values = bench.parse_measures(GOOD_OUTPUT, ["q_supply", "q_rise_at"], "deck")
    assert values == {"q_supply": -2.911e-13, "q_rise_at": 1.06524e-08}


def test_garbled_measure_fails():
    garbled = GOOD_OUTPUT.replace("-2.91100e-13", "-2.9x100e-13")
    with pytest.raises(bench.BenchError, match="q_supply has no number"):
        bench.parse_measures(garbled, ["q_supply"], "deck")


def test_missing_measure_fails():
    with pytest.raises(bench.BenchError, match="q_fall_at printed 0 times"):
        bench.parse_measures(GOOD_OUTPUT, ["q_fall_at"], "deck")


def test_failed_measure_fails():
    output = GOOD_OUTPUT + ("Error: measure  q_fall_at  when(WHEN) : out of interval\n"
                            " .meas tran q_fall_at when v(q)=0.6 fall=1 td=10000p failed!\n")
    with pytest.raises(bench.BenchError, match="DFFRN_X1_toggle: Error: measure"):
        bench.check_output(output, 0, "DFFRN_X1_toggle")


def test_failed_measure_line_alone_fails():
    output = GOOD_OUTPUT + " .meas tran q_fall_at when v(q)=0.6 fall=1 failed!\n"
    with pytest.raises(bench.BenchError, match="failed!"):
        bench.check_output(output, 0, "deck")


def test_error_line_and_exit_code_fail():
    with pytest.raises(bench.BenchError, match="exited with 1"):
        bench.check_output(GOOD_OUTPUT, 1, "deck")
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        bench.check_output("Reference value : 0\rError: unknown subckt: xdut\n", 0, "deck")


def test_clean_output_passes():
    bench.check_output(GOOD_OUTPUT, 0, "deck")


# JUDGING
def follow_values(config, wrong_index=None):
    values = {f"{held}_{name}": level * bench.VDD
              for held in ("high", "low") for name, level in (("set", 1), ("cleared", 0), ("end", 0))}
    for index in range(1, len(bench.PATTERN) + config.latency + 1):
        source = index - config.latency
        level = bench.PATTERN[source - 1] if source >= 1 else 0
        if index == wrong_index:
            level = 1 - level
        values[f"follow_{index:02d}"] = level * bench.VDD
    return values


def test_function_checks_pass_on_the_expected_levels():
    config = bench.CONFIGS["SYNC2RN_X1"]
    checks = bench.judge_function(config, follow_values(config))
    assert [passed for _, passed, _ in checks] == [True, True, True]


def test_one_edge_late_output_fails_the_follow_check():
    config = bench.CONFIGS["DFFRN_X1"]
    checks = bench.judge_function(config, follow_values(bench.CONFIGS["SYNC2RN_X1"]))
    assert checks[0][0] == "Q follows D one edge later"
    assert not checks[0][1]


def test_reset_not_clearing_q_fails():
    config = bench.CONFIGS["DFFRN_X1"]
    values = follow_values(config)
    values["low_cleared"] = 0.7
    checks = dict((check, passed) for check, passed, _ in bench.judge_function(config, values))
    assert not checks["RN low forces Q low with CLK held low"]
    assert checks["RN low forces Q low with CLK held high"]


def test_reset_release_on_the_wrong_edge_fails():
    config = bench.CONFIGS["RSTSYNC_X1"]
    values = {f"{held}_{name}": level * bench.VDD
              for held in ("high", "low") for name, level in (("set", 1), ("cleared", 0), ("end", 0))}
    values.update(release_before_1=0.0, release_before_2=bench.VDD, release_after_2=bench.VDD,
                  release_at=bench.edge_start(1) * 1e-12 + 150e-12)
    check, passed, detail = bench.judge_function(config, values)[0]
    assert check == "Q rises on the second rising CLK edge after RN rises"
    assert not passed


def test_clock_to_q_is_taken_from_the_last_clock_edge():
    deck = bench.energy_deck(bench.CONFIGS["kit_x1"], "toggle")
    crossing = (bench.edge_start(5) + bench.EDGE / 2 + 150) * 1e-12
    assert bench.clock_to_q(deck, crossing) == pytest.approx(150)


def test_energy_deck_measures_sixteen_cycles():
    deck = bench.energy_deck(bench.CONFIGS["DFFRN_X1"], "toggle")
    assert len([name for name in deck.measures if name.startswith("q_clk_")]) == bench.COUNT_CYCLES
    assert len([name for name in deck.measures if name.startswith("q_d_")]) == bench.COUNT_CYCLES // 2
    assert "set num_threads=1" in deck.text()


# KIT LIBERTY
def test_liberty_tables_are_read_at_our_ramp_and_load():
    # 0.03 ns lies a quarter of the way along the first transition step and 0.005 pF halfway along
    # the first load step. Rise is 0.75 * 0.15 + 0.25 * 0.4 ns and fall 0.75 * 0.25 + 0.25 * 0.4 ns.
    assert bench.liberty_transition() == pytest.approx(0.030)
    assert bench.liberty_clock_to_q(LIBERTY_CASE) == pytest.approx({"rise": 212.5, "fall": 287.5})


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_clock_to_q_just_past_the_tolerance_fails(edge, sign):
    limit = bench.KIT_TCQ_TOLERANCE * KIT_LIBERTY_PS[edge]
    inside = dict(KIT_LIBERTY_PS, **{edge: KIT_LIBERTY_PS[edge] + sign * (limit - 0.1)})
    past = dict(KIT_LIBERTY_PS, **{edge: KIT_LIBERTY_PS[edge] + sign * (limit + 0.1)})
    assert bench.judge_kit_clock_to_q(inside, KIT_LIBERTY_PS) == []

    failures = bench.judge_kit_clock_to_q(past, KIT_LIBERTY_PS)
    word = bench.Q_EDGES[edge][0]
    assert len(failures) == 1
    assert f"Q {word} is {past[edge]:.1f} ps on the bench and {KIT_LIBERTY_PS[edge]:.1f} ps" in failures[0]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("start", ["run", "low", "high"])
@pytest.mark.parametrize("scale, shift", [(2, 0), (0.5, 0), (1, bench.PERIOD / 2)])
def test_doubled_halved_or_falling_edge_clock_to_q_fails(edge, start, scale, shift):
    # Start from this run's figures or from just inside either end of the tolerance.
    reach = 0.99 * bench.KIT_TCQ_TOLERANCE
    factor = {"low": 1 - reach, "high": 1 + reach}
    passing = KIT_BENCH_PS if start == "run" else {name: value * factor[start]
                                                   for name, value in KIT_LIBERTY_PS.items()}
    assert bench.judge_kit_clock_to_q(passing, KIT_LIBERTY_PS) == []
    wrong = dict(passing, **{edge: passing[edge] * scale + shift})
    assert len(bench.judge_kit_clock_to_q(wrong, KIT_LIBERTY_PS)) == 1


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing Liberty"):
        bench.liberty_clock_to_q(tmp_path / "none.lib")


# Each case replaces the last occurrence of its text
@pytest.mark.parametrize("old, new, message", [
    ("cell (sg13g2_dfrbpq_1)", "cell (sg13g2_dfrbpq_4)", "no cell sg13g2_dfrbpq_1 in library"),
    ("cell (sg13g2_dfrbpq_2)", "cell (sg13g2_dfrbpq_1)", "2 of cell sg13g2_dfrbpq_1 in library"),
    ("pin (Q)", "pin (QN)", "no pin Q in cell (sg13g2_dfrbpq_1)"),
    ("rising_edge", "falling_edge", "no timing related_pin CLK timing_type rising_edge in pin (Q)"),
    ("cell_fall", "fall_transition", "no cell_fall in timing"),
    ('"0.3, 0.5, 0.7"', '"0.3, 0.5 0.7"', "cell_rise row does not parse: 0.3, 0.5 0.7"),
    ('"0.3, 0.5, 0.7"', '"0.3, 0.5"', "cell_rise row has 2 entries, expected 3"),
    ('"0.3, 0.5, 0.7", \\\n', "", "cell_rise values do not give 3 rows"),
    ('"0.3, 0.5, 0.7", ', '"0.3, 0.5, 0.7" ', "values in cell_rise (delay_3x3) does not parse"),
    ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 10",
     "slew_lower_threshold_pct_rise is 10, expected 20"),
    ("}\n", "", "library (clock_to_q_case) is not closed"),
])
def test_broken_liberty_fails(tmp_path, old, new, message):
    text = LIBERTY_CASE.read_text()
    assert old in text
    broken = tmp_path / "broken.lib"
    broken.write_text(new.join(text.rsplit(old, 1)))
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        bench.liberty_clock_to_q(broken)


# NOTE
def test_committed_note_holds_no_date_or_wall_time():
    run = bench.NOTE.read_text().partition("\n## Run\n")[2]
    assert run.startswith("\nRun with `make sizing`, ngspice-"), run
    assert not re.search(r"\d+ s wall time|\d{4}-\d{2}-\d{2}", run), run
