import argparse
import json
import math
import sys
from pathlib import Path

from char.spice import CharError, Count

# One netlist load in transient iterations of the same devices: the CPU that a reset added to twenty
# runs of DFFRN_X1's setup trial deck, over ngspice's own transient time per iteration.
LOAD_COST = 330

# The count of typ_1p20V_25C before the cut (make lib at commit 6b1c30e, 2026-12-21, twice), which
# the three corners together may not exceed.
BASELINE = 207791967

FIELDS = ("runs", "loads", "iterations", "accepted", "rejected", "cost", "seconds")


def summary(corner, load_cost, cells, devices, counts, decks, searches, jobs, wall):
    """The cost file of one corner: each cell's count with its parts, and the corner's sum."""
    total, per_cell = Count(), {}
    for cell in cells:
        whole = Count()
        for part in counts[cell].values():
            whole.add(part)
        per_cell[cell] = {"transistors": devices[cell], **whole.as_dict(),
                          "parts": {name: part.as_dict() for name, part in counts[cell].items()}}
        total.add(whole)
    return {"corner": corner, "load_cost": load_cost, "decks": decks, "searches": searches, "jobs": jobs,
            "wall": round(wall, 1), "cells": per_cell, "total": total.as_dict()}


def costliest(cost):
    """The cell with the largest count, the first in the file on a tie."""
    cells = cost["cells"]
    if not cells:
        raise CharError(f"{cost['corner']}: no cell in the cost file")
    return max(cells, key=lambda name: cells[name]["cost"])


def report_lines(cost):
    lines = []
    for name, cell in cost["cells"].items():
        searching = cell["parts"]["searches"]
        lines.append(f"{name}: {cell['runs']} runs, {cell['loads']} loads, {cell['iterations']} iterations, "
                     f"cost {cell['cost']} ({cell['transistors']} transistors), ngspice CPU {cell['seconds']:.1f} s"
                     + (f", of which constraint searches cost {searching['cost']} in {searching['runs']} runs"
                        if searching["runs"] else ""))
    total = cost["total"]
    lines.append(f"{cost['corner']}: {total['runs']} runs, {total['loads']} loads, {total['iterations']} iterations, "
                 f"cost {total['cost']} at L = {cost['load_cost']}; ngspice CPU {total['seconds']:.1f} s "
                 f"({total['seconds'] / 60:.2f} CPU-minutes), wall {cost['wall']:.1f} s on {cost['jobs']} workers; "
                 f"costliest cell {costliest(cost)}")
    return lines


def count_field(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise CharError(f"{where} is {value!r}, not a count")
    return value


def read(path):
    """A cost file, every count checked; the corner's sum must equal the sum of its cells."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"missing cost file {path}")
    try:
        cost = json.loads(path.read_text())
        corner, cells, total = cost["corner"], cost["cells"], cost["total"]
        load_cost = cost["load_cost"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise CharError(f"{path} does not parse as a cost file: {error}") from None
    if not isinstance(cells, dict) or not cells:
        raise CharError(f"{path}: no cell")
    count_field(load_cost, f"{path}: load_cost")
    sums = dict.fromkeys(FIELDS[:-1], 0)
    for name, cell in cells.items():
        for field in FIELDS[:-1]:
            sums[field] += count_field(cell.get(field) if isinstance(cell, dict) else None, f"{path}: {name} {field}")
    for field in FIELDS[:-1]:
        if count_field(total.get(field) if isinstance(total, dict) else None, f"{path}: total {field}") != sums[field]:
            raise CharError(f"{path}: total {field} {total[field]} is not the sum of the cells, {sums[field]}")
    seconds = total.get("seconds")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds):
        raise CharError(f"{path}: total seconds is {seconds!r}, not a number")
    return cost


def within_budget(costs, baseline):
    """Whether the corners' counts together are at most the baseline."""
    count_field(baseline, "the baseline")
    if not baseline:
        raise CharError("no baseline count is set")
    return sum(cost["total"]["cost"] for cost in costs) <= baseline


def budget_lines(costs, baseline):
    lines = [f"{cost['corner']}: cost {cost['total']['cost']} in {cost['total']['runs']} runs and "
             f"{cost['total']['loads']} loads, ngspice CPU {cost['total']['seconds'] / 60:.2f} CPU-minutes, "
             f"costliest cell {costliest(cost)}" for cost in costs]
    total = sum(cost["total"]["cost"] for cost in costs)
    verdict = "within" if within_budget(costs, baseline) else "over"
    lines.append(f"corners together: cost {total}, {total / baseline:.3f} of the baseline {baseline}: {verdict} budget")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.cost")
    parser.add_argument("--baseline", type=int, default=BASELINE)
    parser.add_argument("files", nargs="+", type=Path, metavar="CORNER_cost.json")
    options = parser.parse_args(argv)
    try:
        costs = [read(path) for path in options.files]
        corners = [cost["corner"] for cost in costs]
        if len(set(corners)) != len(corners):
            raise CharError(f"a corner is given twice: {' '.join(corners)}")
        for line in budget_lines(costs, options.baseline):
            print(line)
    except CharError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
