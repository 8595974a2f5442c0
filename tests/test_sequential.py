import shutil
import tomllib
from pathlib import Path

import pytest

from char import characterise as char
from char import sequential as seq
from char.spice import CharError, Deck, read_measures, spiceinit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/char_sequential"
BISECTION = tomllib.loads((CASES / "bisection.toml").read_text())
CELLS = tomllib.loads((ROOT / "char/cells.toml").read_text())
VDD = 1.2


def flop(name="DFFRN_X1"):
    entry = CELLS[name]
    return seq.sequential_cell(name, entry, tuple(entry["ports"]), 1.0)


# BISECTION
def counted(pass_time):
    trials = []

    def trial(offset):
        trials.append(offset)
        return offset >= pass_time
    return trial, trials


@pytest.mark.parametrize("case", ["inside_above", "inside_below"])
def test_search_finds_a_pass_time_within_reach(case):
    entry = BISECTION[case]
    trial, trials = counted(entry["pass_time"])
    found = seq.search(trial, entry["start"], entry["step"], case)
    assert entry["pass_time"] <= found <= entry["pass_time"] + seq.RESOLUTION
    # the start, six steps away and the halvings of the widest bracket, 0.512 ns
    assert len(trials) <= 1 + (seq.EXPANSIONS + 1) + 9


@pytest.mark.parametrize("case", ["past_above", "past_below"])
def test_search_fails_on_a_pass_time_just_past_its_reach(case):
    entry = BISECTION[case]
    trial, _ = counted(entry["pass_time"])
    with pytest.raises(CharError, match=f"{case}: no bracket"):
        seq.search(trial, entry["start"], entry["step"], case)


def test_reach_matches_the_cases():
    lowest, highest = seq.reach(0.1, 0.016)
    assert lowest == pytest.approx(-0.908)
    assert highest == pytest.approx(1.108)


def test_search_from_a_neighbour_takes_few_trials():
    trial, trials = counted(0.1234)
    found = seq.search(trial, 0.12, seq.LINE_STEP, "near")
    assert 0.1234 <= found <= 0.1234 + seq.RESOLUTION
    # 0.12 fails and 0.136 passes, then four halvings of 16 ps
    assert len(trials) == 2 + 4


def test_search_stops_on_a_cell_that_passes_short_and_fails_long():
    with pytest.raises(CharError, match="no bracket"):
        seq.search(lambda offset: offset < 0.1, 0.1, 0.016, "inverted")


@pytest.mark.parametrize("first, second", [(0.05, 0.0612), (0.0612, 0.05), (0.0612, 0.0612)],
                         ids=["second-later", "first-later", "equal"])
def test_search_worse_takes_the_later_pass_time_in_either_order(first, second):
    trial_first, _ = counted(first)
    trial_second, tried = counted(second)
    found, worst = seq.search_worse((trial_first, trial_second), 0.0, seq.FIRST_STEP, "worse")
    assert max(first, second) <= found <= max(first, second) + seq.RESOLUTION
    assert worst == (1 if second > first else 0)
    if second <= first:
        assert len(tried) == 1


def test_search_worse_fails_where_the_second_set_up_never_passes_within_reach():
    trial_first, _ = counted(0.05)
    with pytest.raises(CharError, match="never: no bracket"):
        seq.search_worse((trial_first, lambda offset: False), 0.0, seq.FIRST_STEP, "never")


SLEWS = (0.0186, 0.51636, 1.263, 2.5074)


def test_first_guess_extends_the_neighbours_plane():
    values = {(0, 0): 0.1, (0, 1): 0.05, (1, 0): 0.3}
    guess, step = seq.first_guess(values, SLEWS, SLEWS, 1, 1)
    assert (guess, step) == (pytest.approx(0.25), seq.PLANE_STEP)


@pytest.mark.parametrize("values, point", [({(0, 0): 0.1, (0, 1): 0.05}, (0, 2)),
                                           ({(0, 0): 0.1, (1, 0): 0.05}, (2, 0))])
def test_first_guess_extends_a_line_along_the_first_row_and_column(values, point):
    guess, step = seq.first_guess(values, SLEWS, SLEWS, *point)
    slope = -0.05 / (SLEWS[1] - SLEWS[0])
    assert guess == pytest.approx(0.05 + slope * (SLEWS[2] - SLEWS[1]))
    assert step == seq.LINE_STEP


def test_first_guess_takes_the_one_neighbour_and_none_at_the_start():
    assert seq.first_guess({(0, 0): 0.1}, SLEWS, SLEWS, 0, 1) == (0.1, seq.LINE_STEP)
    assert seq.first_guess({(0, 0): 0.1}, SLEWS, SLEWS, 1, 0) == (0.1, seq.LINE_STEP)
    assert seq.first_guess({}, SLEWS, SLEWS, 0, 0) is None


# The relaxed clock-to-stored time of DFFRN_X1 at the four slews and the first row and column of its
# setup of D rising (Liberty of 2026-12-21): the row falls by about the time's rise, the column rises.
SHAPE = (0.22, 0.384, 0.507, 0.635)
SETUP_ROW = (-0.017, -0.161, -0.266, -0.376)
SETUP_COLUMN = (-0.017, 0.171, 0.308, 0.46033)


def test_first_guess_follows_the_clock_to_stored_time_from_one_point():
    senses = seq.senses(seq.Check("D", "CLK", "setup_rising", "rise", "rise"))
    assert senses == (-1, 1)
    guess, step = seq.first_guess({(0, 0): SETUP_ROW[0]}, SLEWS, SLEWS, 0, 1, SHAPE, senses)
    assert guess == pytest.approx(SETUP_ROW[0] - (SHAPE[1] - SHAPE[0]))
    assert step == seq.LINE_STEP
    assert abs(guess - SETUP_ROW[1]) < 0.02
    guess, _ = seq.first_guess({(0, 0): SETUP_COLUMN[0]}, SLEWS, SLEWS, 1, 0, SHAPE, senses)
    assert guess == pytest.approx(SETUP_COLUMN[0] + (SHAPE[1] - SHAPE[0]))


def test_first_guess_scales_the_change_of_the_two_points_before():
    values = {(0, 0): SETUP_ROW[0], (0, 1): SETUP_ROW[1]}
    guess, step = seq.first_guess(values, SLEWS, SLEWS, 0, 2, SHAPE, (-1, 1))
    ratio = (SETUP_ROW[1] - SETUP_ROW[0]) / (SHAPE[1] - SHAPE[0])
    assert guess == pytest.approx(SETUP_ROW[1] + ratio * (SHAPE[2] - SHAPE[1]))
    assert step == seq.SHAPE_STEP
    assert abs(guess - SETUP_ROW[2]) < 0.005


def test_first_guess_takes_a_line_where_the_time_does_not_move():
    values = {(0, 0): 0.1, (0, 1): 0.05}
    guess, step = seq.first_guess(values, SLEWS, SLEWS, 0, 2, (0.2, 0.2, 0.3, 0.4), (-1, 1))
    assert step == seq.LINE_STEP
    assert guess == pytest.approx(0.05 - 0.05 / (SLEWS[1] - SLEWS[0]) * (SLEWS[2] - SLEWS[1]))


def test_a_hold_starts_a_new_row_from_the_point_before():
    senses = seq.senses(seq.Check("D", "CLK", "hold_rising", "rise", "fall"))
    assert senses == (1, 0)
    assert seq.first_guess({(0, 0): 0.038}, SLEWS, SLEWS, 1, 0, SHAPE, senses) == (0.038, seq.LINE_STEP)
    guess, _ = seq.first_guess({(0, 0): 0.038}, SLEWS, SLEWS, 0, 1, SHAPE, senses)
    assert guess == pytest.approx(0.038 + SHAPE[1] - SHAPE[0])


# SET-UP EDGES
def test_the_timeline_tells_which_set_up_edges_move_the_output():
    cell = flop("SYNC2RN_X1")
    timeline = seq.Timeline(cell, {"RN": 0, "CLK": 0, "D": 1})
    timeline.edge("RN", 1)
    timeline.clock_cycles(1)
    timeline.edge("CLK", 1)
    timeline.edge("CLK", 0)
    timeline.edge("D", 0)
    timeline.edge("RN", 0)
    gaps = [gap for _, _, _, gap in timeline.slots]
    # the first clock edge fills q1 only, the second moves Q, and the clear takes Q down again
    assert gaps == ["rest", "rest", "rest", "pause", "rest", "rest", "pause"]


def test_a_timeline_that_starts_released_counts_every_edge_as_moving():
    timeline = seq.Timeline(flop(), {"RN": 1, "CLK": 0, "D": 1})
    timeline.edge("D", 0)
    assert timeline.slots[-1][3] == "pause"


# TRIAL SET-UP
def trial_edges(cell_name, kind, edge, running):
    """The 50% times (ns) of each input's rising and falling edges in one trial at 0.51636 ns on both
    pins, and the time of its related edge."""
    cell = flop(cell_name)
    check = next(item for item in seq.checks(cell) if (item.type, item.edge) == (kind, edge))
    deck = seq.trial_deck(cell, char.CORNERS["typ_1p20V_25C"], check)
    before, _, after = deck.sweep({"offset": 0.02, "rc": seq.ramp(0.51636), "rr": seq.ramp(0.51636),
                                   "window": 0.5, "running": running})
    edges = {}
    for pin in cell.inputs:
        line = next(line for line in before if line.startswith(f"alter @VIN_{pin}[pwl]"))
        words = [float(word) for word in line.split("[ ")[1].rstrip(" ]").split()]
        corners = list(zip(words[::2], words[1::2]))
        middles = [((start + end) / 2 * 1e9, high > low) for (start, low), (end, high) in zip(corners, corners[1:])
                   if high != low]
        edges[pin] = ([time for time, rising in middles if rising], [time for time, rising in middles if not rising])
    reference = float(next(line for line in after if line.startswith("echo reference")).split()[-1])
    return edges, reference


@pytest.mark.parametrize("cell_name, stages", [("DFFRN_X1", 1), ("SYNC2RN_X1", 2)])
@pytest.mark.parametrize("kind, edge", [("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "rise"),
                                        ("hold_rising", "fall")])
def test_a_running_trial_clocks_the_old_value_into_every_stage(cell_name, stages, kind, edge):
    edges, reference = trial_edges(cell_name, kind, edge, True)
    rises, falls = edges["CLK"]
    assert len(rises) == stages + 1 and len(falls) == stages and rises[-1] == pytest.approx(reference)
    # the last pulse is high for half a period
    assert falls[-1] - rises[-2] == pytest.approx(seq.RUNNING_PERIOD / 2)
    assert rises[-1] - falls[-1] >= seq.CONSTRAINT_SET_UP


@pytest.mark.parametrize("kind, edge, edges_before", [("setup_rising", "rise", 0), ("setup_rising", "fall", 1),
                                                      ("hold_rising", "rise", 1), ("hold_rising", "fall", 0),
                                                      ("recovery_rising", "rise", 0),
                                                      ("removal_rising", "rise", 0)])
def test_an_idle_trial_clocks_only_a_stored_one(kind, edge, edges_before):
    edges, reference = trial_edges("DFFRN_X1", kind, edge, False)
    rises = edges["CLK"][0]
    assert len(rises) == edges_before + 1 and rises[-1] == pytest.approx(reference)


@pytest.mark.parametrize("cell_name, stages", [("DFFRN_X1", 1), ("RSTSYNC_X1", 2)])
@pytest.mark.parametrize("kind", ["recovery_rising", "removal_rising"])
def test_a_running_recovery_or_removal_clocks_during_the_clear(cell_name, stages, kind):
    edges, reference = trial_edges(cell_name, kind, "rise", True)
    rises, falls = edges["CLK"]
    released = edges["RN"][0]
    assert len(rises) == stages + 1 and rises[-1] == pytest.approx(reference)
    assert falls[-1] - rises[-2] == pytest.approx(seq.RUNNING_PERIOD / 2)
    assert len(released) == 1 and falls[-1] < released[0]


# SIDE STATES
def test_slowest_clear_takes_the_larger_cell_fall_in_both_orders():
    slow = {"cell_fall": 0.30, "fall_transition": 0.1, "fall_power": 0.02}
    fast = {"cell_fall": 0.20, "fall_transition": 0.2, "fall_power": 0.05}
    assert seq.slowest_clear([slow, fast]) is slow
    assert seq.slowest_clear([fast, slow]) is slow


# STIMULUS
def pulse_crossings(tmp_path, check_edge, width, slew):
    """50% crossings of a pulse that the trial deck of a pulse width draws, read back from ngspice."""
    cell = flop()
    check = next(item for item in seq.checks(cell) if item.pin == "CLK" and item.width and item.edge == check_edge)
    deck = seq.trial_deck(cell, char.CORNERS["typ_1p20V_25C"], check)
    measures = [f"meas tran cross{index} when v(clk)=0.6 cross={index}" for index in (1, 2)]
    shutil.copy(ROOT / "build/extracted/DFFRN_X1.spice", tmp_path)
    shutil.copy(spiceinit(), tmp_path / ".spiceinit")
    session = seq.Session(char.find_ngspice(), deck, tmp_path, 26, 0)
    try:
        before, analysis, after = deck.sweep({"offset": width, "rc": seq.ramp(slew), "rr": seq.ramp(slew),
                                              "window": 0.5})
        text = session.run(before, analysis, after + measures)
    finally:
        session.close()
    values, _ = read_measures(text, ("cross1", "cross2", "reference"))
    return values["cross1"] * 1e9, values["cross2"] * 1e9, values["reference"]


@pytest.mark.parametrize("width", [0.05, 1.5])
@pytest.mark.parametrize("check_edge", ["rise", "fall"])
def test_a_pulse_crosses_half_swing_at_its_stated_times(tmp_path, check_edge, width):
    first, second, reference = pulse_crossings(tmp_path, check_edge, width, 0.51636)   # ramps of 0.86 ns
    assert second - first == pytest.approx(width, abs=1e-4)
    # a low pulse is timed from its closing rising edge
    assert reference == pytest.approx(second if check_edge == "fall" else first, abs=1e-4)


def test_every_check_type_has_its_table():
    found = {(check.pin, check.type, check.edge) for check in seq.checks(flop())}
    assert found == {("D", "setup_rising", "rise"), ("D", "setup_rising", "fall"), ("D", "hold_rising", "rise"),
                     ("D", "hold_rising", "fall"), ("RN", "recovery_rising", "rise"),
                     ("RN", "removal_rising", "rise"), ("CLK", "min_pulse_width", "rise"),
                     ("CLK", "min_pulse_width", "fall"), ("RN", "min_pulse_width", "fall")}
    assert {check.type for check in seq.checks(flop("RSTSYNC_X1"))} == {"recovery_rising", "removal_rising",
                                                                         "min_pulse_width"}


def test_two_stage_cells_watch_the_first_stage():
    assert flop().stored_node == "q"
    assert flop("SYNC2RN_X1").stored_node == "xdut.q1"
    assert [group["next_state"] for group in seq.ff_groups(flop("RSTSYNC_X1"))] == ["1", "IQ1"]


# TRIAL JUDGING
def trial_log(before, stored, crossing="1.0e-09"):
    return (f"before0             =  {before}\nstored0             =  {stored}\n"
            f"crossing            =  {crossing}\nreference           =  0.5\n")


def setup_deck(expected=1, initial=0):
    return Deck("trial", "DFFRN_X1", "DFFRN_X1 trial", "", ("before0", "stored0", "crossing", "reference"),
                info={"expected": expected, "initial": initial, "watched": 1})


@pytest.mark.parametrize("stored, passes", [(1.08, True), (1.0799, False)])
def test_a_trial_passes_at_ninety_percent_of_the_swing(stored, passes):
    passed, time = seq.judge_trial(setup_deck(), trial_log(0.0, stored), 0, VDD)
    assert passed is passes
    assert time == pytest.approx(0.5)


@pytest.mark.parametrize("stored, passes", [(0.12, True), (0.1201, False)])
def test_a_falling_trial_passes_at_ten_percent_of_vdd(stored, passes):
    passed, _ = seq.judge_trial(setup_deck(expected=0, initial=1), trial_log(1.2, stored), 0, VDD)
    assert passed is passes


def test_a_trial_whose_state_was_not_set_up_fails():
    with pytest.raises(CharError, match="not at the level set up"):
        seq.judge_trial(setup_deck(), trial_log(0.2, 1.2), 0, VDD)


@pytest.mark.parametrize("text", ["", "before0 = 0\n", "before0 = garbage\nstored0 = 1.2\n",
                                  "Error: no such vector q1\n" + trial_log(0.0, 1.2)])
def test_a_garbled_or_failed_trial_fails(text):
    with pytest.raises(CharError):
        seq.judge_trial(setup_deck(), text, 0, VDD)


def test_a_trial_with_a_nonzero_exit_fails():
    with pytest.raises(CharError, match="exited"):
        seq.judge_trial(setup_deck(), trial_log(0.0, 1.2), 1, VDD)


# LEAKAGE
def leakage_deck(measures):
    return Deck("leak", "RSTSYNC_X1", "RSTSYNC_X1 leakage", "", measures, state=(("CLK", 0), ("RN", 1), ("Q", 0)),
                info={"kind": "leakage"})


def test_leakage_is_read_in_pw():
    deck = leakage_deck(("leakage", "stored"))
    assert seq.judge_leakage(deck, "leakage = 5.01e-10\nstored = 1e-6\n", 0, 0.0, VDD) == pytest.approx(501)


@pytest.mark.parametrize("stored", [0.1201, 1.2])
def test_leakage_of_a_wrong_state_fails(stored):
    deck = leakage_deck(("leakage", "stored"))
    with pytest.raises(CharError, match="not the state set up"):
        seq.judge_leakage(deck, f"leakage = 5e-10\nstored = {stored}\n", 0, 0.0, VDD)


@pytest.mark.parametrize("text", ["", "leakage = 5e-10\n", "leakage = -5e-10\nstored = 0\n",
                                  "Error: singular matrix\nleakage = 5e-10\nstored = 0\n"])
def test_a_garbled_or_failed_leakage_run_fails(text):
    with pytest.raises(CharError):
        seq.judge_leakage(leakage_deck(("leakage", "stored")), text, 0, 0.0, VDD)


def test_a_set_up_run_gives_every_net_and_checks_the_output():
    deck = leakage_deck(("net0", "net1"))
    assert seq.judge_set_up(deck, "net0 = 0.3\nnet1 = 1.19\n", 0, VDD, VDD) == [0.3, 1.19]
    with pytest.raises(CharError, match="not the state set up"):
        seq.judge_set_up(deck, "net0 = 0.3\nnet1 = 1.0\n", 0, VDD, VDD)
    with pytest.raises(CharError, match="printed 0 times"):
        seq.judge_set_up(deck, "net0 = 0.3\n", 0, VDD, VDD)


def test_internal_nets_leave_out_the_ports():
    text = (".subckt RSTSYNC_X1 CLK RN Q VDD VSS\nX0 Q s2 VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
            "X1 m1 CLK master1_stack VSS sg13_lv_nmos w=1u l=0.13u\nCw0 m1 VSS 1e-16\n.ends\n"
            ".subckt OTHER A B\nX9 inner A B B sg13_lv_nmos\n.ends\n")
    assert seq.internal_nets(text, flop("RSTSYNC_X1")) == ["xdut.m1", "xdut.master1_stack", "xdut.s2"]


# CELL TABLE AND NETLIST
def write_table(tmp_path, **changes):
    entry = {**CELLS["DFFRN_X1"], **changes}
    lines = ["[DFFRN_X1]"] + [f"{key} = {value!r}".replace("'", '"') for key, value in entry.items()
                              if value is not None]
    (tmp_path / "cells.toml").write_text("\n".join(lines) + "\n")
    return char.load_cells_table(tmp_path / "cells.toml")


def netlist(tmp_path, text):
    (tmp_path / "DFFRN_X1.spice").write_text(text)
    (tmp_path / "DFFRN_X1.lef").write_text("MACRO DFFRN_X1\n  SIZE 11.04 BY 4.62 ;\nEND DFFRN_X1\n")


def test_a_sequential_cell_loads(tmp_path):
    netlist(tmp_path, ".subckt DFFRN_X1 D CLK RN Q VDD VSS\n.ends\n")
    cell, _ = char.load_cell("DFFRN_X1", write_table(tmp_path), tmp_path, tmp_path)
    assert (cell.inputs, cell.output, cell.area) == (("D", "CLK", "RN"), "Q", 51.0048)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="missing netlist"):
        char.load_cell("DFFRN_X1", write_table(tmp_path), tmp_path, tmp_path)


@pytest.mark.parametrize("text", [".subckt DFFRN_X1 D CLK RN Q VDD VSS\n", "* nothing here\n",
                                  ".subckt DFFRN_X1 D CLK Q RN VDD VSS\n.ends\n"])
def test_a_garbled_netlist_fails(tmp_path, text):
    netlist(tmp_path, text)
    with pytest.raises(CharError):
        char.load_cell("DFFRN_X1", write_table(tmp_path), tmp_path, tmp_path)


@pytest.mark.parametrize("changes, message", [({"stages": 3}, "stages"), ({"clock": "CK"}, "not a port"),
                                              ({"stored": "q1"}, "stores its value"), ({"clear": None}, "no clear")])
def test_a_wrong_cell_table_entry_fails(tmp_path, changes, message):
    netlist(tmp_path, ".subckt DFFRN_X1 D CLK RN Q VDD VSS\n.ends\n")
    with pytest.raises(CharError, match=message):
        char.load_cell("DFFRN_X1", write_table(tmp_path, **changes), tmp_path, tmp_path)
