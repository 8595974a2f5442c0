import dataclasses
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import characterise as char
from char.liberty import write_library
from char.spice import run_decks, run_tasks

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/char_cells"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CORNER = "typ_1p20V_25C"
VDD = 1.2
JOBS = 2
SLEW = 0.0966                      # ns, also the capacitance point
LOAD = 0.0234                      # pF
LEAKAGE = {"rise": 100.0, "fall": 100.0}   # pW, for judging logs by hand


def run_cases(names, run_dir, slews=(SLEW,), loads=(LOAD,)):
    return char.characterise(names, CORNER, JOBS, run_dir, slews, loads, CASES / "cells.toml", CASES, CASES,
                             report=lambda line: None)


def failure(names, run_dir, **grid):
    with pytest.raises(char.CharError) as raised:
        run_cases(names, run_dir, **grid)
    return str(raised.value)


def case_options(run_dir, *cells, json_path=None, liberty_path=None, slews=(SLEW,), loads=(LOAD,)):
    options = ["--corner", CORNER, "--jobs", str(JOBS), "--run-dir", str(run_dir),
               "--slews", ",".join(map(str, slews)), "--loads", ",".join(map(str, loads)),
               "--cells-file", str(CASES / "cells.toml"), "--netlists", str(CASES), "--lefs", str(CASES)]
    if json_path:
        options += ["--json", str(json_path)]
    if liberty_path:
        options += ["--out", str(liberty_path)]
    return options + list(cells)


# A CELL THAT PASSES
@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("buffer")
    return run_dir, run_cases(["BUF_X1"], run_dir)


def test_buffer_gives_one_positive_arc(buffer):
    _, results = buffer
    assert results["corner"] == {"name": CORNER, "process": "tt", "vdd": VDD, "temp": 25}
    assert (results["slews"], results["loads"]) == ([SLEW], [LOAD])
    cell = results["cells"][0]
    assert cell["area"] == 6.6528
    assert [pin["name"] for pin in cell["pins"]] == ["A", "Y"]
    assert 0.001 < cell["pins"][0]["rise_capacitance"] < 0.01
    assert 0.001 < cell["pins"][0]["fall_capacitance"] < 0.01
    assert [entry["when"] for entry in cell["leakage"]] == ["!A", "A"]
    arc, = cell["arcs"]
    assert (arc["output"], arc["input"], arc["sense"], arc["when"]) == ("Y", "A", "positive_unate", None)
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        assert arc[key][0][0] > 0, key


# While an inverter's output falls, its rising input pushes more charge into VDD through the PMOS
# gate than VDD delivers, so the internal energy of that edge comes out negative and the run fails.
def test_inverter_gives_one_negative_arc(tmp_path):
    results = run_cases(["INV_X1"], tmp_path)
    arc, = results["cells"][0]["arcs"]
    assert (arc["sense"], arc["when"]) == ("negative_unate", None)


# FAILING CELLS
def test_output_that_cannot_switch_fails(tmp_path):
    message = failure(["STUCK_X1"], tmp_path)
    assert f"STUCK_X1 A->Y, slew {SLEW} ns, load {LOAD} pF: " in message
    assert "does not switch" in message


def test_ngspice_error_fails(tmp_path):
    message = failure(["BROKEN_X1"], tmp_path)
    assert message.startswith("BROKEN_X1 ")
    assert "unknown subckt" in message


def test_negative_delay_fails(tmp_path):
    message = failure(["SKEW_X1"], tmp_path, slews=(2.5074,), loads=(0.001,))
    assert "SKEW_X1 A->Y, slew 2.5074 ns, load 0.001 pF: cell_rise is -" in message
    assert "not a finite positive number" in message


@pytest.mark.parametrize("name, expected", [
    ("MISSING_X1", "missing netlist"),
    ("GARBLED_X1", "has no .ends"),
    ("NOSUBCKT_X1", "holds no .subckt NOSUBCKT_X1"),
    ("PORTS_X1", "the netlist has ports Y A VDD VSS"),
    ("NOLEF_X1", "missing LEF"),
    ("NOSIZE_X1", "has no SIZE line"),
    ("NONE_X1", "not in the cell table"),
    ("FUNCTION_X1", "function '(A^' does not parse"),
])
def test_broken_inputs_fail(tmp_path, name, expected):
    assert expected in failure([name], tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(char.CharError, match="unknown corner nokit"):
        char.characterise(["BUF_X1"], "nokit", JOBS, tmp_path, (SLEW,), (LOAD,), CASES / "cells.toml", CASES,
                          CASES)


# LIMITS ON A RECORDED LOG
@pytest.fixture(scope="module")
def buffer_logs(buffer):
    run_dir, _ = buffer
    table = char.load_cells_table(CASES / "cells.toml")
    cell, _ = char.load_cell("BUF_X1", table, CASES, CASES)
    decks = char.cell_decks(cell, char.CORNERS[CORNER], (SLEW,), (LOAD,))

    def log(deck):
        found = list(run_dir.glob(f"{CORNER}/w*/{deck.name}.log"))
        assert len(found) == 1, deck.name
        return found[0].read_text()

    transition = next(deck for deck in decks if deck.sensitisation is not None)
    leakage = next(deck for deck in decks if deck.state is not None)
    return {"transition": (transition, log(transition)), "leakage": (leakage, log(leakage))}


def with_value(log, name, value):
    edited, count = re.subn(rf"^({name}\s*=\s*)\S+", rf"\g<1>{value}", log, flags=re.M)
    assert count == 1, name
    return edited


def judge(deck, log, returncode=0):
    return char.judge_transition_deck(deck, log, returncode, VDD, LEAKAGE)


def test_recorded_log_passes(buffer_logs):
    points, problem = judge(*buffer_logs["transition"])
    assert problem is None
    assert set(points) == {LOAD}


# The output must end within 0.1% of VDD (1.2 mV) of its rail.
@pytest.mark.parametrize("final, passes", [(1.19881, True), (1.19879, False)])
def test_settling_limit(buffer_logs, final, passes):
    deck, log = buffer_logs["transition"]
    _, problem = judge(deck, with_value(log, "final_rise", final))
    assert (problem is None) == passes, problem
    if not passes:
        assert "from its rail" in problem


@pytest.mark.parametrize("delay, passes", [(1e-15, True), (0.0, False), (-1e-15, False)])
def test_delay_must_be_positive(buffer_logs, delay, passes):
    deck, log = buffer_logs["transition"]
    _, problem = judge(deck, with_value(log, "delay_rise", delay))
    assert (problem is None) == passes, problem


@pytest.mark.parametrize("current, passes", [(1e-18, True), (0.0, False), (float("nan"), False)])
def test_leakage_must_be_positive(buffer_logs, current, passes):
    deck, log = buffer_logs["leakage"]
    value, problem = char.judge_leakage_deck(deck, with_value(log, "leakage", current), 0)
    assert (problem is None) == passes, problem


# One edge may hand energy back to the supply; the whole input cycle may not.
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_cycle_energy_must_be_positive(buffer_logs, share, passes):
    deck, log = buffer_logs["transition"]
    points, _ = judge(deck, log)
    rise, fall = points[LOAD]["rise_power"], points[LOAD]["fall_power"]
    measured = float(re.search(r"^supply_fall\s*=\s*(\S+)", log, flags=re.M).group(1))
    target = -share * rise
    edited = with_value(log, "supply_fall", f"{measured - (target - fall) / (VDD * 1e12):.12e}")
    points, problem = judge(deck, edited)
    assert (problem is None) == passes, problem
    if passes:
        assert points[LOAD]["fall_power"] == pytest.approx(target, rel=1e-6)
    else:
        assert "rise_power plus fall_power" in problem


def test_failed_measure_fails(buffer_logs):
    deck, log = buffer_logs["transition"]
    failed = ("Error: measure  supply_rise  integ(INTEG) : out of interval\n"
              " .meas tran supply_rise integ i(VVDD) from=1e-10 to=2e-10 failed!")
    edited, count = re.subn(r"^supply_rise\s*=.*$", failed, log, flags=re.M)
    assert count == 1
    _, problem = judge(deck, edited)
    assert problem and "supply_rise" in problem


def test_timestep_too_small_fails(buffer_logs):
    deck, log = buffer_logs["transition"]
    edited, count = re.subn(r"^(dds11t load .*)$",
                            r'\1\ndoAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-22: '
                            r'trouble with node "y"', log, flags=re.M)
    assert count == 1
    _, problem = judge(deck, edited)
    assert problem and "Timestep too small" in problem


def test_nonzero_exit_fails(buffer_logs):
    _, problem = judge(*buffer_logs["transition"], returncode=1)
    assert problem and "exited with 1" in problem


def test_missing_load_pass_fails(buffer_logs):
    deck, log = buffer_logs["transition"]
    _, problem = judge(deck, re.sub(r"^dds11t load .*$", "", log, flags=re.M))
    assert problem is not None


# SIDE STATES
FIRST = {"cell_rise": 2.0, "rise_transition": 20.0, "rise_power": 200.0,
         "cell_fall": 1.0, "fall_transition": 10.0, "fall_power": 100.0}
SECOND = {"cell_rise": 1.0, "rise_transition": 11.0, "rise_power": 111.0,
          "cell_fall": 3.0, "fall_transition": 33.0, "fall_power": 333.0}


@pytest.mark.parametrize("points", [[FIRST, SECOND], [SECOND, FIRST]])
def test_slowest_state_takes_each_edge_from_its_slower_state(points):
    assert char.slowest_state(points) == {
        "cell_rise": 2.0, "rise_transition": 20.0, "rise_power": 200.0,
        "cell_fall": 3.0, "fall_transition": 33.0, "fall_power": 333.0}


# COMMAND LINE
def test_command_line_writes_json_and_liberty(tmp_path):
    json_path, liberty_path = tmp_path / "out.json", tmp_path / "out.lib"
    options = case_options(tmp_path, "BUF_X1", json_path=json_path, liberty_path=liberty_path,
                           slews=(SLEW, 0.174), loads=(LOAD, 0.039))
    assert char.main(options) == 0
    text = json_path.read_text()
    results = json.loads(text)
    assert text == json.dumps(results, indent=1, sort_keys=True) + "\n"
    assert [cell["name"] for cell in results["cells"]] == ["BUF_X1"]
    assert len(results["cells"][0]["arcs"][0]["cell_rise"]) == 2
    assert "BUF_X1" in liberty_path.read_text()


def test_command_line_failure_names_the_point(tmp_path, capsys):
    assert char.main(case_options(tmp_path, "STUCK_X1", json_path=tmp_path / "out.json")) == 1
    assert f"STUCK_X1 A->Y, slew {SLEW} ns, load {LOAD} pF: " in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


# XOR2_X1 AGAINST A SEPARATE RUN
HAND_DECK = """* XOR2_X1 A rising then falling with B low, 23.4 fF on Y
.include XOR2_X1.spice
.lib {models} mos_tt
.temp 25
VDD vdd 0 1.2
VA a 0 pwl(0 0 1n 0 {end}n 1.2 3n 1.2 {fall_end}n 0)
VB b 0 0
XDUT a b y vdd 0 XOR2_X1
CL y 0 23.4f
.tran 1p 5n
.meas tran rise_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
.meas tran fall_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
.control
set num_threads=1
run
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def xor2(tmp_path_factory, xor2_netlist):
    run_dir = tmp_path_factory.mktemp("xor2")
    try:
        results = char.characterise(["XOR2_X1"], CORNER, JOBS, run_dir / "char", (SLEW,), (LOAD,),
                                    report=lambda line: None)
    except char.CharError as error:
        results = str(error)

    hand = run_dir / "hand"
    hand.mkdir()
    shutil.copy(xor2_netlist, hand)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", hand)
    ramp = SLEW / 0.6
    models = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    (hand / "hand.sp").write_text(HAND_DECK.format(models=models, end=f"{1 + ramp:.6g}",
                                                   fall_end=f"{3 + ramp:.6g}"))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    sim = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=hand, env=environment, capture_output=True, text=True,
                         timeout=300)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    found = dict(re.findall(r"^(rise_delay|fall_delay)\s*=\s*(\S+)", sim.stdout, re.M))
    assert set(found) == {"rise_delay", "fall_delay"}, sim.stdout
    return results, {name: float(value) * 1e9 for name, value in found.items()}


def test_xor2_arcs(xor2):
    results, _ = xor2
    assert isinstance(results, dict), results
    cell = results["cells"][0]
    arcs = {(arc["input"], arc["when"]): arc for arc in cell["arcs"]}
    assert list(arcs) == [("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    assert [arc["sense"] for arc in arcs.values()] == ["positive_unate", "negative_unate"] * 2
    for arc in arcs.values():
        assert arc["cell_rise"][0][0] > 0 and arc["cell_fall"][0][0] > 0


def test_xor2_delays_match_a_separate_run(xor2):
    results, hand = xor2
    assert isinstance(results, dict), results
    arc = next(arc for arc in results["cells"][0]["arcs"] if (arc["input"], arc["when"]) == ("A", "!B"))

    # Rise and fall lie far enough apart that a swapped edge cannot pass the 5% test.
    assert abs(hand["rise_delay"] - hand["fall_delay"]) > 0.1 * hand["fall_delay"]
    assert arc["cell_rise"][0][0] == pytest.approx(hand["rise_delay"], rel=0.05)
    assert arc["cell_fall"][0][0] == pytest.approx(hand["fall_delay"], rel=0.05)


# The engine's own decks for the arcs with Y rising on a rising input, once on one worker and
# once on two
@pytest.fixture(scope="module")
def xor2_decks(xor2, tmp_path_factory):
    table = char.load_cells_table(char.CELLS_FILE)
    cell, text = char.load_cell("XOR2_X1", table, char.NETLIST_DIR, char.LEF_DIR)
    corner = char.CORNERS[CORNER]
    decks = [char.transition_deck(cell, corner, sensitisation, SLEW, (LOAD,))
             for pin in cell.inputs for sensitisation in char.sensitisations(cell, "Y", pin)
             if sensitisation.sense == "positive_unate"]
    ngspice = char.find_ngspice()
    runs = {}
    for jobs in (1, 2):
        folders = char.prepare_workers(tmp_path_factory.mktemp(f"workers{jobs}"), jobs, {cell.name: text})
        done = run_tasks(lambda deck, folder: char.run_one(ngspice, deck, folder, 10, 0, VDD), decks, folders)
        runs[jobs] = dict(zip((deck.name for deck in decks), done))
    return decks, runs


def judged(deck, run):
    points, problem = char.judge_transition_deck(deck, run[0], run[1], VDD, LEAKAGE)
    assert problem is None, problem
    return points[LOAD]


def test_results_do_not_depend_on_the_worker(xor2_decks):
    decks, runs = xor2_decks
    assert len(decks) == 2
    for deck in decks:
        assert judged(deck, runs[1][deck.name]) == judged(deck, runs[2][deck.name])


# ARCS FROM THE FUNCTIONS
def side_states(name):
    entry = char.load_cells_table(char.CELLS_FILE)[name]
    ports = tuple(entry["ports"])
    outputs = tuple(port for port in ports if port in entry["functions"])
    inputs = tuple(port for port in ports if port not in outputs and port not in char.SUPPLIES)
    cell = char.Cell(name, ports, inputs, outputs, entry["functions"], 0.0)
    return {(output, pin): [(char.condition(found.side), found.sense)
                            for found in char.sensitisations(cell, output, pin)]
            for output in outputs for pin in inputs}


def test_xor2_side_states():
    states = side_states("XOR2_X1")
    assert states[("Y", "A")] == [("!B", "positive_unate"), ("B", "negative_unate")]
    assert states[("Y", "B")] == [("!A", "positive_unate"), ("A", "negative_unate")]


def test_full_adder_side_states():
    states = side_states("FA_X1")
    assert states[("S", "B")] == [("!A&!CI", "positive_unate"), ("!A&CI", "negative_unate"),
                                  ("A&!CI", "negative_unate"), ("A&CI", "positive_unate")]
    assert states[("CO", "A")] == [("!B&CI", "positive_unate"), ("B&!CI", "positive_unate")]
    assert states[("CO", "CI")] == [("!A&B", "positive_unate"), ("A&!B", "positive_unate")]


# LEAKAGE FROM EVERY SOURCE
def test_leakage_counts_the_inputs_held_high():
    table = char.load_cells_table(char.CELLS_FILE)
    cell, _ = char.load_cell("XOR2_X1", table, char.NETLIST_DIR, char.LEF_DIR)
    corner = char.CORNERS[CORNER]
    low_high = char.leakage_deck(cell, corner, (0, 1)).text
    assert "i(VIN_B) * 1.2" in low_high and "i(VIN_A)" not in low_high
    assert "i(VVDD) * 1.2" in low_high


# CELLS WITHOUT INPUTS
# The cell table's own TIEHILO entry runs on a made-up netlist and LEF of the same name.
TIE_CELLS = CASES / "tie_cells.toml"


@pytest.fixture(scope="module")
def tie(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("tie")
    results = char.characterise(["TIEHILO"], CORNER, JOBS, run_dir, (SLEW, 0.174), (LOAD, 0.039), char.CELLS_FILE,
                                CASES, CASES, report=lambda line: None)
    table = char.load_cells_table(char.CELLS_FILE)
    cell, _ = char.load_cell("TIEHILO", table, CASES, CASES)
    deck, = char.cell_decks(cell, char.CORNERS[CORNER], (SLEW,), (LOAD,))
    found = list(run_dir.glob(f"{CORNER}/w*/{deck.name}.log"))
    assert len(found) == 1, deck.name
    return results, cell, deck, found[0].read_text()


def test_tie_cell_gives_constant_outputs_and_one_leakage(tie, tmp_path):
    results, cell, _, _ = tie
    assert (cell.inputs, cell.outputs) == ((), ("HI", "LO"))
    tie_cell, = results["cells"]
    assert tie_cell["area"] == 8.8704
    assert tie_cell["pins"] == [{"name": "HI", "direction": "output", "function": "1"},
                                {"name": "LO", "direction": "output", "function": "0"}]
    assert tie_cell["arcs"] == []
    state, = tie_cell["leakage"]
    assert state["when"] is None and state["value"] > 0

    write_library(results, tmp_path / "tie.lib")
    text = (tmp_path / "tie.lib").read_text()
    assert 'function : "1";' in text and 'function : "0";' in text
    assert not re.search(r"\b(timing|internal_power|leakage_power)\b", text)


def test_tie_leakage_deck_takes_power_from_vdd_alone(tie):
    _, _, deck, _ = tie
    assert (deck.name, deck.label, deck.state) == ("TIEHILO_leakage", "TIEHILO leakage", ())
    assert "let leakage = -(i(VVDD) * 1.2)" in deck.text
    assert "VIN_" not in deck.text and "\nop\n" in deck.text


@pytest.mark.parametrize("name, expected", [
    ("CONSTANT_X1", "CONSTANT_X1 Y: function '1' is constant, which only a cell without inputs may have"),
    ("CANCELLED_X1", "CANCELLED_X1 Z: function '(A*!A)' is constant"),
    ("TIEFOLLOW_X1", "TIEFOLLOW_X1 HI: function '!LO' names LO, but a cell without inputs takes a constant"),
    ("TIESUPPLY_X1", "TIESUPPLY_X1 HI: function 'VDD' names VDD, but a cell without inputs"),
    ("TIEGARBLED_X1", "TIEGARBLED_X1 HI: function '1+' does not parse"),
    ("TIENOSUPPLY_X1", "TIENOSUPPLY_X1: the cell table lists no VDD and VSS port"),
    ("TIESTRAY_X1", "TIESTRAY_X1: the cell table needs ports and a function for each output"),
])
def test_tie_cell_table_refusals(tmp_path, name, expected):
    with pytest.raises(char.CharError) as raised:
        char.characterise([name], CORNER, JOBS, tmp_path, (SLEW,), (LOAD,), TIE_CELLS, CASES, CASES,
                          report=lambda line: None)
    assert expected in str(raised.value)


def test_tie_leakage_ngspice_error_fails(tmp_path):
    with pytest.raises(char.CharError) as raised:
        char.characterise(["TIEBROKEN_X1"], CORNER, JOBS, tmp_path, (SLEW,), (LOAD,), TIE_CELLS, CASES, CASES,
                          report=lambda line: None)
    assert str(raised.value).startswith("TIEBROKEN_X1 leakage: ")
    assert "unknown subckt" in str(raised.value)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("XDUT hi lo vdd 0 TIEHILO", "XDUT hi lo vdd TIEHILO"),
    lambda text: text.replace("let leakage = -(", "let leakage = -(("),
    lambda text: text[:text.index(".control")],
], ids=["instance short of a node", "unclosed parenthesis", "cut off before control"])
def test_garbled_tie_leakage_deck_fails(tie, tmp_path, garble):
    _, cell, deck, _ = tie
    garbled = dataclasses.replace(deck, text=garble(deck.text))
    assert garbled.text != deck.text
    folders = char.prepare_workers(tmp_path, 1, {cell.name: (CASES / "TIEHILO.spice").read_text()})
    output, returncode, _ = run_decks(char.find_ngspice(), [garbled], folders)[deck.name]
    value, problem = char.judge_leakage_deck(garbled, output, returncode)
    assert value is None and problem.startswith("TIEHILO leakage: "), problem


@pytest.mark.parametrize("edit, returncode, expected", [
    (lambda log: log, 1, "exited with 1"),
    (lambda log: with_value(log, "leakage", "1.93e-1x"), 0, "not a number"),
    (lambda log: log + "leakage = 1.93e-11\n", 0, "printed 2 times"),
    (lambda log: re.sub(r"^leakage\s*=.*$", "", log, flags=re.M), 0, "printed 0 times"),
], ids=["non-zero exit", "value garbled", "printed twice", "not printed"])
def test_recorded_tie_leakage_log_refusals(tie, edit, returncode, expected):
    _, _, deck, log = tie
    assert char.judge_leakage_deck(deck, log, 0)[1] is None
    value, problem = char.judge_leakage_deck(deck, edit(log), returncode)
    assert value is None and expected in problem, problem


# DRIVE
def drive_table(tmp_path, drive):
    path = tmp_path / "cells.toml"
    path.write_text(f'[BUF_X1]\nports = ["A", "Y", "VDD", "VSS"]\nfunctions = {{ Y = "A" }}\ndrive = {drive}\n')
    return char.load_cells_table(path)


def step_per_farad(cell):
    deck = next(deck for deck in char.cell_decks(cell, char.CORNERS[CORNER], (SLEW,), (LOAD,))
                if deck.sensitisation is not None)
    steps = []
    for load in (0.1, 0.3):
        _, analysis, _, _ = deck.sweep(load, 1, None)
        found = re.fullmatch(r"tran (\S+) \S+ 0 (\S+)", analysis)
        assert found and found.group(1) == found.group(2), analysis
        steps.append(float(found.group(1)))
    return (steps[1] - steps[0]) / 0.2e-12


def test_drive_shortens_the_step_limit_in_proportion(tmp_path):
    strong, _ = char.load_cell("BUF_X1", drive_table(tmp_path, 4), CASES, CASES)
    plain, _ = char.load_cell("BUF_X1", char.load_cells_table(CASES / "cells.toml"), CASES, CASES)
    assert plain.drive == 1.0 and strong.drive == 4.0
    # 5 ns of output edge per pF in ten steps, so 0.5 ns a step per pF at X1 and 0.125 at X4
    assert step_per_farad(plain) == pytest.approx(0.5e-9 * 1e12)
    assert step_per_farad(strong) == pytest.approx(0.125e-9 * 1e12)


@pytest.mark.parametrize("drive", ["0.5", "0", '"four"', "true", "-4"])
def test_garbled_drive_is_refused(tmp_path, drive):
    with pytest.raises(char.CharError, match="is not a number of at least 1"):
        char.load_cell("BUF_X1", drive_table(tmp_path, drive), CASES, CASES)
