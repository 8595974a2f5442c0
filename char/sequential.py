import functools
import itertools
import math
from dataclasses import dataclass

from char.spice import (DELAY_LEVEL, LEAD, OUTPUT_EDGE, OUTPUT_EDGE_PER_PF, SETTLE_FLOOR, SETTLE_PER_PF,
                        SETTLE_RAMPS, SETTLE_TOLERANCE, SLEW_HIGH, SLEW_LOW, STEPS_PER_EDGE, STOP_OFFSET, CharError,
                        Count, Deck, Session, counted, deck_head, finite, instance, load_value,
                        ngspice_problems, node, number, output_edge, positive, pwl, ramp, read_measures, rounded,
                        run_counted, split_loads, timed)

# GRID
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)    # ns, the kit's constraint index on both axes
PRIME_SLEW = 0.0186                # ns, edges that only set up a state
CONSTRAINT_SET_UP = 0.25           # ns between set-up edges
RUNNING_PERIOD = 1.25              # ns, the front end's clock; a running flop's CLK is high for half of it

# THRESHOLDS
STORED_LEVEL = 0.9                 # of the swing, reached by a stored value that passes
STATE_TOLERANCE = 0.1              # of VDD, for a node that must hold its level
PASSIVE_FLOOR = 0.0005             # pJ below zero allowed for a whole cycle of an input

# CONSTRAINTS
CONSTRAINT_STEP = 0.01             # ns, step limit of a trial
# The output inverter kicks back into the slave node through its gate-drain capacitance, most with
# the least load, and can undo a short clock pulse; so the trials load the output with the least load
# of the tables.
CONSTRAINT_LOAD = 0.001            # pF
POWER_LOAD = 0.0234                # pF on the output of an input-power deck
WINDOW_FACTOR = 1.5                # window over the clock-to-stored time with relaxed timing
RELAXED = 0.5                      # ns of margin for the relaxed run
RESOLUTION = 0.001                 # ns, width of the final bracket
FIRST_STEP = 0.032                 # ns, first step of a point with no neighbour
LINE_STEP = 0.016                  # ns, first step from a neighbour or a line through two
SHAPE_STEP = 0.008                 # ns, first step from the change of the clock-to-stored time
PLANE_STEP = 0.004                 # ns, first step from the plane through three neighbours
EXPANSIONS = 5                     # steps away from the start beyond the first


@dataclass(frozen=True)
class SequentialCell:
    name: str
    ports: tuple
    inputs: tuple
    output: str
    clock: str
    clear: str                     # active low
    data: str                      # None where the first stage's D is tied high
    stages: int
    stored: str                    # first stage's output net, or the output
    area: float

    @property
    def stored_node(self):
        return self.output.lower() if self.stored == self.output else f"xdut.{self.stored.lower()}"


def sequential_cell(name, entry, ports, area):
    """A cell from its cell-table entry: a rising-edge flop of one or two stages with an active-low clear."""
    try:
        clock, clear, stages = entry["clock"], entry["clear"], entry["stages"]
        output, stored = entry["output"], entry["stored"]
    except KeyError as error:
        raise CharError(f"{name}: the cell table gives no {error.args[0]}") from None
    data = entry.get("data")
    inputs = tuple(port for port in ports if port in (data, clock, clear))
    if stages not in (1, 2):
        raise CharError(f"{name}: stages must be 1 or 2, not {stages!r}")
    if output not in ports or clock not in ports or clear not in ports or (data and data not in ports):
        raise CharError(f"{name}: the cell table names a pin that is not a port: {' '.join(ports)}")
    extra = set(ports) - set(inputs) - {output, "VDD", "VSS"}
    if extra:
        raise CharError(f"{name}: ports {' '.join(sorted(extra))} are neither data, clock, clear nor output")
    if stages == 1 and stored != output:
        raise CharError(f"{name}: a one-stage cell stores its value on {output}")
    return SequentialCell(name, ports, inputs, output, clock, clear, data, stages, stored, area)


def ff_groups(cell):
    first = cell.data or "1"
    groups = [{"kind": "ff", "state": "IQ", "inverse": "IQN", "next_state": first}]
    if cell.stages == 2:
        groups = [{"kind": "ff", "state": "IQ1", "inverse": "IQN1", "next_state": first},
                  {"kind": "ff", "state": "IQ", "inverse": "IQN", "next_state": "IQ1"}]
    for group in groups:
        group.update({"clocked_on": cell.clock, "clear": f"!{cell.clear}"})
    return groups


def condition(pairs):
    return "&".join(name if level else f"!{name}" for name, level in pairs)


# TIMELINE
class Timeline:
    """Input edges one after another. Each slot is an edge and the quiet time after it, named by its
    ramp and its gap, so the times can follow the load of each run of a sweep."""

    def __init__(self, cell, levels):
        self.cell = cell
        self.initial = dict(levels)
        self.levels = dict(levels)
        self.slots = []            # (pin, level, ramp parameter, gap parameter)
        self.stages = [0] * cell.stages if not levels[cell.clear] else None

    def edge(self, pin, level, measured=False):
        if self.levels[pin] == level:
            raise CharError(f"{self.cell.name}: {pin} is already at {level}")
        self.levels[pin] = level
        moves = self.store(pin, level)
        gap = "settle" if measured else "pause" if moves else "rest"
        self.slots.append((pin, level, "ramp" if measured else "prime", gap))
        return len(self.slots) - 1

    def store(self, pin, level):
        """Whether the edge moves the output, from the stored stages; unknown stages count as moving."""
        cell = self.cell
        if self.stages is None:
            return True
        before = self.stages[-1]
        if pin == cell.clear and not level:
            self.stages = [0] * cell.stages
        elif pin == cell.clock and level and self.levels[cell.clear]:
            first = self.levels[cell.data] if cell.data else 1
            self.stages = [first] + self.stages[:-1]
        return self.stages[-1] != before

    def times(self, spans):
        """Slot times in seconds, from the spans in seconds of the ramp and gap names."""
        found = [LEAD * 1e-9]
        for _, _, ramp_name, gap in self.slots:
            found.append(found[-1] + spans[ramp_name] + spans[gap])
        return found

    def corners(self, pin, vdd, times, spans):
        """The (seconds, volts) corners of one input's source."""
        level = self.initial[pin]
        points = [(0, level * vdd)]
        for index, (edge_pin, new, ramp_name, _) in enumerate(self.slots):
            if edge_pin == pin:
                points += [(times[index], level * vdd), (times[index] + spans[ramp_name], new * vdd)]
                level = new
        return points

    def clock_cycles(self, count, keep_high=False):
        for index in range(count):
            self.edge(self.cell.clock, 1)
            if index < count - 1 or not keep_high:
                self.edge(self.cell.clock, 0)

    def parameters(self):
        lines = [f".param t0={number(LEAD * 1e-9)}"]
        for index, (_, _, ramp_name, gap) in enumerate(self.slots):
            lines.append(f".param t{index + 1}={{t{index} + {ramp_name} + {gap}}}")
        return lines

    def sources(self, vdd):
        lines = []
        for pin in self.cell.inputs:
            level = self.initial[pin]
            points = [f"0 {number(level * vdd)}"]
            for index, (edge_pin, new, ramp_name, _) in enumerate(self.slots):
                if edge_pin == pin:
                    points += [f"{{t{index}}} {number(level * vdd)}",
                               f"{{t{index} + {ramp_name}}} {number(new * vdd)}"]
                    level = new
            lines.append(f"VIN_{pin} {node(pin)} 0 pwl({' '.join(points)})")
        return lines


def timed_deck(cell, corner, timeline, slew, loads, measures, label, name, info):
    """A deck of set-up and measured edges with the output load swept in one ngspice session."""
    vdd = corner.vdd
    output = node(cell.output)
    lines = deck_head(cell, corner, label)
    lines += [f"VIN_{pin} {node(pin)} 0 pwl(0 0 1e-9 0)" for pin in cell.inputs]
    lines += [instance(cell), f"VLOAD {output} {output}_load 0", f"CLOAD {output}_load 0 {load_value(loads[0])}",
              ".end"]
    names = [measure for measure, _ in measures]
    bodies = [f"meas tran {measure} {body}" for measure, body in measures]
    finals = [(f"final_{tag}", vdd if tag == "rise" else 0.0) for tag, _ in info["events"]
              if info["kind"] != "pin_power"]

    # A set-up edge that moves the output waits as a measured edge does after its ramp, and one that
    # moves only nodes inside the cell waits the floor alone. The step limit follows the output edge as
    # in the gates' decks.
    def sweep(load, stretch, previous):
        pause = stretch * (SETTLE_PER_PF * load + SETTLE_FLOOR)
        spans = {"ramp": ramp(slew), "prime": ramp(PRIME_SLEW), "pause": pause, "rest": SETTLE_FLOOR,
                 "settle": SETTLE_RAMPS * ramp(slew) + pause}
        spans = {key: value * 1e-9 for key, value in spans.items()}
        edge = max((OUTPUT_EDGE + OUTPUT_EDGE_PER_PF * load) * 1e-9, output_edge(previous))
        step = edge / STEPS_PER_EDGE
        times = timeline.times(spans)
        before = [f"alter CLOAD = {load_value(load)}"]
        before += [pwl(f"VIN_{pin}", timeline.corners(pin, vdd, times, spans)) for pin in cell.inputs]
        stop = times[-1] + STOP_OFFSET * step
        return (before, f"tran {number(step)} {number(stop)} 0 {number(step)}", [timed(body, times) for body in bodies],
                finals)

    return Deck(name, cell.name, label, "\n".join(lines) + "\n", tuple(names), tuple(loads), slew=slew, info=info,
                sweep=sweep)


def slot_measures(cell, vdd, slot, pin, tag):
    """Charge from VDD, into the load and from the moving input over one slot, and the output level
    at both ends."""
    start, end = f"t{slot}", f"t{slot + 1}"
    output = node(cell.output)
    return [
        (f"supply_{tag}", f"integ i(VVDD) from={{{start}}} to={{{end}}}"),
        (f"load_{tag}", f"integ i(VLOAD) from={{{start}}} to={{{end}}}"),
        (f"source_{tag}", f"integ i(VIN_{pin}) from={{{start}}} to={{{end}}}"),
        (f"before_{tag}", f"find v({output}) at={{{start}}}"),
        (f"final_{tag}", f"find v({output}) at={{{end}}}"),
    ]


# ARC AND POWER DECKS
def slew_name(slew):
    return number(slew).replace(".", "p")


def clock_arc_deck(cell, corner, slew, loads):
    """CLK to the output: the output rises on one measured clock edge and falls on another."""
    timeline = Timeline(cell, {cell.clear: 0, cell.clock: 0, **({cell.data: 1} if cell.data else {})})
    timeline.edge(cell.clear, 1)
    timeline.clock_cycles(cell.stages - 1)
    events = [("rise", timeline.edge(cell.clock, 1, measured=True))]
    if cell.data:
        timeline.edge(cell.clock, 0)
        timeline.edge(cell.data, 0)
        timeline.clock_cycles(cell.stages - 1)
        events.append(("fall", timeline.edge(cell.clock, 1, measured=True)))
    measures = []
    for direction, slot in events:
        measures += edge_measures(cell, corner.vdd, slot, cell.clock, 1, direction)
    label = f"{cell.name} {cell.clock}->{cell.output}, slew {slew:g} ns"
    info = {"kind": "clock_arc", "events": events, "timeline": timeline}
    return timed_deck(cell, corner, timeline, slew, loads, measures, label,
                      f"{cell.name}_{cell.output}_{cell.clock}_s{slew_name(slew)}", info)


def clear_arc_deck(cell, corner, side, slew, loads):
    """The clear pin to the output, which falls from 1 with the other inputs at the side state."""
    side = dict(side)
    timeline = Timeline(cell, {cell.clear: 0, cell.clock: 0, **({cell.data: 1} if cell.data else {})})
    timeline.edge(cell.clear, 1)
    timeline.clock_cycles(cell.stages, keep_high=bool(side[cell.clock]))
    if cell.data and not side[cell.data]:
        timeline.edge(cell.data, 0)
    slot = timeline.edge(cell.clear, 0, measured=True)
    measures = edge_measures(cell, corner.vdd, slot, cell.clear, 0, "fall")
    when = condition(side.items())
    label = f"{cell.name} {cell.clear}->{cell.output} when {when}, slew {slew:g} ns"
    info = {"kind": "clear_arc", "events": [("fall", slot)], "timeline": timeline, "side": tuple(side.items())}
    bits = "".join(f"{pin}{level}" for pin, level in side.items())
    return timed_deck(cell, corner, timeline, slew, loads, measures, label,
                      f"{cell.name}_{cell.output}_{cell.clear}_{bits}_s{slew_name(slew)}", info)


def pin_power_deck(cell, corner, pin, state, slew):
    """One input rises and falls at the slew, moving no output, with the cell in a stated state."""
    state = dict(state)
    levels = {cell.clear: 0, cell.clock: 0, **({cell.data: 0} if cell.data else {})}
    stored = state.get(cell.output, 0)
    if pin == cell.clock:
        if cell.data:
            levels[cell.data] = stored
    elif pin == cell.clear:
        levels.update({name: level for name, level in state.items() if name in cell.inputs})
    else:
        levels[cell.clock] = state[cell.clock]
    timeline = Timeline(cell, levels)
    if pin != cell.clear and state.get(cell.clear, 1):
        timeline.edge(cell.clear, 1)
    if pin == cell.clock:
        timeline.clock_cycles(cell.stages if stored else 0)
    rise = timeline.edge(pin, 1, measured=True)
    fall = timeline.edge(pin, 0, measured=True)
    measures = []
    for direction, slot in (("rise", rise), ("fall", fall)):
        measures += slot_measures(cell, corner.vdd, slot, pin, direction)
    when = condition((name, level) for name, level in state.items())
    label = f"{cell.name} {pin} power when {when}, slew {slew:g} ns"
    info = {"kind": "pin_power", "pin": pin, "when": when, "events": [("rise", rise), ("fall", fall)],
            "timeline": timeline, "state": tuple(state.items()), "stored": stored}
    bits = "".join(f"{name}{level}" for name, level in state.items())
    return timed_deck(cell, corner, timeline, slew, (POWER_LOAD,), measures, label,
                      f"{cell.name}_power_{pin}_{bits}_s{slew_name(slew)}", info)


def edge_measures(cell, vdd, slot, pin, level, output_edge):
    """The slot's measures with the delay and transition of an output edge, tagged by its direction."""
    tag = output_edge
    measures = slot_measures(cell, vdd, slot, pin, tag)
    middle, low, high = (number(fraction * vdd) for fraction in (DELAY_LEVEL, SLEW_LOW, SLEW_HIGH))
    first, second = (low, high) if output_edge == "rise" else (high, low)
    start = f"t{slot}"
    output = node(cell.output)
    edge = "rise" if level else "fall"
    measures += [
        (f"delay_{tag}", f"trig v({node(pin)}) val={middle} td={{{start}}} {edge}=1 "
                         f"targ v({output}) val={middle} td={{{start}}} {output_edge}=1"),
        (f"transition_{tag}", f"trig v({output}) val={first} td={{{start}}} {output_edge}=1 "
                              f"targ v({output}) val={second} td={{{start}}} {output_edge}=1"),
    ]
    return measures


def leakage_states(cell):
    """Input levels and the stored value: with the clear asserted only 0 is stored."""
    found = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, levels))
        for stored in ((0, 1) if state[cell.clear] else (0,)):
            found.append(tuple(state.items()) + ((cell.output, stored),))
    return found


def internal_nets(text, cell):
    """Nets of the extracted netlist that are no port, as ngspice names them from the deck."""
    nets, inside = set(), False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell.name
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x":
            nets.update(words[1:5])
        elif inside and head[0] in "cr":
            nets.update(words[1:3])
    return sorted(f"xdut.{net.lower()}" for net in nets if net.upper() not in cell.ports)


def leakage_decks(cell, corner, state, nets):
    """Two runs for one state: a transient that sets the state up with a few edges and prints every
    net at its end, and an operating point that starts from those levels. A transient would need
    microseconds to let the nodes inside off stacks settle through leakage alone."""
    state = dict(state)
    vdd = corner.vdd
    stored = state[cell.output]
    timeline = Timeline(cell, {cell.clear: 0, cell.clock: 0, **({cell.data: stored} if cell.data else {})})
    if state[cell.clear]:
        timeline.edge(cell.clear, 1)
    if stored:
        timeline.clock_cycles(cell.stages)
    if state[cell.clock]:
        timeline.edge(cell.clock, 1)
    if cell.data and state[cell.data] != stored:
        timeline.edge(cell.data, state[cell.data])
    when = condition(state.items())
    bits = "".join(f"{name}{level}" for name, level in state.items())
    watched = nets + [node(cell.output)]

    label = f"{cell.name} leakage set-up when {when}"
    last = f"t{len(timeline.slots)}"
    lines = deck_head(cell, corner, label) + timeline.sources(vdd)
    lines += [instance(cell), "",
              f".param prime={number(ramp(PRIME_SLEW) * 1e-9)}",
              f".param pause={number(SETTLE_FLOOR * 1e-9)}",
              ".param ramp={prime}", ".param settle={pause}", ".param rest={pause}",
              *timeline.parameters(),
              f".tran {number(CONSTRAINT_STEP * 1e-9)} {{{last} + {number(SETTLE_FLOOR * 1e-9)}}} 0 "
              f"{number(CONSTRAINT_STEP * 1e-9)}", ""]
    names = [f"net{index}" for index in range(len(watched))]
    lines += [f".meas tran {name} find v({net}) at={{{last}}}" for name, net in zip(names, watched)]
    lines += ["", ".control", "set num_threads=1", *counted(), "quit", ".endc", ".end"]
    set_up = Deck(f"{cell.name}_leakage_{bits}_set_up", cell.name, label, "\n".join(lines) + "\n", tuple(names),
                  state=tuple(state.items()), info={"kind": "leakage", "nets": watched})

    def operating_point(levels):
        label = f"{cell.name} leakage when {when}"
        lines = deck_head(cell, corner, label)
        lines += [f"VIN_{pin} {node(pin)} 0 {number(state[pin] * vdd)}" for pin in cell.inputs]
        lines += [instance(cell), ""]
        lines += [f".nodeset v({net})={number(level)}" for net, level in zip(watched, levels)]
        power = " + ".join([f"i(VVDD) * {number(vdd)}"] +
                           [f"i(VIN_{pin}) * {number(vdd)}" for pin in cell.inputs if state[pin]])
        lines += ["", ".control", "set num_threads=1", "set numdgt=10", *counted("op"), f"let leakage = -({power})",
                  f"let stored = v({node(cell.output)})", "print leakage", "print stored", ".endc", ".end"]
        return Deck(f"{cell.name}_leakage_{bits}", cell.name, label, "\n".join(lines) + "\n",
                    ("leakage", "stored"), state=tuple(state.items()), info={"kind": "leakage"})

    return set_up, operating_point


def run_leakage(ngspice, cell, corner, state, folder, nets, devices, load_cost):
    """Leakage power of one state in pW and the Count of its two runs."""
    vdd = corner.vdd
    level = dict(state)[cell.output] * vdd
    set_up, operating_point = leakage_decks(cell, corner, state, nets)
    text, returncode, count = run_counted(ngspice, set_up, folder, devices, load_cost)
    levels = judge_set_up(set_up, text, returncode, level, vdd)
    deck = operating_point(levels)
    text, returncode, operating = run_counted(ngspice, deck, folder, devices, load_cost)
    return judge_leakage(deck, text, returncode, level, vdd), count.add(operating)


# JUDGING ARC AND POWER DECKS
def measured(deck, text, returncode):
    """Every measure of a deck, which must have run cleanly and given a number for each."""
    problems = ngspice_problems(text, returncode)
    if problems:
        raise CharError(f"{deck.label}: " + "; ".join(problems))
    values, _ = read_measures(text, deck.measures)
    failed = [name for name, value in values.items() if value is None]
    if failed:
        raise CharError(f"{deck.label}: {', '.join(failed)} not measured")
    return values


def judge_set_up(deck, text, returncode, level, vdd):
    """The level of every net at the end of a leakage set-up run; the output must hold the state."""
    values = measured(deck, text, returncode)
    levels = [values[name] for name in deck.measures]
    if abs(levels[-1] - level) > STATE_TOLERANCE * vdd:
        raise CharError(f"{deck.label}: the output is at {levels[-1]:.4g} V, not the state set up")
    return levels


def judge_leakage(deck, text, returncode, level, vdd):
    values = measured(deck, text, returncode)
    if abs(values["stored"] - level) > STATE_TOLERANCE * vdd:
        raise CharError(f"{deck.label}: the operating point has the output at {values['stored']:.4g} V, "
                        f"not the state set up")
    return positive(f"{deck.label}: leakage", values["leakage"] * 1e12, "pW")


def state_after(cell, timeline, slot, stored):
    """Input levels after a slot, with the stored value, as a key of the leakage table."""
    levels = dict(timeline.initial)
    for pin, level, _, _ in timeline.slots[:slot + 1]:
        levels[pin] = level
    if not levels[cell.clear]:
        stored = 0
    return tuple((pin, levels[pin]) for pin in cell.inputs) + ((cell.output, stored),)


def edge_energy(values, windows, tag, vdd, leakage, where, output_rises=False):
    """Energy from VDD over a slot, less the charge it puts on a rising output's load and less leakage."""
    window = windows.get(f"supply_{tag}")
    if window is None:
        raise CharError(f"{where}: .meas supply_{tag} printed no window")
    for name in (f"supply_{tag}", f"load_{tag}", f"source_{tag}"):
        if values.get(name) is None:
            raise CharError(f"{where}: .meas {name} failed")
    delivered = values[f"load_{tag}"] if output_rises else 0.0
    return (vdd * (-values[f"supply_{tag}"] - delivered) - leakage * 1e-12 * window) * 1e12


def passive_cycle(rise, fall, where):
    """An input that moves no node of the cell trades charge with VDD through junction and coupling
    capacitance alone, which gives a cycle energy of zero; the integrals leave it within a small
    fraction of a femtojoule either side."""
    if not (rise + fall >= -PASSIVE_FLOOR):
        raise CharError(f"{where}: rise_power plus fall_power is {rise + fall:.4g} pJ, below "
                        f"{-PASSIVE_FLOOR:g} pJ")


def judge_timed(deck, text, returncode, cell, vdd, leakages):
    """Per load, the figures of each measured edge: delay, transition and energy, or the energy and
    the charge from the input of a power deck."""
    problems = ngspice_problems(text, returncode)
    pieces = split_loads(text, deck.loads)
    info = deck.info
    timeline = info["timeline"]
    points = {}
    for load, piece in zip(deck.loads, pieces):
        where = f"{deck.label}, load {load:g} pF"
        piece_problems = ngspice_problems(piece, 0)
        if piece_problems or problems:
            raise CharError(f"{where}: " + "; ".join(piece_problems + problems))
        values, windows = read_measures(piece, deck.measures)
        point = {}
        for tag, slot in info["events"]:
            if info["kind"] == "pin_power":
                stored = info["stored"]
                level = stored * vdd
                for name in (f"before_{tag}", f"final_{tag}"):
                    if values.get(name) is None or abs(values[name] - level) > STATE_TOLERANCE * vdd:
                        raise CharError(f"{where}: {cell.output} moved while {info['pin']} "
                                        f"{'rose' if tag == 'rise' else 'fell'}")
                leakage = leakages[state_after(cell, timeline, slot, stored)]
                point[f"{tag}_power"] = finite(f"{where}: {tag}_power",
                                               edge_energy(values, windows, tag, vdd, leakage, where), "pJ")
                sign = -1 if tag == "rise" else 1
                point[f"{tag}_capacitance"] = sign * values[f"source_{tag}"] / vdd * 1e12
                continue
            rises = tag == "rise"
            if values.get(f"delay_{tag}") is None or values.get(f"transition_{tag}") is None:
                raise CharError(f"{where}: {cell.output} does not {tag} after the edge")
            final = values.get(f"final_{tag}")
            rail = vdd if rises else 0.0
            if final is None or abs(final - rail) > SETTLE_TOLERANCE * vdd:
                raise CharError(f"{where}: {cell.output} is at {final} V when the window closes, more than "
                                f"{SETTLE_TOLERANCE:.1%} of VDD from its rail")
            before = values.get(f"before_{tag}")
            if before is None or abs(before - (vdd - rail)) > STATE_TOLERANCE * vdd:
                raise CharError(f"{where}: {cell.output} is at {before} V before the edge, not at the other rail")
            leakage = leakages[state_after(cell, timeline, slot, int(rises))]
            point[f"cell_{tag}"] = positive(f"{where}: cell_{tag}", values[f"delay_{tag}"] * 1e9, "ns")
            point[f"{tag}_transition"] = positive(f"{where}: {tag}_transition",
                                                  values[f"transition_{tag}"] * 1e9, "ns")
            point[f"{tag}_power"] = finite(f"{where}: {tag}_power",
                                           edge_energy(values, windows, tag, vdd, leakage, where, rises), "pJ")
        if info["kind"] == "pin_power":
            passive_cycle(point["rise_power"], point["fall_power"], where)
        points[load] = point
    return points


# CONSTRAINTS
@dataclass(frozen=True)
class Check:
    pin: str                       # the constrained pin
    related: str
    type: str
    edge: str                      # the constrained pin's edge; of a pulse, its first edge
    capture: str                   # the relaxed run that sets the window: rise, fall or clear

    @property
    def key(self):
        return f"{self.edge}_constraint"

    @property
    def width(self):
        return self.type == "min_pulse_width"

    @property
    def after(self):
        """The constrained edge follows the related one by the offset."""
        return self.type in ("hold_rising", "removal_rising")


def checks(cell):
    found = []
    if cell.data:
        found += [Check(cell.data, cell.clock, kind, edge, capture)
                  for kind in ("setup_rising", "hold_rising")
                  for edge, capture in (("rise", "rise" if kind == "setup_rising" else "fall"),
                                        ("fall", "fall" if kind == "setup_rising" else "rise"))]
    found += [Check(cell.clear, cell.clock, "recovery_rising", "rise", "rise"),
              Check(cell.clear, cell.clock, "removal_rising", "rise", "rise"),
              Check(cell.clock, cell.clock, "min_pulse_width", "rise", "rise"),
              Check(cell.clock, cell.clock, "min_pulse_width", "fall", "rise"),
              Check(cell.clear, cell.clear, "min_pulse_width", "fall", "clear")]
    return found


def trial_deck(cell, corner, check):
    """A run of a constraint whose test edges move with the parameters offset, rc and rr (the
    constrained and related ramps, ns) and window, so that one ngspice process serves a whole search.
    Fast edges set the stored value up, as an idle flop or, with the parameter running, as a running
    flop has it. The constrained and the related pin then move with the offset between their 50%
    points, and the stored net is read once the window after the later edge has passed."""
    vdd = corner.vdd
    initial = {cell.clear: 0, cell.clock: 0}
    if cell.data:
        initial[cell.data] = 1
    prime = ramp(PRIME_SLEW)
    expected = 1
    if check.type in ("setup_rising", "hold_rising"):
        new = int(check.edge == "rise")
        before = 1 - new if check.type == "setup_rising" else new
        expected = new if check.type == "setup_rising" else 1 - new
        initial[cell.data] = before
    elif check.type == "removal_rising":
        expected = 0
    elif check.width and check.pin == cell.clock and check.edge == "fall":
        initial[cell.clock] = 1
    elif check.width and check.pin == cell.clear:
        expected = 0
    initial_stored = 0 if check.type == "removal_rising" else 1 - expected

    # Every trial repeats the set-up edges. Starting from an operating point instead moved a hold of
    # DFFRN_X1 by 78 ps, since the floating nodes of the keeper stacks then sit at their DC levels and
    # not where the edges leave them.
    def set_up_edges(running):
        """The set-up corners of each pin as (ns, level) and the time the test edges may start. An idle
        flop sees a clock edge only where one must store a 1. A running flop has seen a clock pulse a
        stage that stored the old value, or as many during the clear, the last high for half the front
        end's period. After a stored 0 that pulse leaves the master keeper's stack node lower than the
        operating point does, the lower the longer CLK is high, and the master takes a new 1 later."""
        points = {pin: [] for pin in cell.inputs}
        cursor = LEAD

        def set_up(pin, level, gap=CONSTRAINT_SET_UP):
            nonlocal cursor
            points[pin] += [(cursor, 1 - level), (cursor + prime, level)]
            cursor += prime + gap

        def clock_cycle(high=CONSTRAINT_SET_UP):
            set_up(cell.clock, 1, high)
            set_up(cell.clock, 0)

        def running_cycles():
            for _ in range(cell.stages - 1):
                clock_cycle()
            clock_cycle(RUNNING_PERIOD / 2 - prime)

        if check.type in ("setup_rising", "hold_rising"):
            set_up(cell.clear, 1)
            if running:
                running_cycles()
            elif initial[cell.data]:
                clock_cycle()
            if check.type == "hold_rising":
                set_up(cell.data, 1 - new)
        elif check.type in ("recovery_rising", "removal_rising"):
            if running:
                running_cycles()
        elif check.width and check.pin == cell.clock:
            set_up(cell.clear, 1)
        else:
            set_up(cell.clear, 1)
            for _ in range(cell.stages):
                clock_cycle()
        return points, cursor

    set_ups = {running: set_up_edges(running) for running in (False, True)}

    # A clear pulse must clear every stage, so it is judged on the output as well.
    watched = [cell.stored_node]
    if check.width and check.pin == cell.clear and cell.stored != cell.output:
        watched.append(node(cell.output))

    # All test times in ns; each run gives offset, rc, rr (the constrained and related ramps), window
    # and running.
    level = int(check.edge == "rise")
    clock_low_pulse = check.pin == cell.clock and check.edge == "fall"

    def times(start, offset, rc, rr, window):
        """The test corners of each pin as (ns, level) and the reference and checked times."""
        moving = {pin: [] for pin in cell.inputs}
        if check.width:
            # A pulse shorter than its ramps becomes a triangle whose 50% crossings stay at the stated times.
            first = start + rc / 2
            second = first + offset
            share = min(1, (offset + rc) / (2 * rc))
            peak = share if level else 1 - share
            moving[check.pin] = [(first - rc / 2, 1 - level), (first - rc / 2 + rc * share, peak),
                                 (second + rc / 2 - rc * share + 1e-6, peak), (second + rc / 2, 1 - level)]
            return moving, second if clock_low_pulse else first, second + window
        related = start + max(rr / 2, rc / 2 - offset if check.after else rc / 2 + offset)
        constrained = related + offset if check.after else related - offset
        moving[check.related] = [(related - rr / 2, 0), (related + rr / 2, 1)]
        moving[check.pin] = [(constrained - rc / 2, 1 - level), (constrained + rc / 2, level)]
        return moving, related, max(related, constrained) + window

    output = node(cell.output)
    target = number(STORED_LEVEL * vdd if expected else (1 - STORED_LEVEL) * vdd)
    step = number(CONSTRAINT_STEP * 1e-9)

    def plan(parameters):
        parameters = dict(parameters)
        points, cursor = set_ups[parameters.pop("running", False)]
        moving, reference, checked = times(cursor, **parameters)
        before = []
        for pin in cell.inputs:
            corners = [(0, initial.get(pin, 0))] + points[pin] + moving[pin]
            before.append(pwl(f"VIN_{pin}", [(time * 1e-9, value * vdd) for time, value in corners]))
        after = [f"meas tran before{index} find v({net}) at={number(cursor * 1e-9)}"
                 for index, net in enumerate(watched)]
        after += [f"meas tran stored{index} find v({net}) at={number(checked * 1e-9)}"
                  for index, net in enumerate(watched)]
        after += [f"meas tran crossing when v({watched[-1]})={target} td={number(reference * 1e-9)} "
                  f"{'rise' if expected else 'fall'}=1", f"echo reference = {number(reference)}"]
        return before, f"tran {step} {number((checked + 2 * CONSTRAINT_STEP) * 1e-9)} 0 {step}", after

    label = f"{cell.name} {check.type} {check.edge} of {check.pin} against {check.related}"
    lines = deck_head(cell, corner, label)
    lines += [f"VIN_{pin} {node(pin)} 0 pwl(0 0 1e-9 0)" for pin in cell.inputs]
    lines += [instance(cell), f"CLOAD {output} 0 {load_value(CONSTRAINT_LOAD)}", ".end"]
    name = f"{cell.name}_{check.type}_{check.pin}_{check.edge}"
    measures = tuple(f"{kind}{index}" for kind in ("before", "stored") for index in range(len(watched)))
    return Deck(name, cell.name, label, "\n".join(lines) + "\n", measures + ("crossing", "reference"),
                info={"expected": expected, "initial": initial_stored, "watched": len(watched)}, sweep=plan)


def judge_trial(deck, text, returncode, vdd):
    """Whether the stored value reached 90% of its swing towards the expected level and stayed there,
    and when it crossed, from the related edge."""
    problems = ngspice_problems(text, returncode)
    if problems:
        raise CharError(f"{deck.label}: " + "; ".join(problems))
    info = deck.info
    names = [f"{kind}{index}" for kind in ("before", "stored") for index in range(info.get("watched", 1))]
    values, _ = read_measures(text, names)
    if None in values.values():
        raise CharError(f"{deck.label}: the stored net was not measured")
    passed = True
    for index in range(info.get("watched", 1)):
        before, stored = values[f"before{index}"], values[f"stored{index}"]
        if abs(before - info["initial"] * vdd) > STATE_TOLERANCE * vdd:
            raise CharError(f"{deck.label}: the stored net is at {before:.4g} V before the test edges, "
                            f"not at the level set up")
        if info["expected"]:
            passed &= stored >= round(STORED_LEVEL * vdd, 9)
        else:
            passed &= stored <= round((1 - STORED_LEVEL) * vdd, 9)
    crossing, _ = read_measures(text, ("crossing", "reference"))
    if crossing["crossing"] is None:
        return passed, None
    if crossing["reference"] is None:
        raise CharError(f"{deck.label}: the reference time was not printed")
    return passed, crossing["crossing"] * 1e9 - crossing["reference"]


def reach(start, step, expansions=EXPANSIONS):
    """The lowest and highest offset that a search from start can bracket."""
    span = step * (2 ** (expansions + 1) - 1)
    return start - span, start + span


def search(trial, start, step, where, resolution=RESOLUTION, expansions=EXPANSIONS):
    """The least offset that passes, to within the resolution. trial(offset) is True when the cell works;
    longer offsets must pass and shorter ones fail. From start the search steps away in the direction
    that the first trial shows, each step twice as long as the one before and a counted number of them,
    until the outcome changes; the bisection then takes a counted number of steps."""
    passes = trial(start)
    direction = -1 if passes else 1
    inner = start
    for move in range(expansions + 1):
        outer = start + direction * step * (2 ** (move + 1) - 1)
        if trial(outer) != passes:
            low, high = sorted((inner, outer))
            break
        inner = outer
    else:
        lowest, highest = reach(start, step, expansions)
        raise CharError(f"{where}: no bracket between {lowest * 1e3:.3f} and {highest * 1e3:.3f} ps")

    # the small allowance keeps a width of exactly 2**n resolutions at n steps
    for _ in range(math.ceil(math.log2((high - low) / resolution) - 1e-9)):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return high


def search_worse(trials, start, step, where):
    """The least offset that passes every trial, each a set-up of the same check, and the position of
    the trial that set it. The search runs with the first; each other trial then runs at the offset
    found, and where it fails the search goes on from there with all the trials so far, the failing
    one first."""
    found, worst = search(trials[0], start, step, where), 0
    for index, trial in enumerate(trials[1:], start=1):
        if not trial(found):
            chosen = (trial,) + tuple(trials[:index])
            found = search(lambda offset: all(each(offset) for each in chosen), found, PLANE_STEP, where)
            worst = index
    return found, worst


def relaxed_check(cell, check):
    """The check whose relaxed run times the stored net's move for the window of this one."""
    if check.capture == "clear":
        return check
    if cell.data:
        return Check(cell.data, cell.clock, "setup_rising", check.capture, check.capture)
    return Check(cell.clear, cell.clock, "recovery_rising", "rise", "rise")


def first_guess(values, rows, columns, row, column, shape=None, senses=(0, 0)):
    """A start and a first step from the neighbours already found, or None for the first point. Inside
    the grid the plane through three neighbours predicts the point closely. Along the first row and
    column the constraint follows the relaxed clock-to-stored time at each slew (shape): its change from
    the two points before, scaled to the change of that time, or from one point that change with the
    sense given for the axis (senses, columns then rows, 0 where it is not known), else a line or the
    point before."""
    def known(*points):
        return all(point in values for point in points)

    if known((row, column - 1), (row - 1, column), (row - 1, column - 1)):
        guess = values[(row, column - 1)] + values[(row - 1, column)] - values[(row - 1, column - 1)]
        return guess, PLANE_STEP
    for axis, index, step, sense in ((columns, column, (0, -1), senses[0]), (rows, row, (-1, 0), senses[1])):
        near = (row + step[0], column + step[1])
        far = (row + 2 * step[0], column + 2 * step[1])
        if index >= 2 and known(near, far):
            if shape and abs(shape[index - 1] - shape[index - 2]) > RESOLUTION:
                ratio = (values[near] - values[far]) / (shape[index - 1] - shape[index - 2])
                return values[near] + ratio * (shape[index] - shape[index - 1]), SHAPE_STEP
            slope = (values[near] - values[far]) / (axis[index - 1] - axis[index - 2])
            return values[near] + slope * (axis[index] - axis[index - 1]), LINE_STEP
        if index >= 1 and known(near):
            if shape and sense:
                return values[near] + sense * (shape[index] - shape[index - 1]), LINE_STEP
            return values[near], LINE_STEP
    return None


def senses(check):
    """How a constraint moves with the clock-to-stored time along the related and the constrained slew.
    A later internal clock shortens a setup or recovery and lengthens a hold or removal. A slower
    constrained edge reaches the latch later, which lengthens a setup or recovery and shortens a
    removal about as much; a hold moves little either way, so it starts from the point before. A pulse
    width grows with its own slew."""
    if check.width:
        return 0, 1
    return {"setup_rising": (-1, 1), "recovery_rising": (-1, 1), "hold_rising": (1, 0),
            "removal_rising": (1, -1)}[check.type]


def run_check(ngspice, cell, corner, check, folder, devices, load_cost, slews=CONSTRAINT_SLEWS):
    """One constraint table: a relaxed run at each related slew sets the window, then a search at each
    grid point started from its neighbours. Returns the table and the Count of its runs."""
    sessions, count = [], Count()

    def session(which):
        sessions.append(Session(ngspice, trial_deck(cell, corner, which), folder, devices, load_cost))
        return sessions[-1]

    def simulate(runner, constrained_slew, related_slew, offset, window, running=False):
        parameters = {"offset": offset, "rc": ramp(constrained_slew), "rr": ramp(related_slew), "window": window,
                      "running": running}
        return judge_trial(runner.deck, runner.run(*runner.deck.sweep(parameters)), 0, corner.vdd)

    try:
        windows, shape = {}, []
        relaxed = session(relaxed_check(cell, check))
        for slew in slews:
            passed, time = simulate(relaxed, slew, slew, ramp(slew) + RELAXED, 2 * RELAXED + ramp(slew))
            if not passed or time is None:
                raise CharError(f"{cell.name} {check.type} {check.edge} of {check.pin}: the stored net does "
                                f"not switch with relaxed timing at slew {slew:g} ns")
            shape.append(positive("relaxed clock-to-stored time", time, "ns"))
            windows[slew] = WINDOW_FACTOR * shape[-1]

        runner = session(check)
        values, order = {}, [True, False]
        rows = slews
        columns = (None,) if check.width else slews
        for row, constrained_slew in enumerate(rows):
            for column, related_slew in enumerate(columns):
                related_slew = related_slew or constrained_slew
                window = windows[related_slew]
                guess = first_guess(values, rows, columns, row, column, shape, senses(check))
                start, step = guess or (shape[0] / 2 if check.width else 0.0, FIRST_STEP)
                where = (f"{cell.name} pin {check.pin} {check.type} {check.edge}, slews {constrained_slew:g} ns "
                         f"(constrained) and {related_slew:g} ns (related)")

                seen = {}

                def trial(offset, running=False):
                    if check.width and offset <= 0:
                        return False
                    if (offset, running) not in seen:
                        seen[(offset, running)] = simulate(runner, constrained_slew, related_slew, offset, window,
                                                           running)[0]
                    return seen[(offset, running)]

                # A pulse width has one set-up; a setup, hold, recovery or removal takes the worse of
                # a running flop and an idle one, and searches first with the one that was worse at
                # the point before.
                if check.width:
                    values[(row, column)] = search(trial, start, step, where)
                else:
                    trials = [functools.partial(trial, running=running) for running in order]
                    values[(row, column)], worst = search_worse(trials, start, step, where)
                    order.insert(0, order.pop(worst))
    finally:
        for runner in sessions:
            count.add(runner.close())
    # A search ends on a sum of binary fractions; 0.01 ps keeps its resolution and drops the float dust.
    def figure(value):
        return round(value, 5) + 0.0

    if check.width:
        table = [figure(values[(row, 0)]) for row in range(len(rows))]
    else:
        table = [[figure(values[(row, column)]) for column in range(len(columns))] for row in range(len(rows))]
    return table, count


# CELL
def clear_sides(cell):
    pins = [cell.clock] + ([cell.data] if cell.data else [])
    return [tuple(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def power_states(cell):
    """(pin, state) of each internal-power group of an input: CLK with D held at either level and Q
    equal to it, D with CLK high (the master closed, RN moves nothing D drives) and with CLK low in
    each state of RN, RN with Q low in each state of the others."""
    if cell.data:
        found = [(cell.clock, ((cell.data, level), (cell.clear, 1), (cell.output, level))) for level in (1, 0)]
        found += [(cell.data, ((cell.clock, 1),))]
        found += [(cell.data, ((cell.clock, 0), (cell.clear, clear))) for clear in (1, 0)]
    else:
        found = [(cell.clock, ((cell.clear, 1), (cell.output, 1)))]
    found += [(cell.clear, side + ((cell.output, 0),)) for side in clear_sides(cell)]
    return found


def cell_decks(cell, corner, slews, loads):
    decks = [clock_arc_deck(cell, corner, slew, loads) for slew in slews]
    decks += [clear_arc_deck(cell, corner, side, slew, loads) for side in clear_sides(cell) for slew in slews]
    decks += [pin_power_deck(cell, corner, pin, state, slew) for pin, state in power_states(cell) for slew in slews]
    return decks


def slowest_clear(points):
    """The side state with the larger cell_fall gives the whole clear arc at a grid point, the first
    state on a tie."""
    return max(points, key=lambda point: point["cell_fall"])


def grid_table(points, slews, loads, key):
    return [[rounded(points[(slew, load)][key]) for load in loads] for slew in slews]


def cell_result(cell, decks, runs, constraint_tables, leakages, slews, loads, capacitance_point, vdd):
    """Judge every deck of the cell and gather its Liberty figures; failures come back as messages.
    leakages holds the leakage power of every state in pW."""
    failures, judged = [], {}
    for deck in decks:
        try:
            judged[deck.name] = judge_timed(deck, *runs[deck.name][:2], cell, vdd, leakages)
        except CharError as error:
            failures.append(str(error))
    if failures:
        return None, failures

    def by_grid(chosen):
        return {(deck.slew, load): point for deck in chosen for load, point in judged[deck.name].items()}

    arcs = []
    clock_points = by_grid([deck for deck in decks if deck.info["kind"] == "clock_arc"])
    arc = {"output": cell.output, "input": cell.clock, "type": "rising_edge", "sense": "non_unate", "when": None}
    for edge in ("rise", "fall") if cell.data else ("rise",):
        for key in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
            arc[key] = grid_table(clock_points, slews, loads, key)
    arcs.append(arc)

    # The slowest side state gives the clear arc at each grid point.
    sides = [by_grid([deck for deck in decks if deck.info["kind"] == "clear_arc" and deck.info["side"] == side])
             for side in clear_sides(cell)]
    merged = {grid: slowest_clear([points[grid] for points in sides]) for grid in itertools.product(slews, loads)}
    arc = {"output": cell.output, "input": cell.clear, "type": "clear", "sense": "positive_unate", "when": None}
    arc.update({key: grid_table(merged, slews, loads, key) for key in ("cell_fall", "fall_transition", "fall_power")})
    arcs.append(arc)

    pin_power, capacitances = [], {}
    for pin, state in power_states(cell):
        chosen = [deck for deck in decks if deck.info["kind"] == "pin_power" and deck.info["pin"] == pin
                  and deck.info["state"] == state]
        points = {deck.slew: judged[deck.name][POWER_LOAD] for deck in chosen}
        entry = {"pin": pin, "when": condition(state)}
        for edge in ("rise", "fall"):
            entry[f"{edge}_power"] = [rounded(points[slew][f"{edge}_power"]) for slew in slews]
        pin_power.append(entry)
        capacitances.setdefault(pin, []).append(points[capacitance_point])

    pins = []
    for port in cell.ports:
        if port == cell.output:
            pins.append({"name": port, "direction": "output", "function": "IQ"})
        elif port in cell.inputs:
            entry = {"name": port, "direction": "input"}
            if port == cell.clock:
                entry["clock"] = True
            for edge in ("rise", "fall"):
                values = [point[f"{edge}_capacitance"] for point in capacitances[port]]
                entry[f"{edge}_capacitance"] = rounded(positive(f"{cell.name} {port} {edge}_capacitance",
                                                                sum(values) / len(values), "pF"))
            pins.append(entry)

    constraints = []
    for check, table in constraint_tables:
        entry = next((item for item in constraints if (item["pin"], item["related"], item["type"]) ==
                      (check.pin, check.related, check.type)), None)
        if entry is None:
            entry = {"pin": check.pin, "related": check.related, "type": check.type}
            constraints.append(entry)
        entry[check.key] = table

    leakage = [{"when": condition(state), "value": rounded(value)} for state, value in leakages.items()]
    return {"name": cell.name, "area": cell.area, "sequential": ff_groups(cell), "pins": pins, "leakage": leakage,
            "arcs": arcs, "constraints": constraints, "pin_power": pin_power}, []
