import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block/gls"))
import critical_path as cp  # noqa: E402
from char.characterise import load_cells_table  # noqa: E402

CASES = ROOT / "tests/cases/critical_path"
LIBERTY = ROOT / "lib/dds11t_typ_1p20V_25C.lib"
VDD = 1.2
BUILD = [ROOT / "build/gls/path.json", ROOT / "build/gls/path.txt", ROOT / "build/gls/dds_front.spef",
         ROOT / "build/gls/dds_front.sdf", ROOT / "build/block/dds_front_final.v"]
BUILD += [ROOT / f"build/extracted/{name}.spice" for name in ("DFFRN_X1", "FA_X1")]


def fixture_path():
    return cp.read_report(CASES / "path.json", CASES / "path.txt", "clk")


def failure(call, *arguments):
    with pytest.raises(cp.PathError) as raised:
        call(*arguments)
    return str(raised.value)


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """The fixture's cells from the cell table, with stub netlists that carry only the .subckt line."""
    folder = tmp_path_factory.mktemp("stubs")
    table = load_cells_table(cp.CELLS_FILE)
    found = {}
    for name in ("DFFRN_X1", "FA_X1", "XOR2_X1"):
        (folder / f"{name}.spice").write_text(f".subckt {name} {' '.join(table[name]['ports'])}\n.ends\n")
        found[name] = cp.load_cell(name, table, folder, cp.LEF_DIR)[0]
    return found


# COMPARISON
@pytest.mark.parametrize("sta, spice", [(1.0, 1.09), (1.09, 1.0)])
def test_nine_percent_apart_agree(sta, spice):
    ratio, agree = cp.compare(sta, spice)
    assert agree and ratio == pytest.approx(1.09)


@pytest.mark.parametrize("sta, spice", [(1.0, 1.11), (1.11, 1.0)])
def test_eleven_percent_apart_disagree(sta, spice):
    ratio, agree = cp.compare(sta, spice)
    assert not agree and ratio == pytest.approx(1.11)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None])
def test_a_figure_that_is_no_delay_stops(value):
    assert "not a finite positive delay" in failure(cp.compare, 1.0, value)


# REPORT
def test_missing_report_stops(tmp_path):
    assert "missing report" in failure(cp.read_report, tmp_path / "path.json", CASES / "path.txt", "clk")


def test_garbled_report_stops(tmp_path):
    garbled = tmp_path / "path.json"
    garbled.write_text((CASES / "path.json").read_text()[:700])
    assert "is not JSON" in failure(cp.read_report, garbled, CASES / "path.txt", "clk")


def test_report_without_a_source_path_stops(tmp_path):
    partial = tmp_path / "path.json"
    partial.write_text('{"checks": [{"path_type": "max", "path_group": "clk", "source_clock_path": [{}]}]}')
    assert "source_path does not run" in failure(cp.read_report, partial, CASES / "path.txt", "clk")


def test_text_copy_of_another_path_stops(tmp_path):
    other = tmp_path / "path.txt"
    other.write_text((CASES / "path.txt").read_text().replace("u_carry/B", "u_carry/A"))
    assert "describe different paths" in failure(cp.read_report, CASES / "path.json", other, "clk")


def test_main_reports_a_missing_report_and_leaves_no_summary(tmp_path, capsys):
    out = tmp_path / "critical_path.txt"
    out.write_text("left from an earlier run\n")
    code = cp.main(["--json", str(tmp_path / "none.json"), "--run-dir", str(tmp_path / "run"), "--out", str(out)])
    assert code == 1 and not out.exists()
    assert "missing report" in capsys.readouterr().err


def test_path_is_read_with_pins_edges_and_nets():
    path = fixture_path()
    assert (path.launch, path.launch_cell, path.clock_pin, path.clock_edge) == ("u_launch", "DFFRN_X1", "CLK", "rise")
    assert path.clock_slew == pytest.approx(2.1e-11)
    assert [(net.name, net.driver, net.pin, net.edge) for net in path.nets] == [
        ("q", "u_launch", "Q", "fall"), ("sum", "u_sum", "S", "rise"), ("carry", "u_carry", "CO", "rise"),
        ("xor_out", "u_xor", "Y", "fall")]
    assert [(stage.instance, stage.input, stage.output, stage.input_edge, stage.output_edge)
            for stage in path.stages] == [("u_sum", "CI", "S", "fall", "rise"), ("u_carry", "B", "CO", "rise", "rise"),
                                          ("u_xor", "A", "Y", "rise", "fall")]
    assert (path.capture, path.capture_pin) == ("u_capture", "D")
    assert path.sta == pytest.approx(0.804e-9)


# SIDE INPUTS
def test_side_inputs_follow_the_sdf_and_the_slowest_state(cells):
    path = fixture_path()
    arcs = cp.read_liberty(LIBERTY, ["FA_X1", "XOR2_X1"])
    iopaths = cp.read_sdf(CASES / "path.sdf", {"u_sum", "u_xor"})
    asked = []

    def run_selection(pending):
        asked.extend((stage.instance, [state.side for state in candidates]) for stage, candidates in pending)
        return [[0.150, 0.152]]

    cp.choose_sides(path, cells, arcs, iopaths, run_selection)
    # The positive conditions of CI->S carry the larger rise delays but move S the other way.
    assert path.stages[0].side == (("A", 1), ("B", 0))
    assert asked == [("u_carry", [(("A", 0), ("CI", 1)), (("A", 1), ("CI", 0))])]
    assert path.stages[1].side == (("A", 1), ("CI", 0))
    assert path.stages[2].side == (("B", 1),)


def test_slowest_state_takes_the_first_on_a_tie():
    assert cp.slowest(["first", "second"], [0.2, 0.2]) == "first"
    assert cp.slowest(["first", "second"], [0.2, 0.3]) == "second"


def test_sdf_at_odds_with_the_report_stops(cells, tmp_path):
    stale = tmp_path / "path.sdf"
    stale.write_text((CASES / "path.sdf").read_text().replace("0.2099:0.2100:0.2100", "0.2300:0.2300:0.2300"))
    path = fixture_path()
    arcs = cp.read_liberty(LIBERTY, ["FA_X1", "XOR2_X1"])
    message = failure(cp.choose_sides, path, cells, arcs, cp.read_sdf(stale, {"u_sum", "u_xor"}),
                      lambda pending: [[0.1, 0.1]])
    assert "u_sum CI->S" in message and "the report 0.2100 ns" in message


# SPEF
def test_spef_totals_are_read_by_net_name():
    design, totals = cp.read_spef(CASES / "path.spef")
    assert design == "small"
    assert totals == pytest.approx({"q": 1.2e-15, "sum": 0.8e-15, "out[0]": 0.2e-15})


@pytest.mark.parametrize("old, new, expected", [
    ("1 *5:S *2:1 10", "1 *5:S *2:1 10 ohm", "line not understood"),
    ("1 *5:S 0.0005", "1 *5:S 0.5e-3x", "is not a number"),
    ("*D_NET *2 0.0008", "*D_NET *2 0.0018", "sum to"),
    ("*D_NET *2 0.0008", "*D_NET *9 0.0008", "not in the name map"),
])
def test_garbled_spef_stops(tmp_path, old, new, expected):
    garbled = tmp_path / "path.spef"
    garbled.write_text((CASES / "path.spef").read_text().replace(old, new))
    assert expected in failure(cp.read_spef, garbled)


def test_truncated_spef_stops(tmp_path):
    truncated = tmp_path / "path.spef"
    truncated.write_text((CASES / "path.spef").read_text().rsplit("*END", 1)[0])
    assert "ends inside D_NET out[0]" in failure(cp.read_spef, truncated)


# DECK OUTPUT
def deck_output(failed=None):
    """ngspice's output of the fixture's path deck, with one measure failed if named."""
    path = fixture_path()
    lines = ["clock               =  1.030000e-09"]
    for index, net in enumerate(path.nets):
        rises = net.edge == "rise"
        arrival = 1.03e-9 + 0.2e-9 * (index + 1)
        values = {"before": 0.0 if rises else VDD, "final": VDD if rises else 0.0, "middle": arrival,
                  "first": arrival - 0.02e-9, "second": arrival + 0.02e-9}
        for kind, value in values.items():
            name = f"{kind}{index}"
            if name == failed:
                lines += [f"Error: measure  {name}  when(WHEN) : out of interval",
                          f" .meas tran {name} when v(n_x)=0.6 rise=1 td=1e-09 failed!"]
            else:
                lines.append(f"{name:<20}=  {value:.6e}")
    return path, "\n".join(lines) + "\n"


def test_deck_output_gives_the_arrivals():
    path, text = deck_output()
    results = cp.judge_run(path, VDD, text, 0)
    assert results[-1][0] == pytest.approx(0.8e-9)
    assert results[0][1] == pytest.approx(0.04e-9)


def test_failed_measure_names_cell_and_pin():
    path, text = deck_output(failed="middle2")
    assert "u_carry (FA_X1) CO on net carry does not rise" in failure(cp.judge_run, path, VDD, text, 0)


def test_failed_level_measure_stops():
    path, text = deck_output(failed="final1")
    assert ".meas final1 failed" in failure(cp.judge_run, path, VDD, text, 0)


def test_node_that_stays_put_names_cell_and_pin():
    path, text = deck_output()
    text = text.replace("final3              =  0.000000e+00", "final3              =  1.200000e+00")
    assert "u_xor (XOR2_X1) Y on net xor_out ends at 1.200 V" in failure(cp.judge_run, path, VDD, text, 0)


def test_ngspice_error_stops():
    path, text = deck_output()
    assert "ngspice" in failure(cp.judge_run, path, VDD, "Error: unknown subckt: xfa_x1\n" + text, 0)
    assert "exited with 1" in failure(cp.judge_run, path, VDD, text, 1)


# THE BLOCK
def test_block_path_agrees_with_ngspice(tmp_path, capsys):
    missing = [str(path) for path in BUILD if not path.is_file()]
    assert not missing, "missing build files: " + ", ".join(missing)
    out = tmp_path / "critical_path.txt"
    code = cp.main(["--run-dir", str(tmp_path / "run"), "--out", str(out), "--jobs", "4"])
    assert code == 0, capsys.readouterr().err
    assert "result    agree" in out.read_text()
