import json
import re
from pathlib import Path

import pytest

from char import cost
from char.spice import CharError, Count, counted, read_counts, run_count, transistors

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/char_cost"

# The three runs of both recordings, as the before and after lines of the logs give them: INV_X1 with
# 1 fF, 20 fF and 100 fF on its output.
RECORDED = [(1094, 520, 0), (1150, 520, 0), (1301, 520, 0)]


def log(name):
    return (CASES / f"{name}.log").read_text()


# READING THE COUNTS
def test_a_sweep_with_resets_gives_each_run_its_own_counts():
    assert read_counts(log("sweep_with_resets"), "sweep") == RECORDED


def test_a_session_without_resets_gives_the_differences_of_its_running_counts():
    text = log("session_without_resets")
    assert "Transient iterations = 3545" in text
    assert read_counts(text, "session") == RECORDED


def test_the_control_lines_print_the_three_counts_around_the_run():
    lines = counted("op")
    assert lines == ["echo dds11t count before", "rusage traniter", "rusage accept", "rusage rejected", "op",
                     "echo dds11t count after", "rusage traniter", "rusage accept", "rusage rejected"]


def edited(name, old, new, count=1):
    text = log(name)
    assert text.count(old) >= count
    return text.replace(old, new, count)


@pytest.mark.parametrize("name", ["sweep_with_resets", "session_without_resets"])
@pytest.mark.parametrize("old, new, message", [
    ("Accepted timepoints = 520\n", "", "where Accepted timepoints = N belongs"),
    ("Transient iterations = 1094\n", "Transient iterations = 1O94\n", "where Transient iterations = N belongs"),
    ("Rejected timepoints = 0\n", "Rejected timepoints = 0\nRejected timepoints = 0\n", "outside the counts"),
    ("dds11t count after\n", "", "outside the counts"),
    ("dds11t count before\n", "", "outside the counts"),
])
def test_a_missing_garbled_or_repeated_count_fails(name, old, new, message):
    with pytest.raises(CharError, match=re.escape(message)):
        read_counts(edited(name, old, new), name)


def test_a_second_before_block_fails():
    text = edited("sweep_with_resets", "dds11t count after\n", "dds11t count before\n")
    with pytest.raises(CharError, match="counts before a run without counts after"):
        read_counts(text, "sweep")


def test_a_log_that_stops_inside_a_block_fails():
    text = log("sweep_with_resets")
    cut = text[:text.rindex("Accepted timepoints")]
    with pytest.raises(CharError, match="ends inside the counts"):
        read_counts(cut, "sweep")


def test_counts_that_fall_during_a_run_fail():
    text = edited("session_without_resets", "Transient iterations = 2244\n", "Transient iterations = 1000\n")
    with pytest.raises(CharError, match="counts fell"):
        read_counts(text, "session")


def test_a_run_costs_its_transistors_times_iterations_and_loads():
    count = run_count(RECORDED, 4, 2, 330, seconds=1.5)
    assert (count.runs, count.loads, count.iterations, count.accepted) == (3, 4, 3545, 1560)
    assert count.cost == 2 * (3545 + 4 * 330)


def test_transistors_are_the_mosfets_of_the_netlist():
    text = (ROOT / "tests/cases/char_cells/INV_X1.spice").read_text()
    assert transistors(text, "INV_X1") == 2
    with pytest.raises(CharError, match="no MOSFET"):
        transistors("* empty\n.subckt E A\nR1 A 0 1k\n.ends\n", "E")


# BUDGET
def cost_file(tmp_path, corner, cells):
    """A cost file with the given cost for each cell and one run, one load and no iterations else."""
    counts = {name: {"decks": Count(1, 1, 0, 0, 0, value, 1.0), "searches": Count(), "leakage": Count()}
              for name, value in cells.items()}
    summary = cost.summary(corner, 330, list(cells), dict.fromkeys(cells, 2), counts, 1, 0, 1, 1.0)
    path = tmp_path / f"{corner}_cost.json"
    path.write_text(json.dumps(summary))
    return path


def corners(tmp_path, totals):
    return [cost.read(cost_file(tmp_path, corner, {"INV_X1": total}))
            for corner, total in zip(("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"), totals)]


def test_corners_at_the_baseline_are_within_budget(tmp_path):
    assert cost.within_budget(corners(tmp_path, (400, 300, 300)), 1000)


def test_corners_one_past_the_baseline_are_over_budget(tmp_path):
    assert not cost.within_budget(corners(tmp_path, (400, 301, 300)), 1000)
    assert cost.main(["--baseline", "1000", *map(str, sorted(tmp_path.glob("*_cost.json")))]) == 0


def test_a_budget_without_a_baseline_fails(tmp_path):
    with pytest.raises(CharError, match="no baseline"):
        cost.within_budget(corners(tmp_path, (1, 1, 1)), 0)


@pytest.mark.parametrize("cells, expected", [
    ({"FA_X1": 700, "DFFRN_X1": 900}, "DFFRN_X1"),
    ({"DFFRN_X1": 900, "FA_X1": 700}, "DFFRN_X1"),
    ({"FA_X1": 900, "DFFRN_X1": 700}, "FA_X1"),
    ({"DFFRN_X1": 700, "FA_X1": 900}, "FA_X1"),
])
def test_the_costliest_cell_is_named_whatever_the_order(tmp_path, cells, expected):
    assert cost.costliest(cost.read(cost_file(tmp_path, "typ_1p20V_25C", cells))) == expected


def test_a_missing_cost_file_fails(tmp_path):
    with pytest.raises(CharError, match="missing cost file"):
        cost.read(tmp_path / "typ_1p20V_25C_cost.json")
    assert cost.main(["--baseline", "1000", str(tmp_path / "typ_1p20V_25C_cost.json")]) == 1


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:len(text) // 2], "does not parse"),
    (lambda text: text.replace('"cost": 700', '"cost": "700"', 1), "not a count"),
    (lambda text: text.replace('"cost": 700', '"cost": 701', 1), "not the sum of the cells"),
    (lambda text: text.replace('"iterations": 0', '"iterations": -1', 1), "not a count"),
])
def test_a_garbled_cost_file_fails(tmp_path, edit, message):
    path = cost_file(tmp_path, "typ_1p20V_25C", {"FA_X1": 700})
    path.write_text(edit(path.read_text()))
    with pytest.raises(CharError, match=message):
        cost.read(path)


# THE BUILD'S CORNERS
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
PENDING_ROW = "request:figure:characterisation_cost"


def pending_keys():
    return {line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()}


@pytest.mark.xfail(PENDING_ROW in pending_keys(), strict=True, raises=AssertionError,
                   reason="the three corners together cost more than the baseline; signoff/pending lists it")
def test_the_three_corners_of_the_build_are_within_the_baseline():
    costs = [cost.read(ROOT / f"build/char/{corner}_cost.json") for corner in CORNERS]
    assert cost.within_budget(costs, cost.BASELINE), "\n".join(cost.budget_lines(costs, cost.BASELINE))


# TIME SPLIT
SPLIT_BLOCK = """dds11t split
Subckt and Param expansion time = 0.0412
Netlist parsing time = 0.0269
Transient analysis time = 0.0561
Transient iterations = 448
dds11t split end
"""


def test_the_time_split_is_read_between_its_marks_and_taken_out():
    from char import split
    text = "before\n" + SPLIT_BLOCK + "after\n" + SPLIT_BLOCK.replace("0.0561", "0.1122")
    times, rest = split.split(text)
    assert [entry["Transient analysis time"] for entry in times] == [0.0561, 0.1122]
    assert times[0]["Subckt and Param expansion time"] + times[0]["Netlist parsing time"] == pytest.approx(0.0681)
    assert rest == "before\nafter\n"


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Netlist parsing time = 0.0269\n", ""),
    lambda text: text.replace("= 0.0561", "= fast"),
    lambda text: "",
])
def test_a_missing_or_garbled_time_split_fails(edit):
    from char import split
    with pytest.raises(CharError):
        split.split(edit(SPLIT_BLOCK))
