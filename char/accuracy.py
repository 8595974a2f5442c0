import argparse
import json
import sys
from pathlib import Path

from char.spice import CharError

# BARS
DELAY_SHARE = 0.01                 # of the reference, or DELAY_FLOOR if larger
DELAY_FLOOR = 0.001                # ns
CONSTRAINT_BAR = 0.002             # ns
ENERGY_SHARE = 0.02                # of the point's cycle energy
FIXED_SHARE = 0.01                 # of the reference, pin capacitance and leakage

KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
         "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy"}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"missing results {path}")
    try:
        results = json.loads(path.read_text())
        return {cell["name"]: cell for cell in results["cells"]}, results
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise CharError(f"{path} does not parse as characterisation results: {error}") from None


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharError(f"{where}: {value!r} is not a number")
    return float(value)


def index_of(axis, value, where):
    for index, entry in enumerate(axis):
        if abs(entry - value) <= 1e-9:
            return index
    raise CharError(f"{where}: {value:g} is not on the grid {axis}")


def points(cells, results, sample):
    """Every figure of the sample as {(cell, kind, name): (value, cycle energy or None)}."""
    slews, loads = results["slews"], results["loads"]
    found = {}
    for name, reference in sample["cells"].items():
        if name not in cells:
            raise CharError(f"{name} is not in the results")
        cell = cells[name]
        for arc_index, arc in enumerate(reference.get("arcs", [])):
            mine = next((item for item in cell["arcs"] if all(item.get(key) == arc.get(key) for key in
                                                              ("input", "output", "when", "type"))), None)
            if mine is None:
                raise CharError(f"{name}: no arc {arc['input']}->{arc['output']} when {arc.get('when')}")
            for slew in sample["slews"]:
                for load in sample["loads"]:
                    row, column = index_of(slews, slew, name), index_of(loads, load, name)
                    where = f"{name} {arc['input']}->{arc['output']}" + (f" when {arc['when']}" if arc.get("when")
                                                                         else "") + f" slew {slew:g} load {load:g}"
                    cycle = sum(number(mine[key][row][column], where) for key in ("rise_power", "fall_power")
                                if key in mine)
                    for key in KINDS:
                        if key in mine:
                            found[(name, key, where)] = (number(mine[key][row][column], where), cycle)
        for entry in reference.get("pin_power", []):
            mine = next((item for item in cell["pin_power"] if (item["pin"], item["when"]) ==
                         (entry["pin"], entry["when"])), None)
            if mine is None:
                raise CharError(f"{name}: no internal power of {entry['pin']} when {entry['when']}")
            for slew in sample["slews"]:
                row = index_of(slews, slew, name)
                where = f"{name} {entry['pin']} power when {entry['when']} slew {slew:g}"
                cycle = number(mine["rise_power"][row], where) + number(mine["fall_power"][row], where)
                for key in ("rise_power", "fall_power"):
                    found[(name, key, where)] = (number(mine[key][row], where), cycle)
        for entry in reference.get("constraints", []):
            mine = next((item for item in cell["constraints"] if (item["pin"], item["related"], item["type"]) ==
                         (entry["pin"], entry["related"], entry["type"])), None)
            if mine is None:
                raise CharError(f"{name}: no {entry['type']} of {entry['pin']}")
            for key in ("rise_constraint", "fall_constraint"):
                if key not in entry:
                    continue
                kind = "pulse width" if entry["type"] == "min_pulse_width" else "constraint"
                for row, line in enumerate(mine[key]):
                    for column, value in enumerate(line if isinstance(line, list) else [line]):
                        where = f"{name} {entry['type']} {key} of {entry['pin']} at [{row}][{column}]"
                        found[(name, kind, where)] = (number(value, where), None)
        for pin in reference.get("pins", []):
            mine = next((item for item in cell["pins"] if item["name"] == pin["name"]), None)
            for key in ("rise_capacitance", "fall_capacitance"):
                if key in pin:
                    where = f"{name} {pin['name']} {key}"
                    found[(name, "capacitance", where)] = (number((mine or {}).get(key), where), None)
        for entry in reference.get("leakage", []):
            mine = next((item for item in cell["leakage"] if item["when"] == entry["when"]), None)
            where = f"{name} leakage when {entry['when']}"
            found[(name, "leakage", where)] = (number((mine or {}).get("value"), where), None)
    return found


def kind_of(key):
    return KINDS.get(key, key)


def allowed(kind, reference, cycle):
    """The bar of one point beyond the baseline's own distance from the reference."""
    if kind in ("delay", "transition"):
        return max(DELAY_SHARE * abs(reference), DELAY_FLOOR)
    if kind in ("constraint", "pulse width"):
        return CONSTRAINT_BAR
    if kind == "energy":
        return ENERGY_SHARE * abs(cycle)
    return FIXED_SHARE * abs(reference)


def compare(reference, baseline, cut):
    """Each point's distances from the reference, the largest of each kind, and the misses past the bar."""
    largest, misses = {}, []
    for key, (value, cycle) in reference.items():
        if key not in baseline or key not in cut:
            raise CharError(f"{key[2]} {key[1]}: missing from the {'baseline' if key not in baseline else 'cut'}")
        kind = kind_of(key[1])
        base = abs(baseline[key][0] - value)
        mine = abs(cut[key][0] - value)
        fixed = kind in ("capacitance", "leakage")
        bar = allowed(kind, value, cycle)
        limit = bar if fixed else base + bar
        if mine > limit * (1 + 1e-9):
            misses.append(f"{key[2]} {key[1]}: cut {cut[key][0]:.6g}, baseline {baseline[key][0]:.6g}, "
                          f"reference {value:.6g}, {mine:.4g} from it against {limit:.4g} allowed")
        scale = abs(cycle) if kind == "energy" else abs(value) if kind in ("capacitance", "leakage") else 1.0
        entry = largest.setdefault(kind, [0.0, 0.0])
        entry[0] = max(entry[0], base / scale if scale else base)
        entry[1] = max(entry[1], mine / scale if scale else mine)
    return largest, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.accuracy")
    parser.add_argument("--reference", type=Path, required=True, help="results of the sample at the fine step")
    parser.add_argument("--baseline", type=Path, required=True)
    parser.add_argument("--cut", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        sample_cells, sample = load(options.reference)
        sample["cells"] = sample_cells
        figures = [points(*load(path), sample) for path in (options.reference, options.baseline, options.cut)]
        largest, misses = compare(*figures)
    except CharError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    units = {"delay": "ns", "transition": "ns", "constraint": "ns", "pulse width": "ns",
             "energy": "of the cycle energy", "capacitance": "of the reference", "leakage": "of the reference"}
    print("| figure | baseline to reference | cut to reference |")
    print("| --- | --- | --- |")
    for kind, (base, mine) in largest.items():
        share = units[kind].startswith("of")
        print(f"| {kind} | {base * 100:.2f}% | {mine * 100:.2f}% |" if share else
              f"| {kind} | {base * 1e3:.2f} ps | {mine * 1e3:.2f} ps |")
    print(f"{len(misses)} points past the bar")
    for miss in misses:
        print(f"miss: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
