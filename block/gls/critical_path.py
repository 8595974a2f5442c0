import argparse
import dataclasses
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from liberty.parser import parse_liberty  # noqa: E402

from block.gls import sdf_icarus  # noqa: E402
from block.netlist import NetlistError, yosys_json  # noqa: E402
from char import sequential  # noqa: E402
from char.characterise import (CELLS_FILE, CORNERS, LEF_DIR, NETLIST_DIR, Cell, Sensitisation,  # noqa: E402
                               condition, evaluate, load_cell, load_cells_table, parse_function, run_one,
                               sensitisations, transition_deck)
from char.cost import LOAD_COST  # noqa: E402
from char.spice import (DELAY_LEVEL, LEAD, OUTPUT_EDGE, SETTLE_FLOOR, SLEW_HIGH, SLEW_LOW,  # noqa: E402
                        STEPS_PER_EDGE, STOP_OFFSET, CharError, Deck, deck_head, find_ngspice, ngspice_problems,
                        node, number, prepare_workers, ramp, read_measures, run_deck, run_tasks, split_loads,
                        transistors)

ROOT = Path(__file__).resolve().parents[2]
GLS = ROOT / "build/gls"
CORNER = "typ_1p20V_25C"

LIMIT = 1.10                       # largest ratio of the two figures that agrees
AGREEMENT = 0.002                  # ns between an SDF arc delay and the report's
LEVEL_TOLERANCE = sequential.STATE_TOLERANCE
CLOCK_HALF = 0.5                   # ns the clock stays high or low between set-up edges, beyond its ramp
SETTLE_PATHS = 2                   # STA path delays of quiet time after a launching edge

EDGE_MARKS = {"^": "rise", "v": "fall"}
CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15}
SPEF_HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
               "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"}


class PathError(Exception):
    pass


@dataclass
class Net:
    name: str
    driver: str                    # instance
    pin: str
    cell: str
    edge: str                      # rise or fall
    arrival: float                 # s, at the driver pin
    slew: float                    # s, 20% to 80%
    capacitance: float             # F, pins and wire as OpenSTA saw them
    wire: float = None             # F, D_NET total of the SPEF


@dataclass
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    input_edge: str
    output_edge: str
    input_arrival: float           # s
    input_slew: float              # s
    side: tuple = None             # (pin, level) of the other inputs
    choice: str = ""               # how the side state was found


@dataclass
class CriticalPath:
    launch: str
    launch_cell: str
    clock_pin: str
    clock_edge: str
    clock_arrival: float           # s
    clock_slew: float              # s, 20% to 80%
    nets: list                     # the launching flop's output net first
    stages: list                   # stage k drives nets[k + 1]
    capture: str
    capture_cell: str
    capture_pin: str
    arrival: float                 # s, at the capture pin

    @property
    def sta(self):
        return self.arrival - self.clock_arrival


def spice_name(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"missing {what} {path}")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise PathError(f"{what} {path} is not text") from None


# REPORT
def field(entry, key, kind, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PathError(f"{where} has no number {key}")
        return float(value)
    if not isinstance(value, str) or (key != "instance" and not value):
        raise PathError(f"{where} has no {key}")
    return value


def pin_of(entry, where):
    instance, pin = field(entry, "instance", str, where), field(entry, "pin", str, where)
    if not instance or not pin.startswith(instance + "/"):
        raise PathError(f"{where}: pin {pin} is not a pin of a cell instance")
    return instance, pin[len(instance) + 1:]


def report_edges(path):
    """(pin, edge) of each row with an edge in the report's text copy, up to the data arrival time."""
    text = read_text(path, "text report")
    row = re.compile(r"^\s*(?:-?\d+(?:\.\d+)?\s+)+([\^v])\s+(\S+)\s+\(\S+\)\s*$")
    rows = []
    for line in text.splitlines():
        if line.strip().endswith("data arrival time"):
            break
        match = row.match(line)
        if match:
            rows.append((match.group(2), EDGE_MARKS[match.group(1)]))
    else:
        raise PathError(f"{path} has no data arrival time line")
    if not rows:
        raise PathError(f"{path} lists no pin with an edge")
    return rows


def read_report(json_path, text_path, clock):
    json_path = Path(json_path)
    try:
        data = json.loads(read_text(json_path, "report"))
    except json.JSONDecodeError as error:
        raise PathError(f"{json_path} is not JSON: {error}") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, list) or len(checks) != 1 or not isinstance(checks[0], dict):
        raise PathError(f"{json_path} does not hold exactly one path under checks")
    check = checks[0]
    where = str(json_path)
    if check.get("path_type") != "max" or check.get("path_group") != clock:
        raise PathError(f"{where} is not a max path of group {clock}: type {check.get('path_type')!r}, "
                        f"group {check.get('path_group')!r}")
    clock_path, data_path = check.get("source_clock_path"), check.get("source_path")
    if not isinstance(clock_path, list) or not clock_path:
        raise PathError(f"{where} has no source_clock_path")
    if not isinstance(data_path, list) or len(data_path) < 2 or len(data_path) % 2:
        raise PathError(f"{where}: source_path does not run from an output pin through cell pin pairs to an "
                        f"endpoint")

    # OpenSTA's JSON gives no edges, so they come from the text copy of the same report, which must
    # list the same pins.
    rows = report_edges(text_path)
    pins = [field(entry, "pin", str, f"{where} source_clock_path") for entry in clock_path]
    pins += [field(entry, "pin", str, f"{where} source_path") for entry in data_path]
    if [pin for pin, _ in rows] != pins:
        raise PathError(f"{text_path} and {json_path} describe different paths: "
                        f"{' '.join(pin for pin, _ in rows)} against {' '.join(pins)}")
    edges = [edge for _, edge in rows][len(clock_path):]

    clock_entry = clock_path[-1]
    launch, clock_pin = pin_of(clock_entry, f"{where}: the last entry of source_clock_path")
    launch_cell = field(clock_entry, "cell", str, f"{where} {launch}")

    nets, stages = [], []

    def output_net(entry, edge, where):
        instance, pin = pin_of(entry, where)
        return Net(field(entry, "net", str, where), instance, pin, field(entry, "cell", str, where), edge,
                   field(entry, "arrival", float, where), field(entry, "slew", float, where),
                   field(entry, "capacitance", float, where))

    start = output_net(data_path[0], edges[0], f"{where} source_path[0]")
    if start.driver != launch:
        raise PathError(f"{where}: the path starts at {start.driver}/{start.pin}, not at the flop {launch} "
                        f"whose clock pin the report gives")
    nets.append(start)
    for index in range(1, len(data_path) - 1, 2):
        entry_where, exit_where = f"{where} source_path[{index}]", f"{where} source_path[{index + 1}]"
        instance, pin = pin_of(data_path[index], entry_where)
        net = field(data_path[index], "net", str, entry_where)
        if net != nets[-1].name:
            raise PathError(f"{entry_where}: {instance}/{pin} is on net {net}, not on {nets[-1].name}")
        exit_net = output_net(data_path[index + 1], edges[index + 1], exit_where)
        if exit_net.driver != instance:
            raise PathError(f"{exit_where}: {exit_net.driver}/{exit_net.pin} does not follow {instance}/{pin}")
        stages.append(Stage(instance, field(data_path[index], "cell", str, entry_where), pin, exit_net.pin,
                            edges[index], exit_net.edge, field(data_path[index], "arrival", float, entry_where),
                            field(data_path[index], "slew", float, entry_where)))
        nets.append(exit_net)

    end_where = f"{where} source_path[{len(data_path) - 1}]"
    end = data_path[-1]
    capture, capture_pin = pin_of(end, end_where)
    if field(end, "net", str, end_where) != nets[-1].name:
        raise PathError(f"{end_where}: {capture}/{capture_pin} is not on net {nets[-1].name}")
    if edges[-1] != nets[-1].edge:
        raise PathError(f"{text_path}: {capture}/{capture_pin} moves against its net {nets[-1].name}")
    for field_name, pin in (("startpoint", f"{launch}/{start.pin}"), ("endpoint", f"{capture}/{capture_pin}")):
        if check.get(field_name) != pin:
            raise PathError(f"{where}: {field_name} is {check.get(field_name)!r}, the path gives {pin}")

    path = CriticalPath(launch, launch_cell, clock_pin, [edge for _, edge in rows][len(clock_path) - 1],
                        field(clock_entry, "arrival", float, where), field(clock_entry, "slew", float, where),
                        nets, stages, capture, field(end, "cell", str, end_where), capture_pin,
                        field(end, "arrival", float, end_where))
    if not (path.sta > 0 and path.clock_slew > 0):
        raise PathError(f"{where}: the path delay {path.sta:.4g} s and the clock slew {path.clock_slew:.4g} s "
                        f"are not both positive")
    return path


# SPEF
def read_spef(path):
    """The design name and the total capacitance in farads of each D_NET, by unescaped net name."""
    text = read_text(path, "SPEF")
    design, scale, names, totals = None, None, {}, {}
    section, net, total, summed = "header", None, 0.0, 0.0

    def value(word, where):
        try:
            return float(word)
        except ValueError:
            raise PathError(f"{where}: {word!r} is not a number") from None

    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{line_number}"
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key = words[0]
        if section == "header" and key in SPEF_HEADER:
            if key == "*DESIGN" and len(words) == 2:
                design = words[1].strip('"')
            elif key == "*C_UNIT":
                if len(words) != 3 or words[2].upper() not in CAPACITANCE_UNITS:
                    raise PathError(f"{where}: capacitance unit not understood: {line.strip()}")
                scale = value(words[1], where) * CAPACITANCE_UNITS[words[2].upper()]
            continue
        if key in ("*NAME_MAP", "*PORTS") and net is None and len(words) == 1:
            section = key
            continue
        if key == "*D_NET" and net is None and len(words) == 3:
            net = names.get(words[1]) if re.fullmatch(r"\*\d+", words[1]) else sdf_icarus.unescape(words[1])
            if net is None:
                raise PathError(f"{where}: {words[1]} is not in the name map")
            section, total, summed = key, value(words[2], where), 0.0
            continue
        if key in ("*CONN", "*CAP", "*RES") and net is not None and len(words) == 1:
            section = key
            continue
        if key == "*END" and net is not None and len(words) == 1:
            if abs(summed - total) > 1e-3 * max(total, 1e-9):
                raise PathError(f"{where}: D_NET {net} gives {total:g} in total, but its capacitances sum to "
                                f"{summed:g}")
            totals[net] = total
            section, net = "nets", None
            continue
        if section == "*NAME_MAP" and re.fullmatch(r"\*\d+", key) and len(words) == 2:
            names[key] = sdf_icarus.unescape(words[1])
        elif section == "*PORTS" and len(words) >= 2 and words[1] in ("I", "O", "B"):
            pass
        elif section == "*CONN" and key in ("*I", "*P") and len(words) >= 3:
            pass
        elif section == "*CAP" and key.isdigit() and len(words) in (3, 4):
            summed += value(words[-1], where)
        elif section == "*RES" and key.isdigit() and len(words) == 4:
            value(words[3], where)
        else:
            raise PathError(f"{where}: line not understood: {line.strip()}")

    if net is not None:
        raise PathError(f"{path} ends inside D_NET {net}")
    if design is None or scale is None:
        raise PathError(f"{path} has no *DESIGN or no *C_UNIT line")
    if not totals:
        raise PathError(f"{path} holds no D_NET")
    return design, {name: capacitance * scale for name, capacitance in totals.items()}


# SDF
def sdf_levels(words, where):
    levels = {}
    for term in " ".join(words).split("&&"):
        match = re.fullmatch(r"\s*(\w+)\s*==\s*1'b([01])\s*", term)
        if not match:
            raise PathError(f"{where}: COND {' '.join(words)} not understood")
        levels[match.group(1)] = int(match.group(2))
    return levels


def read_sdf(path, instances):
    """IOPATHs of the named instances: (levels or None, input, output, rise ns, fall ns), the largest of each
    triple."""
    try:
        iopaths, _ = sdf_icarus.read_entries(read_text(path, "SDF"))
    except sdf_icarus.SdfError as error:
        raise PathError(f"{path}: {error}") from None
    found = {}
    for entry in iopaths:
        if entry.instance not in instances:
            continue
        where = f"{path}: {entry.instance}"
        if len(entry.edges) != 2:
            raise PathError(f"{where}: IOPATH {entry.source} {entry.sink} does not give a rise and a fall")
        words = [word for word in entry.cond if not word.startswith('"')]
        levels = sdf_levels(words, where) if entry.cond else None
        rise, fall = (None if value is None else max(value) for value in entry.edges)
        found.setdefault(entry.instance, []).append((levels, entry.source, entry.sink, rise, fall))
    missing = sorted(set(instances) - set(found))
    if missing:
        raise PathError(f"{path} has no CELL for {', '.join(missing)}")
    return found


# LIBERTY
def liberty_text(value):
    return str(value).strip().strip('"')


def read_liberty(path, names):
    """The `when` of each combinational timing group by (cell, output, input), None for an unconditioned one."""
    text = read_text(path, "Liberty")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise PathError(f"{path} does not parse: {str(error).splitlines()[0] if str(error) else error}") from None
    for key, level in (("slew_lower_threshold_pct", SLEW_LOW), ("slew_upper_threshold_pct", SLEW_HIGH),
                       ("input_threshold_pct", DELAY_LEVEL), ("output_threshold_pct", DELAY_LEVEL)):
        for edge in ("rise", "fall"):
            found = library.get(f"{key}_{edge}")
            if found is None or abs(float(found) - 100 * level) > 1e-9:
                raise PathError(f"{path}: {key}_{edge} is {found}, the decks measure at {100 * level:g}%")
    arcs = {}
    cells = {liberty_text(cell.args[0]): cell for cell in library.get_groups("cell")}
    for name in names:
        if name not in cells:
            raise PathError(f"{path} has no cell {name}")
        for pin in cells[name].get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if liberty_text(timing.get("timing_type", "combinational")) != "combinational":
                    continue
                when = timing.get("when")
                key = (name, liberty_text(pin.args[0]), liberty_text(timing["related_pin"]))
                arcs.setdefault(key, []).append(None if when is None else liberty_text(when))
    return arcs


def when_levels(when, where):
    levels = {}
    for term in when.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", term)
        if not match:
            raise PathError(f"{where}: when {when!r} not understood")
        levels[match.group(2)] = 0 if match.group(1) else 1
    return levels


# SIDE INPUTS
def wanted_sense(stage):
    return "positive_unate" if stage.input_edge == stage.output_edge else "negative_unate"


def side_candidates(stage, cell, arcs):
    """Side states that move the output in the reported sense, and whether they are Liberty conditions."""
    where = f"{stage.instance} ({cell.name}) {stage.input}->{stage.output}"
    if not isinstance(cell, Cell) or stage.input not in cell.inputs or stage.output not in cell.outputs:
        raise PathError(f"{where}: not an arc of a combinational cell in the cell table")
    groups = arcs.get((cell.name, stage.output, stage.input))
    if not groups:
        raise PathError(f"{where}: the Liberty has no timing group for this arc")
    wanted = wanted_sense(stage)
    conditional = any(groups)
    if conditional:
        function = parse_function(cell.functions[stage.output], cell.inputs, where)
        found = []
        for when in groups:
            if when is None:
                raise PathError(f"{where}: the Liberty mixes conditioned and unconditioned groups")
            levels = when_levels(when, where)
            side_pins = [name for name in cell.inputs if name != stage.input]
            if sorted(levels) != sorted(side_pins):
                raise PathError(f"{where}: when {when!r} does not fix exactly the other inputs")
            low = evaluate(function, {**levels, stage.input: 0})
            high = evaluate(function, {**levels, stage.input: 1})
            if low != high and (high == (wanted == "positive_unate")):
                found.append(Sensitisation(stage.output, stage.input,
                                           tuple((name, levels[name]) for name in side_pins), wanted))
    else:
        found = [state for state in sensitisations(cell, stage.output, stage.input) if state.sense == wanted]
    if not found:
        raise PathError(f"{where}: no side state moves {stage.output} to {stage.output_edge} when "
                        f"{stage.input} goes to {stage.input_edge}")
    return found, conditional


def choose_by_sdf(stage, candidates, iopaths):
    """The condition whose SDF delay for the reported output edge is largest, the first on a tie."""
    where = f"{stage.instance} {stage.input}->{stage.output}"
    delays = []
    for state in candidates:
        levels = dict(state.side)
        matches = [entry for entry in iopaths if entry[0] == levels and entry[1:3] == (stage.input, stage.output)]
        if len(matches) != 1:
            raise PathError(f"SDF: {where} has {len(matches)} IOPATHs with COND {condition(state.side)}, "
                            f"expected one")
        delay = matches[0][3] if stage.output_edge == "rise" else matches[0][4]
        if delay is None:
            raise PathError(f"SDF: {where} COND {condition(state.side)} gives no {stage.output_edge} delay")
        delays.append(delay)
    best = delays.index(max(delays))
    return candidates[best], delays[best]


def slowest(candidates, delays):
    """The characteriser's pick of a side state: the largest delay, the first on a tie."""
    return candidates[delays.index(max(delays))]


def choose_sides(path, cells, arcs, iopaths, run_selection):
    """Set each stage's side state. run_selection(list of (stage, candidates)) gives delays in ns."""
    pending = []
    for stage, net in zip(path.stages, path.nets[1:]):
        candidates, conditional = side_candidates(stage, cells[stage.cell], arcs)
        if conditional:
            state, delay = choose_by_sdf(stage, candidates, iopaths[stage.instance])
            reported = (net.arrival - stage.input_arrival) * 1e9
            if abs(delay - reported) > AGREEMENT:
                raise PathError(f"SDF gives {stage.instance} {stage.input}->{stage.output} when "
                                f"{condition(state.side)} {delay:.4f} ns, the report {reported:.4f} ns")
            stage.side = state.side
            stage.choice = f"Liberty when, worst in the SDF ({delay:.4f} ns)"
        elif len(candidates) == 1:
            stage.side = candidates[0].side
            stage.choice = "only state"
        else:
            pending.append((stage, candidates))
    if pending:
        for (stage, candidates), delays in zip(pending, run_selection(pending)):
            stage.side = slowest(candidates, delays).side
            stage.choice = "slowest of " + ", ".join(f"{condition(state.side)} {delay:.4f} ns"
                                                      for state, delay in zip(candidates, delays))


def selection_decks(pending, path, cells, corner):
    """The characteriser's deck of each candidate state at the stage's input slew and output load."""
    loads = {stage.instance: net.capacitance for stage, net in zip(path.stages, path.nets[1:])}
    decks = []
    for stage, candidates in pending:
        cell = cells[stage.cell]
        for state in candidates:
            deck = transition_deck(cell, corner, state, stage.input_slew * 1e9, (loads[stage.instance] * 1e12,))
            decks.append(dataclasses.replace(deck, name=f"select_{spice_name(stage.instance)}_{deck.name}"))
    return decks


def selection_delay(deck, stage, output, returncode):
    problems = ngspice_problems(output, returncode)
    if problems:
        raise PathError(f"{deck.label}: " + "; ".join(problems))
    try:
        values, _ = read_measures(split_loads(output, deck.loads)[0], deck.measures)
    except CharError as error:
        raise PathError(f"{deck.label}: {error}") from None
    delay = values[f"delay_{stage.input_edge}"]
    if delay is None:
        raise PathError(f"{deck.label}: .meas delay_{stage.input_edge} failed")
    return delay * 1e9


# NETLIST
class Design:
    def __init__(self, module):
        self.cells = {name: (cell["type"], cell.get("port_directions", {}), cell["connections"])
                      for name, cell in module["cells"].items()}
        self.bits = {name: entry["bits"] for name, entry in module["netnames"].items()}
        self.ports = {bit: name for name, port in module["ports"].items() for bit in port["bits"]}
        self.sinks, self.drivers = {}, {}
        for instance, (_, directions, connections) in self.cells.items():
            for pin, bits in connections.items():
                if len(bits) != 1 or not isinstance(bits[0], int):
                    continue
                if directions.get(pin) == "output":
                    self.drivers.setdefault(bits[0], []).append((instance, pin))
                else:
                    self.sinks.setdefault(bits[0], []).append((instance, pin))

    def bit(self, net):
        bits = self.bits.get(net)
        if bits is None:
            bus = re.fullmatch(r"(.+)\[(\d+)\]", net)
            if bus and bus.group(1) in self.bits and int(bus.group(2)) < len(self.bits[bus.group(1)]):
                bits = [self.bits[bus.group(1)][int(bus.group(2))]]
        if not bits or len(bits) != 1 or not isinstance(bits[0], int):
            raise PathError(f"net {net} is not a single net of the netlist")
        return bits[0]

    def kind(self, instance):
        if instance not in self.cells:
            raise PathError(f"instance {instance} is not in the netlist")
        return self.cells[instance][0]


def read_design(netlist, liberty, top):
    try:
        data = yosys_json(netlist, liberty, top, "write_json {out}")
    except NetlistError as error:
        raise PathError(str(error)) from None
    module = data.get("modules", {}).get(top)
    if module is None:
        raise PathError(f"{netlist} has no module {top}")
    return Design(module)


def net_loads(path, design):
    """Every sink of each path net but the path's own, as (instance, pin) by net name."""
    path_pins = {(stage.instance, stage.input) for stage in path.stages} | {(path.capture, path.capture_pin)}
    path_cells = {path.launch, path.capture} | {stage.instance for stage in path.stages}
    loads = {}
    for net in path.nets:
        bit = design.bit(net.name)
        if design.drivers.get(bit) != [(net.driver, net.pin)]:
            raise PathError(f"the netlist drives net {net.name} from {design.drivers.get(bit)}, the report "
                            f"from {net.driver}/{net.pin}")
        if bit in design.ports:
            raise PathError(f"net {net.name} leaves the block at port {design.ports[bit]}, whose load the "
                            f"deck lacks")
        loads[net.name] = []
        for instance, pin in design.sinks.get(bit, []):
            if (instance, pin) in path_pins:
                continue
            if instance in path_cells:
                raise PathError(f"net {net.name} also reaches {instance}/{pin} on the path, which the deck "
                                f"holds at a rail")
            loads[net.name].append((instance, pin))
    for instance, pin in path_pins:
        if not any((instance, pin) in design.sinks.get(design.bit(net.name), []) for net in path.nets):
            raise PathError(f"{instance}/{pin} is on none of the path nets in the netlist")
    return loads


# DECK
def clock_pwl(edges, vdd):
    """PWL points of a source from (start s, ramp s, level) edges in time order."""
    level = 1 - edges[0][2]
    points = [f"0 {number(level * vdd)}"]
    for start, width, new in edges:
        points += [f"{number(start)} {number(level * vdd)}", f"{number(start + width)} {number(new * vdd)}"]
        level = new
    return f"pwl({' '.join(points)})"


def stimulus(path, launch):
    """Clock and data edges of the launching flop, the measured clock edge and the end of the window."""
    width = ramp(path.clock_slew * 1e9) * 1e-9
    half = width + CLOCK_HALF * 1e-9
    quiet = SETTLE_PATHS * path.sta + SETTLE_FLOOR * 1e-9 + width
    new = int(path.nets[0].edge == "rise")
    clock, data, time = [], [], LEAD * 1e-9
    for _ in range(launch.stages):
        clock += [(time, width, 1), (time + half, width, 0)]
        time += 2 * half
    last_old = clock[-2][0]
    data.append((time - half + width, width, new))
    for _ in range(launch.stages - 1):
        clock += [(time, width, 1), (time + half, width, 0)]
        time += 2 * half
    measured = max(time, last_old + quiet)
    clock.append((measured, width, 1))
    return clock, data, measured, measured + quiet


def path_deck(path, cells, loads, corner):
    launch = cells[path.launch_cell]
    if not isinstance(launch, sequential.SequentialCell) or launch.data is None:
        raise PathError(f"{path.launch} ({path.launch_cell}) is not a flop with a data pin")
    if path.clock_pin != launch.clock or path.nets[0].pin != launch.output or path.clock_edge != "rise":
        raise PathError(f"{path.launch} ({launch.name}) launches on the rising edge of {launch.clock} at "
                        f"{launch.output}; the report has {path.clock_pin} {path.clock_edge} to "
                        f"{path.nets[0].pin}")
    capture = cells[path.capture_cell]
    if not isinstance(capture, sequential.SequentialCell) or path.capture_pin != capture.data:
        raise PathError(f"the endpoint {path.capture}/{path.capture_pin} is not the data pin of a flop")

    nodes = {net.name: f"n_{spice_name(net.name)}" for net in path.nets}
    if len(set(nodes.values())) != len(nodes):
        raise PathError(f"path nets {', '.join(nodes)} do not give distinct node names")
    names, spare = set(), iter(range(1, 1 << 30))

    def place(instance, cell, pins):
        name = f"X{spice_name(instance)}"
        while name in names:
            name = f"X{spice_name(instance)}_{next(spare)}"
        names.add(name)
        ports = []
        for port in cell.ports:
            if port in ("VDD", "VSS"):
                ports.append(node(port))
            elif port in pins:
                ports.append(pins[port])
            elif port in cell.inputs:
                raise PathError(f"{instance} ({cell.name}): input {port} has no level")
            else:
                ports.append(f"open_{next(spare)}")
        return f"{name} {' '.join(ports)} {cell.name}"

    def held(cell, pin):
        """Other inputs of a load: the clock low, the clear released, the rest low."""
        levels = {}
        for port in cell.inputs:
            if port != pin:
                released = isinstance(cell, sequential.SequentialCell) and port == cell.clear
                levels[port] = "vdd" if released else "0"
        return levels

    vdd = corner.vdd
    clock, data, measured, end = stimulus(path, launch)
    types = sorted({path.launch_cell, path.capture_cell} | {stage.cell for stage in path.stages} |
                   {kind for found in loads.values() for _, _, kind in found})
    lines = deck_head(cells[types[0]], corner, f"worst setup path of the block, {path.launch}/{path.clock_pin} "
                                               f"to {path.capture}/{path.capture_pin}")
    lines[2:2] = [f".include {name}.spice" for name in types[1:]]
    lines += [f"VCLOCK clock 0 {clock_pwl(clock, vdd)}", f"VDATA data 0 {clock_pwl(data, vdd)}", ""]

    lines.append("* PATH")
    lines.append(place(path.launch, launch, {launch.clock: "clock", launch.data: "data", launch.clear: "vdd",
                                             launch.output: nodes[path.nets[0].name]}))
    for stage, before, after in zip(path.stages, path.nets, path.nets[1:]):
        pins = {pin: "vdd" if level else "0" for pin, level in stage.side}
        pins.update({stage.input: nodes[before.name], stage.output: nodes[after.name]})
        lines.append(place(stage.instance, cells[stage.cell], pins))
    lines.append(place(path.capture, capture, {capture.data: nodes[path.nets[-1].name],
                                               **held(capture, capture.data)}))

    lines += ["", "* ROUTED NETS"]
    for net in path.nets:
        lines.append(f"C{nodes[net.name]} {nodes[net.name]} 0 {number(net.wire)}")

    lines += ["", "* OTHER SINKS"]
    for net in path.nets:
        for instance, pin, kind in loads[net.name]:
            lines.append(place(instance, cells[kind], {pin: nodes[net.name], **held(cells[kind], pin)}))

    width = ramp(path.clock_slew * 1e9) * 1e-9
    step = min(width, OUTPUT_EDGE * 1e-9) / STEPS_PER_EDGE
    lines += ["", f".tran {number(step)} {number(end + STOP_OFFSET * step)} 0 {number(step)}", ""]

    measures = []

    def measure(name, body):
        lines.append(f".meas tran {name} {body}")
        measures.append(name)

    middle, low, high = (number(fraction * vdd) for fraction in (DELAY_LEVEL, SLEW_LOW, SLEW_HIGH))
    measure("clock", f"when v(clock)={middle} rise=1 td={number(measured)}")
    for index, net in enumerate(path.nets):
        where, edge = nodes[net.name], net.edge
        first, second = (low, high) if edge == "rise" else (high, low)
        measure(f"before{index}", f"find v({where}) at={number(measured)}")
        measure(f"final{index}", f"find v({where}) at={number(end)}")
        measure(f"middle{index}", f"when v({where})={middle} {edge}=1 td={number(measured)}")
        measure(f"first{index}", f"when v({where})={first} {edge}=1 td={number(measured)}")
        measure(f"second{index}", f"when v({where})={second} {edge}=1 td={number(measured)}")
    lines += ["", ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    label = f"path deck {path.launch} to {path.capture}/{path.capture_pin}"
    return Deck("critical_path", path.launch_cell, label, "\n".join(lines) + "\n", tuple(measures))


# JUDGING
def judge_run(path, vdd, text, returncode):
    """Arrival and slew in s of each path net after the clock's 50% point; the last is the ngspice figure."""
    problems = ngspice_problems(text, returncode)
    if problems:
        raise PathError("ngspice: " + "; ".join(problems))
    names = ["clock"] + [f"{kind}{index}" for index in range(len(path.nets))
                         for kind in ("before", "final", "middle", "first", "second")]
    try:
        values, _ = read_measures(text, names)
    except CharError as error:
        raise PathError(f"path deck: {error}") from None
    if values["clock"] is None:
        raise PathError("path deck: .meas clock failed, the clock does not rise")
    results = []
    for index, net in enumerate(path.nets):
        who = f"{net.driver} ({net.cell}) {net.pin} on net {net.name}"
        rail = vdd if net.edge == "rise" else 0.0
        for name in ("before", "final"):
            if values[f"{name}{index}"] is None:
                raise PathError(f"path deck: .meas {name}{index} failed ({who})")
        if abs(values[f"before{index}"] - (vdd - rail)) > LEVEL_TOLERANCE * vdd:
            raise PathError(f"{who} is at {values[f'before{index}']:.3f} V at the measured clock edge, not at "
                            f"{vdd - rail:g} V, so it cannot {net.edge}")
        if any(values[f"{kind}{index}"] is None for kind in ("middle", "first", "second")):
            raise PathError(f"{who} does not {net.edge} after the measured clock edge")
        if abs(values[f"final{index}"] - rail) > LEVEL_TOLERANCE * vdd:
            raise PathError(f"{who} ends at {values[f'final{index}']:.3f} V, not at {rail:g} V after its "
                            f"{net.edge}")
        results.append((values[f"middle{index}"] - values["clock"],
                        values[f"second{index}"] - values[f"first{index}"]))
    if not results[-1][0] > 0:
        raise PathError(f"the ngspice path delay is {results[-1][0]:.4g} s, not positive")
    return results


def compare(sta, spice, limit=LIMIT):
    """max/min of the two figures and whether they agree."""
    for name, value in (("STA", sta), ("ngspice", spice)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise PathError(f"the {name} figure {value!r} is not a finite positive delay")
    ratio = max(sta, spice) / min(sta, spice)
    return ratio, ratio <= limit


# REPORT
def summary(path, loads, results, ratio, agree, run_folder, corner):
    spice = results[-1][0]
    lines = [
        f"Worst setup path from {path.launch} to {path.capture}/{path.capture_pin}, corner {corner.name}",
        "",
        f"OpenSTA   {path.sta * 1e9:.4f} ns  ({path.launch}/{path.clock_pin} to {path.capture}/{path.capture_pin})",
        f"ngspice   {spice * 1e9:.4f} ns  (clock 50% to D 50%)",
        f"ratio     {ratio:.4f}  (limit {LIMIT:.2f})",
        f"result    {'agree' if agree else 'DISAGREE'}",
        f"run       {run_folder}",
        "",
        f"Clock {path.clock_pin} of {path.launch} rises with {path.clock_slew * 1e9:.4f} ns (20-80%).",
        "",
        f"{'cell':<24} {'type':<10} {'arc':<10} {'side':<10} {'net':<12} {'wire pF':>9} {'STA pF':>9} "
        f"{'STA ns':>8} {'spice ns':>8} {'STA slew':>8} {'spice slew':>10}",
    ]
    arcs = [(path.launch, path.launch_cell, f"{path.clock_pin}->{path.nets[0].pin}", "")]
    arcs += [(stage.instance, stage.cell, f"{stage.input}->{stage.output}", condition(stage.side) or "")
             for stage in path.stages]
    for (instance, cell, arc, side), net, (arrival, slew) in zip(arcs, path.nets, results):
        mark = "^" if net.edge == "rise" else "v"
        lines.append(f"{instance:<24} {cell:<10} {arc + ' ' + mark:<10} {side:<10} {net.name:<12} "
                     f"{net.wire * 1e12:9.5f} {net.capacitance * 1e12:9.5f} "
                     f"{(net.arrival - path.clock_arrival) * 1e9:8.4f} {arrival * 1e9:8.4f} "
                     f"{net.slew * 1e9:8.4f} {slew * 1e9:10.4f}")
    lines += ["", f"Capture {path.capture} ({path.capture_cell}) {path.capture_pin} is the load at the end.",
              "Other sinks, each from its extracted netlist:"]
    lines += [f"- {net.name}: " + (", ".join(f"{instance}/{pin} ({kind})" for instance, pin, kind in loads[net.name])
                                   or "none") for net in path.nets]
    lines += ["", "Side states:"]
    lines += [f"- {stage.instance} {stage.input}->{stage.output}: {condition(stage.side) or 'none'}, "
              f"{stage.choice}" for stage in path.stages]
    return "\n".join(lines) + "\n"


# MAIN
def run(options, report=print):
    corner = CORNERS.get(options.corner)
    if corner is None:
        raise PathError(f"unknown corner {options.corner}; known: {', '.join(CORNERS)}")
    path = read_report(options.json, options.text, options.clock)
    design_name, wires = read_spef(options.spef)
    for net in path.nets:
        if net.name not in wires:
            raise PathError(f"net {net.name} is not in {options.spef}")
        net.wire = wires[net.name]
    design = read_design(options.netlist, options.liberty, design_name)
    loads = {name: [(instance, pin, design.kind(instance)) for instance, pin in found]
             for name, found in net_loads(path, design).items()}

    table = load_cells_table(options.cells_file)
    types = {path.launch_cell, path.capture_cell} | {stage.cell for stage in path.stages}
    types |= {kind for found in loads.values() for _, _, kind in found}
    for instance, kind in ([(path.launch, path.launch_cell), (path.capture, path.capture_cell)] +
                           [(stage.instance, stage.cell) for stage in path.stages]):
        if design.kind(instance) != kind:
            raise PathError(f"{instance} is a {design.kind(instance)} in the netlist, a {kind} in the report")
    cells, netlists = {}, {}
    for name in sorted(types):
        cells[name], netlists[name] = load_cell(name, table, options.netlists, options.lefs)

    arcs = read_liberty(options.liberty, sorted({stage.cell for stage in path.stages}))
    needs_sdf = [stage.instance for stage in path.stages if any(arcs.get((stage.cell, stage.output, stage.input),
                                                                         [None]))]
    iopaths = read_sdf(options.sdf, set(needs_sdf)) if needs_sdf else {}

    ngspice = find_ngspice()
    folders = None

    def run_selection(pending):
        nonlocal folders
        decks = selection_decks(pending, path, cells, corner)
        folders = prepare_workers(options.run_dir, max(1, min(options.jobs, len(decks))), netlists)
        def run(deck, folder):
            devices = transistors(netlists[deck.cell], deck.cell)
            return run_one(ngspice, deck, folder, devices, LOAD_COST, corner.vdd)

        runs = run_tasks(run, decks, folders)
        owners = [stage for stage, candidates in pending for _ in candidates]
        delays = [selection_delay(deck, stage, output, code)
                  for deck, stage, (output, code, _) in zip(decks, owners, runs)]
        grouped, start = [], 0
        for _, candidates in pending:
            grouped.append(delays[start:start + len(candidates)])
            start += len(candidates)
        return grouped

    choose_sides(path, cells, arcs, iopaths, run_selection)
    deck = path_deck(path, cells, loads, corner)
    if folders is None:
        folders = prepare_workers(options.run_dir, 1, netlists)
    output, code, seconds = run_deck(ngspice, deck, folders[0])
    results = judge_run(path, corner.vdd, output, code)
    ratio, agree = compare(path.sta, results[-1][0])
    text = summary(path, loads, results, ratio, agree, folders[0], corner)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    report(text.rstrip())
    report(f"ngspice CPU time of the path deck {seconds:.1f} s")
    if not agree:
        raise PathError(f"OpenSTA gives {path.sta * 1e9:.4f} ns and ngspice {results[-1][0] * 1e9:.4f} ns, "
                        f"a ratio of {ratio:.3f} over the limit {LIMIT:.2f}")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="block/gls/critical_path.py")
    parser.add_argument("--json", type=Path, default=GLS / "path.json", help="OpenSTA path report as JSON")
    parser.add_argument("--text", type=Path, default=GLS / "path.txt", help="the same report as text")
    parser.add_argument("--spef", type=Path, default=GLS / "dds_front.spef")
    parser.add_argument("--sdf", type=Path, default=GLS / "dds_front.sdf")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/block/dds_front_final.v")
    parser.add_argument("--liberty", type=Path, default=ROOT / f"lib/dds11t_{CORNER}.lib")
    parser.add_argument("--clock", default="clk", help="path group of the report")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--cells-file", type=Path, default=CELLS_FILE)
    parser.add_argument("--netlists", type=Path, default=NETLIST_DIR, help="folder of extracted CELL.spice")
    parser.add_argument("--lefs", type=Path, default=LEF_DIR, help="folder of CELL.lef")
    parser.add_argument("--run-dir", type=Path, default=GLS / "critical_path")
    parser.add_argument("--out", type=Path, default=GLS / "critical_path.txt")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    return parser.parse_args(argv)


def main(argv=None, report=print):
    options = arguments(argv)
    # A report left from an earlier run must not stand for this one.
    options.out.unlink(missing_ok=True)
    try:
        run(options, report)
    except (PathError, CharError) as error:
        print(f"critical_path: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
