import copy
import json

import pytest

from char import accuracy
from char.spice import CharError

SLEWS = [0.6408, 1.263]
LOADS = [0.18, 0.3]


def results(delay=1.0, energy=(0.03, 0.01), capacitance=0.002, hold=0.05):
    """A gate and a flop on a 2 x 2 grid, every entry of a table alike."""
    table = lambda value: [[value] * len(LOADS) for _ in SLEWS]  # noqa: E731
    gate = {"name": "INV_X1", "pins": [{"name": "A", "rise_capacitance": capacitance}],
            "leakage": [{"when": "A", "value": 10.0}],
            "arcs": [{"input": "A", "output": "Y", "when": None, "cell_rise": table(delay), "cell_fall": table(delay),
                      "rise_power": table(energy[0]), "fall_power": table(energy[1])}]}
    flop = {"name": "DFFRN_X1", "pins": [], "leakage": [], "arcs": [], "pin_power": [],
            "constraints": [{"pin": "D", "related": "CLK", "type": "hold_rising",
                             "rise_constraint": [[hold] * 4 for _ in range(4)]}]}
    return {"slews": SLEWS, "loads": LOADS, "cells": [gate, flop]}


def compared(tmp_path, baseline, cut, reference=None):
    paths = []
    for name, data in (("reference", reference or results()), ("baseline", baseline), ("cut", cut)):
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(data))
        paths.append(path)
    sample_cells, sample = accuracy.load(paths[0])
    sample["cells"] = sample_cells
    return accuracy.compare(*[accuracy.points(*accuracy.load(path), sample) for path in paths])


# Each case: the figure, the reference value, the baseline's value and the bar beyond it.
BARS = [
    ("delay", 1.0, 1.002, 0.01),            # 1% of 1 ns
    ("energy", 0.03, 0.0302, 0.0008),       # 2% of the 0.04 pJ cycle, rise 0.03 and fall 0.01
    ("hold", 0.05, 0.051, 0.002),
]


def figure(name, value):
    return {name: (value, 0.01)} if name == "energy" else {name: value}


@pytest.mark.parametrize("name, reference, base, bar", BARS)
@pytest.mark.parametrize("sign", [1, -1])
def test_a_point_just_inside_the_bar_passes_and_just_past_it_fails(tmp_path, name, reference, base, bar, sign):
    baseline = results(**figure(name, base))
    for margin, missed in ((0.95, False), (1.05, True)):
        cut = results(**figure(name, reference + sign * (abs(base - reference) + margin * bar)))
        _, found = compared(tmp_path, baseline, cut)
        assert bool(found) == missed, (margin, found)


def test_pin_capacitance_is_held_to_the_reference_alone(tmp_path):
    _, found = compared(tmp_path, results(capacitance=0.0021), results(capacitance=0.0020198))
    assert found == []
    _, found = compared(tmp_path, results(capacitance=0.0020), results(capacitance=0.0020202))
    assert len(found) == 1 and "rise_capacitance" in found[0]


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_distance_of_a_kind_is_kept_in_either_order(tmp_path, order):
    cut = results()
    values = [1.004, 1.009][::order]
    for row, value in enumerate(values):
        for key in ("cell_rise", "cell_fall"):
            cut["cells"][0]["arcs"][0][key][row] = [value, value]
    largest, _ = compared(tmp_path, results(), cut)
    assert largest["delay"][1] == pytest.approx(0.009)


def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(CharError, match="missing results"):
        accuracy.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"cells\": [")
    with pytest.raises(CharError, match="does not parse"):
        accuracy.load(garbled)
    cut = results()
    cut["cells"][0]["arcs"][0]["cell_rise"][0][0] = "1.0"
    with pytest.raises(CharError, match="is not a number"):
        compared(tmp_path, results(), cut)
    cut = copy.deepcopy(results())
    cut["cells"][0]["arcs"] = []
    with pytest.raises(CharError, match="no arc A->Y"):
        compared(tmp_path, results(), cut)
    assert accuracy.main(["--reference", str(tmp_path / "none.json"), "--baseline", str(garbled),
                          "--cut", str(garbled)]) == 1
