import argparse
import itertools
import json
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.types import parse_boolean_function

from char import cost, sequential
from char.liberty import LibertyError, write_library
from char.spice import (DELAY_LEVEL, LEAD, OUTPUT_EDGE, OUTPUT_EDGE_PER_PF, SETTLE_FLOOR, SETTLE_PER_PF, SETTLE_RAMPS,
                        SETTLE_TOLERANCE, SLEW_HIGH, SLEW_LOW, STEPS_PER_EDGE, STOP_OFFSET, CharError, Corner, Count,
                        Deck, counted, deck_head, find_ngspice, finite, instance, load_value,
                        ngspice_problems, node, number, output_edge, positive, prepare_workers, pwl, ramp,
                        read_measures, rounded, run_counted, run_sweep, run_tasks, split_loads, timed,
                        transistors)

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = "dds11t"
SUPPLIES = ("VDD", "VSS")
CELLS_FILE = ROOT / "char/cells.toml"
NETLIST_DIR = ROOT / "build/extracted"
LEF_DIR = ROOT / "lef"
RUN_DIR = ROOT / "build/char"


CORNERS = {corner.name: corner for corner in (
    Corner("typ_1p20V_25C", "tt", "mos_tt", 1.2, 25),
    Corner("slow_1p08V_125C", "ss", "mos_ss", 1.08, 125),
    Corner("fast_1p32V_m40C", "ff", "mos_ff", 1.32, -40),
)}

# GRID
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)     # ns, 20% to 80%
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)           # pF
CAPACITANCE_POINT = (0.0966, 0.0234)                               # slew ns, load pF

EDGES = ("rise", "fall")           # input edges in the order of the transient
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
RISE_GROUP = ("cell_rise", "rise_transition", "rise_power")
FALL_GROUP = ("cell_fall", "fall_transition", "fall_power")


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple                   # as on the .subckt line, supplies included
    inputs: tuple
    outputs: tuple
    functions: dict                # output to its Liberty function text
    area: float                    # um2
    drive: float = 1.0             # output strength over an X1 cell's, which shortens the step limit


@dataclass(frozen=True)
class Sensitisation:
    output: str
    input: str
    side: tuple                    # (name, level) of the other inputs, in port order
    sense: str                     # positive_unate or negative_unate


# CELLS
def load_cells_table(path):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"missing cell table {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None


def subckt_ports(text, name, source):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(name)}[ \t]+([^\n]*)$", joined, re.I | re.M)
    if not match:
        raise CharError(f"{source} holds no .subckt {name}")
    if not re.search(r"^[ \t]*\.ends\b", joined[match.end():], re.I | re.M):
        raise CharError(f"{source}: .subckt {name} has no .ends")
    return tuple(port.upper() for port in match.group(1).split())


def read_netlist(directory, name):
    path = Path(directory) / f"{name}.spice"
    if not path.is_file():
        raise CharError(f"missing netlist {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CharError(f"{path} is not a text netlist") from None
    return text, subckt_ports(text, name, path)


def read_area(directory, name):
    path = Path(directory) / f"{name}.lef"
    if not path.is_file():
        raise CharError(f"missing LEF {path}")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      path.read_text(), re.M | re.S)
    if not macro:
        raise CharError(f"{path} holds no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise CharError(f"{path}: MACRO {name} has no SIZE line")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise CharError(f"{path}: SIZE line does not parse: {size.group(0).strip()}") from None
    if not (width > 0 and height > 0):
        raise CharError(f"{path}: SIZE {width:g} BY {height:g} is not a positive size")
    return round(width * height, 4)


def parse_function(text, inputs, where):
    try:
        function = parse_boolean_function(text)
    except Exception as error:
        raise CharError(f"{where}: function {text!r} does not parse: {str(error).splitlines()[0]}") from None
    named = sorted(symbol.name for symbol in function.free_symbols)
    if named and not inputs:
        raise CharError(f"{where}: function {text!r} names {', '.join(named)}, but a cell without inputs "
                        f"takes a constant 0 or 1")
    unknown = [symbol for symbol in named if symbol not in inputs]
    if unknown:
        raise CharError(f"{where}: function {text!r} uses {', '.join(unknown)}, which are not inputs")
    return function


def evaluate(function, levels):
    return bool(function.xreplace({symbol: bool(levels[symbol.name]) for symbol in function.free_symbols}))


def load_cell(name, table, netlist_dir, lef_dir):
    if name not in table:
        raise CharError(f"{name} is not in the cell table")
    entry = table[name]
    ports = tuple(port.upper() for port in entry.get("ports", ()))
    if "clock" in entry:
        text, found = read_netlist(netlist_dir, name)
        if found != ports:
            raise CharError(f"{name}: the netlist has ports {' '.join(found)}, the cell table {' '.join(ports)}")
        return sequential.sequential_cell(name, entry, ports, read_area(lef_dir, name)), text
    functions = {output.upper(): text for output, text in entry.get("functions", {}).items()}
    if not functions or any(output not in ports for output in functions):
        raise CharError(f"{name}: the cell table needs ports and a function for each output")
    if any(supply not in ports for supply in SUPPLIES):
        raise CharError(f"{name}: the cell table lists no {' and '.join(SUPPLIES)} port")

    outputs = tuple(port for port in ports if port in functions)
    inputs = tuple(port for port in ports if port not in functions and port not in SUPPLIES)
    for output in outputs:
        function = parse_function(functions[output], inputs, f"{name} {output}")
        if inputs and len({evaluate(function, dict(zip(inputs, levels))) for levels in states(inputs)}) == 1:
            raise CharError(f"{name} {output}: function {functions[output]!r} is constant, which only a cell "
                            f"without inputs may have")

    drive = entry.get("drive", 1.0)
    if isinstance(drive, bool) or not isinstance(drive, (int, float)) or not drive >= 1:
        raise CharError(f"{name}: drive {drive!r} is not a number of at least 1")

    text, found = read_netlist(netlist_dir, name)
    if found != ports:
        raise CharError(f"{name}: the netlist has ports {' '.join(found)}, the cell table {' '.join(ports)}")
    return Cell(name, ports, inputs, outputs, functions, read_area(lef_dir, name), float(drive)), text


# ARCS
def states(names):
    """Level tuples in binary counting order, the first name most significant."""
    return list(itertools.product((0, 1), repeat=len(names)))


def condition(pairs):
    return "&".join(name if level else f"!{name}" for name, level in pairs) or None


def sensitisations(cell, output, pin):
    function = parse_function(cell.functions[output], cell.inputs, f"{cell.name} {output}")
    side = [name for name in cell.inputs if name != pin]
    found = []
    for levels in states(side):
        assignment = dict(zip(side, levels))
        low = evaluate(function, {**assignment, pin: 0})
        high = evaluate(function, {**assignment, pin: 1})
        if low != high:
            sense = "positive_unate" if high else "negative_unate"
            found.append(Sensitisation(output, pin, tuple(zip(side, levels)), sense))
    return found


def arc_label(cell_name, sensitisation):
    when = condition(sensitisation.side)
    return f"{cell_name} {sensitisation.input}->{sensitisation.output}" + (f" when {when}" if when else "")


def slowest_state(points):
    """Merge one grid point of several side states: the larger cell_rise gives the rise group and
    the larger cell_fall the fall group, the first state on a tie."""
    rise = max(points, key=lambda point: point["cell_rise"])
    fall = max(points, key=lambda point: point["cell_fall"])
    return {**{key: rise[key] for key in RISE_GROUP}, **{key: fall[key] for key in FALL_GROUP}}


# DECKS


def transition_deck(cell, corner, sensitisation, slew, loads):
    vdd = corner.vdd
    pin, output = node(sensitisation.input), node(sensitisation.output)
    rising_output = {"rise": sensitisation.sense == "positive_unate",
                     "fall": sensitisation.sense == "negative_unate"}
    starts = {"rise": "t0", "fall": "t1"}
    ends = {"rise": "t1", "fall": "t2"}
    label = f"{arc_label(cell.name, sensitisation)}, slew {slew:g} ns"
    source = f"VIN_{sensitisation.input}"

    # The input's corners and the load are altered before each run.
    lines = deck_head(cell, corner, label)
    lines += [f"{source} {pin} 0 pwl(0 0 1e-9 0 2e-9 {number(vdd)} 3e-9 {number(vdd)} 4e-9 0)"]
    lines += [f"VIN_{name} {node(name)} 0 {number(vdd) if level else 0}" for name, level in sensitisation.side]
    lines += [instance(cell), f"VLOAD {output} {output}_load 0", f"CLOAD {output}_load 0 {load_value(loads[0])}",
              ".end"]

    measures, bodies = [], []

    def measure(name, body):
        bodies.append(f"meas tran {name} {body}")
        measures.append(name)

    levels = {name: number(fraction * vdd) for name, fraction in
              (("delay", DELAY_LEVEL), ("low", SLEW_LOW), ("high", SLEW_HIGH))}
    finals = []
    for edge in EDGES:
        start, end = f"{{{starts[edge]}}}", f"{{{ends[edge]}}}"
        direction = "rise" if rising_output[edge] else "fall"
        first, second = ("low", "high") if rising_output[edge] else ("high", "low")
        measure(f"delay_{edge}", f"trig v({pin}) val={levels['delay']} td={start} {edge}=1 "
                                 f"targ v({output}) val={levels['delay']} td={start} {direction}=1")
        measure(f"transition_{edge}", f"trig v({output}) val={levels[first]} td={start} {direction}=1 "
                                      f"targ v({output}) val={levels[second]} td={start} {direction}=1")
        measure(f"supply_{edge}", f"integ i(VVDD) from={start} to={end}")
        measure(f"load_{edge}", f"integ i(VLOAD) from={start} to={end}")
        measure(f"source_{edge}", f"integ i({source}) from={start} to={end}")
        measure(f"final_{edge}", f"find v({output}) at={end}")
        finals.append((f"final_{edge}", vdd if rising_output[edge] else 0.0))

    # Each edge is followed by a share of its ramp and a settling time that grows with the load over
    # the drive, doubled on each run again of a load whose output has not settled. The step limit is a
    # tenth of the output edge: the edge expected from the load, or the least that the load before
    # gave if that is longer, since an edge only slows with more load. ngspice's error control lets a
    # fast output edge inside a slow input ramp pass in one or two steps, so the limit holds throughout.
    def sweep(load, stretch, previous):
        rise_time = ramp(slew) * 1e-9
        settle = (SETTLE_RAMPS * ramp(slew) + stretch * (SETTLE_PER_PF * load / cell.drive + SETTLE_FLOOR)) * 1e-9
        edge = (OUTPUT_EDGE + OUTPUT_EDGE_PER_PF / cell.drive * load) * 1e-9
        step = max(edge, output_edge(previous)) / STEPS_PER_EDGE
        times = [LEAD * 1e-9]
        times += [times[0] + rise_time + settle, times[0] + 2 * (rise_time + settle)]
        points = [(0, 0), (times[0], 0), (times[0] + rise_time, vdd), (times[1], vdd), (times[1] + rise_time, 0)]

        # The run stops one step and a fraction past the fall's window, off the grid of whole steps after
        # the last input corner. ngspice-45 aborts with "Timestep too small" when a full step lands a
        # rounding error short of the stop time, which round decimal times otherwise give for some loads.
        stop = times[2] + (1 + STOP_OFFSET) * step
        before = [f"alter CLOAD = {load_value(load)}", pwl(source, points)]
        return (before, f"tran {number(step)} {number(stop)} 0 {number(step)}",
                [timed(body, times) for body in bodies], finals)

    side = "".join(f"{name}{level}" for name, level in sensitisation.side) or "none"
    slew_name = number(slew).replace(".", "p")
    name = f"{cell.name}_{sensitisation.output}_{sensitisation.input}_{side}_s{slew_name}"
    return Deck(name, cell.name, label, "\n".join(lines) + "\n", tuple(measures), tuple(loads),
                sensitisation, slew, sweep=sweep)


def leakage_deck(cell, corner, levels):
    pairs = tuple(zip(cell.inputs, levels))
    when = condition(pairs)
    label = f"{cell.name} leakage" + (f" when {when}" if when else "")
    lines = deck_head(cell, corner, label)
    lines += [f"VIN_{name} {node(name)} 0 {number(corner.vdd) if level else 0}" for name, level in pairs]
    # The inputs held high feed gate leakage that is about as large as the cell's own, so every
    # source counts.
    power = " + ".join([f"i(VVDD) * {number(corner.vdd)}"] +
                       [f"i(VIN_{name}) * {number(corner.vdd)}" for name, level in pairs if level])
    lines += [instance(cell), "", ".control", "set num_threads=1", "set numdgt=10", *counted("op"),
              f"let leakage = -({power})", "print leakage", ".endc", ".end"]
    bits = "".join(str(level) for level in levels)
    name = f"{cell.name}_leakage" + (f"_{bits}" if bits else "")
    return Deck(name, cell.name, label, "\n".join(lines) + "\n", ("leakage",), state=tuple(levels))


def run_one(ngspice, deck, folder, devices, load_cost, vdd):
    """A swept deck in a session, or a deck of one counted run in batch mode; output, exit code and Count."""
    if deck.sweep:
        return run_sweep(ngspice, deck, folder, devices, load_cost, vdd)
    return run_counted(ngspice, deck, folder, devices, load_cost)


def simulated(axis, point):
    return tuple(sorted(set(axis) | {point}))


def cell_decks(cell, corner, slews, loads):
    decks = []
    for output in cell.outputs:
        for pin in cell.inputs:
            for sensitisation in sensitisations(cell, output, pin):
                decks += [transition_deck(cell, corner, sensitisation, slew, loads) for slew in slews]
    decks += [leakage_deck(cell, corner, levels) for levels in states(cell.inputs)]
    return decks


# NGSPICE


# READING


# JUDGING


def judge_point(values, windows, sensitisation, vdd, leakage):
    """Table entries of one grid point from its measures. leakage holds the leakage power in pW of
    the input state after each input edge."""
    output, pin = sensitisation.output, sensitisation.input
    rising_output = {"rise": sensitisation.sense == "positive_unate",
                     "fall": sensitisation.sense == "negative_unate"}
    point = {}
    for edge in EDGES:
        rises = rising_output[edge]
        after = f"after the {EDGE_WORDS[edge]} edge of {pin}"
        if values[f"transition_{edge}"] is None or values[f"delay_{edge}"] is None:
            raise CharError(f"{output} does not switch {after} (no crossing of {SLEW_LOW:.0%}, "
                            f"{DELAY_LEVEL:.0%} and {SLEW_HIGH:.0%} of VDD)")
        for name in (f"supply_{edge}", f"load_{edge}", f"source_{edge}", f"final_{edge}"):
            if values[name] is None:
                raise CharError(f".meas {name} failed")

        rail = vdd if rises else 0.0
        final = values[f"final_{edge}"]
        if abs(final - rail) > SETTLE_TOLERANCE * vdd:
            raise CharError(f"{output} is at {final:.6g} V when the window {after} closes, more than "
                            f"{SETTLE_TOLERANCE:.1%} of VDD from its rail")

        window = windows.get(f"supply_{edge}")
        if window is None:
            raise CharError(f".meas supply_{edge} printed no window")
        supply = -values[f"supply_{edge}"]
        delivered = values[f"load_{edge}"] if rises else 0.0
        energy = (vdd * (supply - delivered) - leakage[edge] * 1e-12 * window) * 1e12

        kind = "rise" if rises else "fall"
        point[f"cell_{kind}"] = positive(f"cell_{kind}", values[f"delay_{edge}"] * 1e9, "ns")
        point[f"{kind}_transition"] = positive(f"{kind}_transition", values[f"transition_{edge}"] * 1e9, "ns")
        point[f"{kind}_power"] = finite(f"{kind}_power", energy, "pJ")

    # An edge may hand charge back to VDD through the gate and wiring capacitance of the input, so
    # only the energy of the whole input cycle must be positive.
    positive("rise_power plus fall_power", point["rise_power"] + point["fall_power"], "pJ")
    point["rise_capacitance"] = positive(f"rise_capacitance of {pin}", -values["source_rise"] / vdd * 1e12, "pF")
    point["fall_capacitance"] = positive(f"fall_capacitance of {pin}", values["source_fall"] / vdd * 1e12, "pF")
    return point


def state_after(cell, sensitisation, edge):
    levels = {sensitisation.input: int(edge == "rise"), **dict(sensitisation.side)}
    return tuple(levels[name] for name in cell.inputs)


def judge_transition_deck(deck, output, returncode, vdd, leakage):
    """Grid points of one deck by load, or the first failure as a message."""
    sensitisation = deck.sensitisation
    problems = ngspice_problems(output, returncode)

    try:
        pieces = split_loads(output, deck.loads)
    except CharError as error:
        return None, f"{deck.label}: " + "; ".join(problems + [str(error)])

    points = {}
    for load, piece in zip(deck.loads, pieces):
        where = f"{deck.label}, load {load:g} pF"
        piece_problems = ngspice_problems(piece, 0)
        try:
            values, windows = read_measures(piece, deck.measures)
            if piece_problems:
                raise CharError("; ".join(piece_problems))
            points[load] = judge_point(values, windows, sensitisation, vdd, leakage)
        except CharError as error:
            return None, f"{where}: " + "; ".join([str(error)] + [p for p in problems if p not in str(error)])
    if problems:
        return None, f"{deck.label}: " + "; ".join(problems)
    return points, None


def judge_leakage_deck(deck, output, returncode):
    problems = ngspice_problems(output, returncode)
    try:
        if problems:
            raise CharError("; ".join(problems))
        values, _ = read_measures(output, deck.measures)
        if values["leakage"] is None:
            raise CharError("no leakage printed")
        return positive("leakage", values["leakage"] * 1e12, "pW"), None
    except CharError as error:
        return None, f"{deck.label}: {error}"


# RESULTS


def table(points, slews, loads, key):
    return [[rounded(points[(slew, load)][key]) for load in loads] for slew in slews]


def cell_result(cell, decks, judged, leakages, slews, loads):
    per_state = {}                 # (output, input, side) to {(slew, load): point}
    for deck in decks:
        if deck.sensitisation is None:
            continue
        key = (deck.sensitisation.output, deck.sensitisation.input, deck.sensitisation.side)
        per_state.setdefault(key, {}).update({(deck.slew, load): point for load, point in judged[deck.name].items()})

    pins = []
    for port in cell.ports:
        if port in cell.outputs:
            pins.append({"name": port, "direction": "output", "function": cell.functions[port]})
        elif port in cell.inputs:
            sides = {}
            for (output, pin, side), points in per_state.items():
                if pin == port:
                    sides.setdefault(side, []).append(points[CAPACITANCE_POINT])
            if not sides:
                raise CharError(f"{cell.name}: input {port} drives no output")
            entry = {"name": port, "direction": "input"}
            for key in ("rise_capacitance", "fall_capacitance"):
                means = [sum(point[key] for point in group) / len(group) for group in sides.values()]
                entry[key] = rounded(sum(means) / len(means))
            pins.append(entry)

    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            found = sensitisations(cell, output, pin)
            if not found:
                continue
            senses = {sensitisation.sense for sensitisation in found}
            if len(senses) == 1:
                merged = {grid: slowest_state([per_state[(output, pin, s.side)][grid] for s in found])
                          for grid in itertools.product(slews, loads)}
                groups = [(None, found[0].sense, merged)]
            else:
                groups = [(condition(s.side), s.sense, per_state[(output, pin, s.side)]) for s in found]
            for when, sense, points in groups:
                arc = {"output": output, "input": pin, "sense": sense, "when": when}
                arc.update({key: table(points, slews, loads, key) for key in RISE_GROUP + FALL_GROUP})
                arcs.append(arc)

    leakage = [{"when": condition(tuple(zip(cell.inputs, levels))), "value": rounded(leakages[levels])}
               for levels in states(cell.inputs)]
    return {"name": cell.name, "area": cell.area, "pins": pins, "leakage": leakage, "arcs": arcs}


def characterise(names, corner_name, jobs, run_dir, slews=SLEWS, loads=LOADS, cells_file=CELLS_FILE,
                 netlist_dir=NETLIST_DIR, lef_dir=LEF_DIR, report=print,
                 constraint_slews=sequential.CONSTRAINT_SLEWS, cost_file=None, load_cost=cost.LOAD_COST):
    corner = CORNERS.get(corner_name)
    if corner is None:
        raise CharError(f"unknown corner {corner_name}; known: {', '.join(CORNERS)}")
    if not names:
        raise CharError("no cell named")
    for axis, values in (("slews", slews), ("loads", loads), ("constraint slews", constraint_slews)):
        if not values or any(not (value > 0) for value in values) or list(values) != sorted(set(values)):
            raise CharError(f"{axis} must be positive and rising: {values}")
    if jobs < 1:
        raise CharError(f"--jobs must be at least 1, not {jobs}")

    ngspice = find_ngspice()
    table_entries = load_cells_table(cells_file)
    cells, netlists, devices = [], {}, {}
    for name in names:
        cell, text = load_cell(name, table_entries, netlist_dir, lef_dir)
        cells.append(cell)
        netlists[name] = text
        devices[name] = transistors(text, f"{name}.spice")

    simulated_slews = simulated(slews, CAPACITANCE_POINT[0])
    simulated_loads = simulated(loads, CAPACITANCE_POINT[1])
    flops = [cell for cell in cells if isinstance(cell, sequential.SequentialCell)]
    gates = [cell for cell in cells if cell not in flops]
    decks = [deck for cell in gates for deck in cell_decks(cell, corner, simulated_slews, simulated_loads)]
    decks += [deck for cell in flops for deck in sequential.cell_decks(cell, corner, simulated_slews, simulated_loads)]
    searches = [("check", cell, check) for cell in flops for check in sequential.checks(cell)]
    searches += [("leakage", cell, state) for cell in flops for state in sequential.leakage_states(cell)]
    nets = {cell.name: sequential.internal_nets(netlists[cell.name], cell) for cell in flops}
    folders = prepare_workers(Path(run_dir) / corner.name, jobs, netlists)

    # The constraint searches are long chains of short runs, so they go to the pool first.
    def work(task, folder):
        try:
            if isinstance(task, Deck):
                return run_one(ngspice, task, folder, devices[task.cell], load_cost, corner.vdd)
            kind, cell, item = task
            if kind == "check":
                return sequential.run_check(ngspice, cell, corner, item, folder, devices[cell.name], load_cost,
                                            constraint_slews)
            return sequential.run_leakage(ngspice, cell, corner, item, folder, nets[cell.name], devices[cell.name],
                                          load_cost)
        except CharError as error:
            return error

    started = time.monotonic()
    done = run_tasks(work, searches + decks, folders)
    wall = time.monotonic() - started
    found, runs = done[:len(searches)], dict(zip((deck.name for deck in decks), done[len(searches):]))

    # COUNTS
    failures, counts = [], {cell.name: {"decks": Count(), "searches": Count(), "leakage": Count()} for cell in cells}
    for deck in decks:
        if isinstance(runs[deck.name], CharError):
            failures.append(str(runs[deck.name]))
            continue
        counts[deck.cell]["decks"].add(runs[deck.name][2])
    for (kind, cell, _), result in zip(searches, found):
        if isinstance(result, CharError):
            failures.append(str(result))
            continue
        counts[cell.name]["searches" if kind == "check" else "leakage"].add(result[1])
    summary = cost.summary(corner.name, load_cost, [cell.name for cell in cells], devices, counts, len(decks),
                           len(searches), jobs, wall)
    for line in cost.report_lines(summary):
        report(line)
    if cost_file:
        Path(cost_file).parent.mkdir(parents=True, exist_ok=True)
        Path(cost_file).write_text(json.dumps(summary, indent=1) + "\n")
    if failures:
        raise CharError("\n".join(failures))

    # Leakage first, since the energies take it off over each charge window.
    leakages, judged = {}, {}
    gate_decks = [deck for deck in decks if any(deck.cell == cell.name for cell in gates)]
    for deck in gate_decks:
        if deck.state is not None:
            value, failure = judge_leakage_deck(deck, *runs[deck.name][:2])
            leakages[(deck.cell, deck.state)] = value
            if failure:
                failures.append(failure)
    for deck in gate_decks:
        if deck.sensitisation is None:
            continue
        cell = next(cell for cell in cells if cell.name == deck.cell)
        leakage = {edge: leakages[(cell.name, state_after(cell, deck.sensitisation, edge))] for edge in EDGES}
        if None in leakage.values():
            continue
        points, failure = judge_transition_deck(deck, *runs[deck.name][:2], corner.vdd, leakage)
        judged[deck.name] = points
        if failure:
            failures.append(failure)
    flop_results = {}
    for cell in flops:
        own = [deck for deck in decks if deck.cell == cell.name]
        mine = [(kind, item, result[0]) for (kind, owner, item), result in zip(searches, found)
                if owner is cell and not isinstance(result, CharError)]
        if len(mine) != sum(owner is cell for _, owner, _ in searches):
            continue
        tables = [(item, value) for kind, item, value in mine if kind == "check"]
        states = {item: value for kind, item, value in mine if kind == "leakage"}
        result, problems = sequential.cell_result(cell, own, runs, tables, states, slews, loads,
                                                  CAPACITANCE_POINT[0], corner.vdd)
        flop_results[cell.name] = result
        failures += problems
    if failures:
        raise CharError("\n".join(failures))

    results = {
        "library": LIBRARY,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "slews": list(slews),
        "loads": list(loads),
        "cells": [],
    }
    if flops:
        results["constraint_slews"] = list(constraint_slews)
    for cell in cells:
        if cell in flops:
            results["cells"].append(flop_results[cell.name])
            continue
        own = [deck for deck in decks if deck.cell == cell.name]
        leakage = {deck.state: leakages[(cell.name, deck.state)] for deck in own if deck.state is not None}
        results["cells"].append(cell_result(cell, own, judged, leakage, slews, loads))
    return results


# MAIN
def axis(text):
    try:
        return tuple(float(value) for value in text.replace(",", " ").split())
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from None


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m char.characterise")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, help="Liberty file")
    parser.add_argument("--json", type=Path, help="results as JSON")
    parser.add_argument("--cost", type=Path, help="counts of the runs as JSON")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    parser.add_argument("--slews", type=axis, default=SLEWS, help="input slews in ns, comma separated")
    parser.add_argument("--loads", type=axis, default=LOADS, help="loads in pF, comma separated")
    parser.add_argument("--constraint-slews", type=axis, default=sequential.CONSTRAINT_SLEWS,
                        help="constraint grid in ns, comma separated")
    parser.add_argument("--cells-file", type=Path, default=CELLS_FILE)
    parser.add_argument("--netlists", type=Path, default=NETLIST_DIR, help="folder of CELL.spice")
    parser.add_argument("--lefs", type=Path, default=LEF_DIR, help="folder of CELL.lef")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    options = parser.parse_args(argv)
    if options.out is None and options.json is None:
        parser.error("give --out, --json or both")
    return options


def main(argv=None):
    options = arguments(argv)
    try:
        results = characterise(options.cells, options.corner, options.jobs, options.run_dir, options.slews,
                               options.loads, options.cells_file, options.netlists, options.lefs,
                               constraint_slews=options.constraint_slews, cost_file=options.cost)
        if options.json:
            options.json.parent.mkdir(parents=True, exist_ok=True)
            options.json.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
        if options.out:
            options.out.parent.mkdir(parents=True, exist_ok=True)
            try:
                write_library(results, options.out)
            except LibertyError as error:
                raise CharError(f"no Liberty written: {error}") from None
    except CharError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
