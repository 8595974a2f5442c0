import re

import pytest

from char import spice
from char.spice import CharError, Count, Deck, output_edge, pwl, settled, timed

VDD = 1.2


# ALTERED SOURCES AND TIMES
def test_a_pwl_alter_lists_the_corners_in_seconds_and_volts():
    assert pwl("VIN_A", [(0, 0), (1e-10, 0), (2.5e-10, 1.2)]) == "alter @VIN_A[pwl] = [ 0 0 1e-10 0 2.5e-10 1.2 ]"


def test_slot_marks_take_their_times():
    body = "integ i(VVDD) from={t1} to={t12}"
    times = [0.0, 1e-10] + [0.0] * 10 + [3.5e-9]
    assert timed(body, times) == "integ i(VVDD) from=1e-10 to=3.5e-09"


# STEP LIMIT FROM THE LOAD BEFORE
def test_the_output_edge_comes_from_the_shorter_transition():
    text = "transition_rise      =  1.200000e-10\ntransition_fall      =  6.000000e-11\n"
    assert output_edge(text) == pytest.approx(6e-11 / 0.6)
    text = "transition_fall      =  6.000000e-11\ntransition_rise      =  1.200000e-10\n"
    assert output_edge(text) == pytest.approx(6e-11 / 0.6)


@pytest.mark.parametrize("text", [None, "", "transition_rise = failed\n", "transition_rise = -1e-10\n"])
def test_no_usable_transition_gives_no_output_edge(text):
    assert output_edge(text) == 0.0


# SETTLING
def test_settled_holds_every_final_level_to_its_rail():
    text = "final_rise = 1.1990\nfinal_fall = 0.0011\n"
    assert settled(text, [("final_rise", VDD), ("final_fall", 0.0)], VDD)
    assert not settled("final_rise = 1.1987\nfinal_fall = 0.0\n", [("final_rise", VDD), ("final_fall", 0.0)], VDD)
    assert not settled("final_rise = 1.2\n", [("final_rise", VDD), ("final_fall", 0.0)], VDD)


class FakeSession:
    """Stands in for ngspice: the output settles once the settling time has been doubled enough."""
    runs = []

    def __init__(self, ngspice, deck, folder, devices, load_cost):
        self.process = type("Process", (), {"returncode": 0})()

    def run(self, before, analysis, after):
        stretch = int(re.search(r"stretch (\d+)", analysis).group(1))
        load = float(re.search(r"load (\S+)", analysis).group(1))
        FakeSession.runs.append((load, stretch))
        level = VDD if stretch >= FakeSession.needed.get(load, 1) else VDD - 0.01
        return f"transition_rise = 1e-10\nfinal_rise = {level}\n"

    def close(self):
        return Count(len(FakeSession.runs), 1, 0, 0, 0, 0)


def sweep_deck(loads):
    def sweep(load, stretch, previous):
        return [], f"tran stretch {stretch} load {load}", [], [("final_rise", VDD)]
    return Deck("fake", "INV_X1", "INV_X1 fake", "* fake\n.end\n", ("final_rise",), tuple(loads), sweep=sweep)


def test_a_load_that_has_not_settled_runs_again_with_twice_the_settling(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "Session", FakeSession)
    FakeSession.runs, FakeSession.needed = [], {0.3: 2}
    output, returncode, _ = spice.run_sweep("ngspice", sweep_deck((0.1, 0.3)), tmp_path, 2, 330, VDD)
    assert FakeSession.runs == [(0.1, 1), (0.3, 1), (0.3, 2)]
    assert output.count("dds11t load") == 2
    assert (tmp_path / "fake.log").read_text() == output


def test_the_settling_is_doubled_a_counted_number_of_times(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "Session", FakeSession)
    FakeSession.runs, FakeSession.needed = [], {0.3: 2 ** spice.SETTLE_TRIES}
    output, _, _ = spice.run_sweep("ngspice", sweep_deck((0.3,)), tmp_path, 2, 330, VDD)
    assert FakeSession.runs == [(0.3, 2 ** attempt) for attempt in range(spice.SETTLE_TRIES)]
    # the last try is handed on to be judged, and the judge finds it unsettled
    assert f"final_rise = {VDD - 0.01}" in output


def test_a_session_that_prints_no_counts_fails():
    deck = Deck("echo", "INV_X1", "INV_X1 echo", "* echo\n.end\n", ())
    with pytest.raises(CharError, match="INV_X1 echo, run 1"):
        spice.counted_runs("no counts here\n", "INV_X1 echo, run 1", 1)
    with pytest.raises(CharError, match="counts of 0 runs, expected 1"):
        spice.counted_runs("", deck.label, 1)
