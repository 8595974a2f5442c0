#!/usr/bin/env python3
"""The gate bench: each combinational cell and the tie beside its nearest kit cell, both extracted by
`signoff extract` and driven by the same deck at typ_1p20V_25C.

Each pair runs two decks on the shared runner sim.ngspice:
- the transient deck, one input pin rising and then falling with a 0.0966 ns slew (20% to 80%) while
  the other inputs hold the levels that let it through, the output loaded with 0.0234 pF. It gives the
  delay of each output edge, the input capacitance of the pin, and the energy of each output edge in
  Liberty's definition: the supply's, less the load's C V^2 where the output rises, less leakage;
- the leakage deck, one instance for each input state, at the operating point.

FA_X1 stands beside the kit's adder bit, ABC's mapping of one adder bit onto the kit's cells from
`make adder`, which this bench turns into a subcircuit of the extracted kit cells.

It writes build/gatebench/gatebench.json and prints the figures. It stops, naming the cell and the
deck, on an ngspice error, a failed measure, a missing or stale netlist or an output that does not
reach its rail. It fails, after printing, when INV_X1's figures leave our Liberty's (the second
simulation)."""
import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from sim.ngspice import (SimError, checked_measures, counted, extract, extracted, find_ngspice,  # noqa: E402
                         model_library, ngspice_version, number, prepare_workers, run_counted_decks, subckt_ports,
                         transistors)
import flop_figures  # noqa: E402

RUN_DIR = ROOT / "build/gatebench"
EXTRACTED_DIR = ROOT / "build/extracted"
RESULTS = RUN_DIR / "gatebench.json"
ADDER_NETLIST = ROOT / "build/adder/kit_adder.v"
SIGNOFF_CONFIG = "signoff/dds11t.toml"
OUR_LIBERTY = ROOT / "lib/dds11t_typ_1p20V_25C.lib"
LOAD_COST = 330                    # transistor iterations a netlist load is counted as, char/cost.py's
CORNER = "typ_1p20V_25C"

# CORNER
VDD = 1.2
TEMPERATURE = 25
SECTION = "mos_tt"                 # of cornerMOSlv.lib

# STIMULUS
SLEW = 0.0966                      # ns, 20% to 80%, a grid point of our Liberty
LOAD = 0.0234                      # pF, a grid point of our Liberty
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
LEAD = 0.1                         # ns of quiet input before the rising edge
WINDOW = 2.0                       # ns from the start of each input edge to the next, its energy window
STEP = 0.002                       # ns, largest transient step
SETTLED = 0.001                    # of VDD, how near its rail the output must be when a window closes
RAIL = 0.1                         # of VDD, how near its rail a tie output must be

# BOUNDS
DELAY_TOLERANCE = 0.05             # INV_X1 against our Liberty's cell_rise and cell_fall
ENERGY_TOLERANCE = 0.10            # INV_X1's cycle energy against rise_power plus fall_power
CAPACITANCE_TOLERANCE = 0.05       # INV_X1's input capacitance against the Liberty's capacitance
LEAKAGE_TOLERANCE = 0.05           # INV_X1's leakage in each state against leakage_power
SECOND_CELL = "INV_X1"

ADDER = "kit_adder"
SIDES = ("ours", "kit")


class BenchError(SimError):
    pass


@dataclass(frozen=True)
class Gate:
    """A cell and its kit neighbour. pin rises and falls with side holding the other inputs, and output
    follows it, inverted where inverting; the tie has no arc. kit holds each kit instance with the map
    from our pin names to its own."""
    cell: str
    inputs: tuple
    outputs: tuple
    pin: str = None
    output: str = None
    side: tuple = ()               # (pin, level) of the other inputs
    inverting: bool = False
    kit: tuple = ()                # (kit cell, {our pin: its pin})

    @property
    def kit_label(self):
        return " + ".join(cell for cell, _ in self.kit)

    @property
    def kit_cells(self):
        return tuple(dict.fromkeys(cell for cell, _ in self.kit))


GATES = {gate.cell: gate for gate in (
    Gate("INV_X1", ("A",), ("Y",), "A", "Y", (), True, (("sg13g2_inv_1", {"A": "A", "Y": "Y"}),)),
    Gate("INV_X4", ("A",), ("Y",), "A", "Y", (), True, (("sg13g2_inv_4", {"A": "A", "Y": "Y"}),)),
    Gate("BUF_X4", ("A",), ("Y",), "A", "Y", (), False, (("sg13g2_buf_4", {"A": "A", "Y": "X"}),)),
    Gate("NAND2_X1", ("A", "B"), ("Y",), "A", "Y", (("B", 1),), True,
         (("sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "Y"}),)),
    Gate("XOR2_X1", ("A", "B"), ("Y",), "A", "Y", (("B", 0),), False,
         (("sg13g2_xor2_1", {"A": "A", "B": "B", "Y": "X"}),)),
    Gate("MUX2_X1", ("A0", "A1", "S"), ("Y",), "A0", "Y", (("A1", 0), ("S", 0)), False,
         (("sg13g2_mux2_1", {"A0": "A0", "A1": "A1", "S": "S", "Y": "X"}),)),
    Gate("FA_X1", ("A", "B", "CI"), ("S", "CO"), "CI", "CO", (("A", 1), ("B", 0)), False,
         ((ADDER, {"A": "a", "B": "b", "CI": "ci", "S": "s", "CO": "co"}),)),
    Gate("TIEHILO", (), ("HI", "LO"), kit=(("sg13g2_tiehi", {"HI": "L_HI"}), ("sg13g2_tielo", {"LO": "L_LO"}))),
)}
TIE_LEVELS = {"HI": 1, "LO": 0}


@dataclass
class Deck:
    name: str
    label: str                     # cell and deck, for messages
    text: str
    measures: list = field(default_factory=list)
    weight: int = 0                # transistors, which weigh its count


# KIT ADDER BIT
def adder_subckt(verilog, ports):
    """The kit's adder bit as a subcircuit of kit cells, from Yosys's netlist of ABC's mapping. ports maps
    each kit cell to its port order. Returns the text and the cell of each instance."""
    body = re.search(r"\bmodule\s+kit_adder\s*\(([^)]*)\)\s*;(.*?)\bendmodule", verilog, re.S)
    if not body:
        raise BenchError("the adder netlist has no module kit_adder")
    pins = [name.strip() for name in body.group(1).split(",")]
    if pins != ["a", "b", "ci", "s", "co"]:
        raise BenchError(f"the adder netlist's ports are {' '.join(pins)}, expected a b ci s co")
    lines = [f".subckt {ADDER} a b ci s co VDD VSS"]
    used = []
    text = re.sub(r"^\s*(input|output|wire)\b[^;]*;", "", body.group(2), flags=re.M)
    found = list(re.finditer(r"(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", text, re.S))
    if not found or re.sub(r"(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", "", text, flags=re.S).strip():
        raise BenchError("the adder netlist holds statements other than cell instances")
    for instance in found:
        cell, name, connections = instance.groups()
        if cell not in ports:
            raise BenchError(f"the adder netlist uses {cell}, which is not extracted")
        nets = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", connections))
        order = []
        for port in ports[cell]:
            if port in ("VDD", "VSS"):
                order.append(port)
            elif port in nets:
                order.append(nets.pop(port))
            else:
                raise BenchError(f"the adder netlist leaves {cell} {name} pin {port} open")
        if nets:
            raise BenchError(f"the adder netlist names pins {' '.join(nets)} that {cell} does not have")
        lines.append(f"X{name.strip(chr(92)).strip('_')} {' '.join(order)} {cell}")
        used.append(cell)
    lines.append(f".ends {ADDER}")
    return "\n".join(lines) + "\n", tuple(used)


def adder_cells(verilog):
    """The kit cells that the adder netlist instantiates."""
    return tuple(dict.fromkeys(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", verilog, re.M)))


# DECKS
def node(side, pin):
    return f"{pin.lower()}_{side}"


def instances(gate, side, nets, ports, tag=""):
    """The instance lines of one side. nets maps our pin names, VDD and VSS to nodes."""
    lines = []
    placed = [(gate.cell, {pin: pin for pin in gate.inputs + gate.outputs})] if side == "ours" else gate.kit
    for index, (cell, pins) in enumerate(placed):
        theirs = {their.upper(): ours for ours, their in pins.items()}
        order = []
        for port in ports[cell]:
            if port in ("VDD", "VSS"):
                order.append(nets[port])
            elif port in theirs:
                order.append(nets[theirs[port]])
            else:
                raise BenchError(f"{cell} port {port} has no pin of {gate.cell}")
        lines.append(f"X{side}{tag}{index} {' '.join(order)} {cell}")
    return lines


def head(includes, title):
    lines = [f"* {title}"]
    lines += [f".include {name}.spice" for name in includes]
    return lines + [f".lib {model_library()} {SECTION}", f".temp {TEMPERATURE}", ""]


def control(command):
    return ["", ".control", "set num_threads=1", "set numdgt=10", *counted(command)]


def ramp():
    """Full-swing input ramp in ns."""
    return SLEW / (SLEW_HIGH - SLEW_LOW)


def edge_times():
    """Start of the rising and of the falling input edge, and the close of the second window, in ns."""
    return LEAD, LEAD + WINDOW, LEAD + 2 * WINDOW


def output_rises(gate, edge):
    return (edge == "rise") != gate.inverting


def transient_deck(gate, ports, includes, weight):
    start, fall, stop = edge_times()
    full = ramp()
    lines = head(includes, f"{gate.cell} beside {gate.kit_label}: {gate.pin} to {gate.output}, "
                           f"{SLEW} ns slew, {LOAD} pF")
    measures = []

    def measure(name, body):
        lines.append(f".meas tran {name} {body}")
        measures.append(name)

    for side in SIDES:
        nets = {pin: node(side, pin) for pin in gate.inputs + gate.outputs}
        nets.update(VDD=f"vdd_{side}", VSS="0")
        lines += [f"VDD_{side} vdd_{side} 0 {number(VDD)}",
                  f"VIN_{side} {nets[gate.pin]} 0 pwl(0 0 {number(start)}n 0 {number(start + full)}n {number(VDD)} "
                  f"{number(fall)}n {number(VDD)} {number(fall + full)}n 0)"]
        lines += [f"VSIDE_{side}_{pin} {nets[pin]} 0 {number(VDD * level)}" for pin, level in gate.side]
        output = nets[gate.output]
        lines += instances(gate, side, nets, ports)
        lines += [f"VLOAD_{side} {output} {output}_load 0", f"CLOAD_{side} {output}_load 0 {number(LOAD)}p", ""]
    lines += [f".tran {number(STEP)}n {number(stop)}n 0 {number(STEP)}n", ""]

    half = number(VDD / 2)
    for side in SIDES:
        pin, output = node(side, gate.pin), node(side, gate.output)
        for edge, (begin, end) in {"rise": (start, fall), "fall": (fall, stop)}.items():
            direction = "rise" if output_rises(gate, edge) else "fall"
            window = f"from={number(begin)}n to={number(end)}n"
            measure(f"delay_{side}_{edge}", f"trig v({pin}) val={half} td={number(begin)}n {edge}=1 "
                                            f"targ v({output}) val={half} td={number(begin)}n {direction}=1")
            measure(f"supply_{side}_{edge}", f"integ i(VDD_{side}) {window}")
            measure(f"load_{side}_{edge}", f"integ i(VLOAD_{side}) {window}")
            measure(f"source_{side}_{edge}", f"integ i(VIN_{side}) {window}")
            measure(f"final_{side}_{edge}", f"find v({output}) at={number(end)}n")
    lines += control("run") + ["quit", ".endc", ".end"]
    return Deck(f"{gate.cell}_transient", f"{gate.cell}, transient deck", "\n".join(lines) + "\n", measures, weight)


def states(gate):
    """Input levels of each leakage state, in binary counting order, the first input most significant."""
    count = len(gate.inputs)
    return [tuple((value >> (count - 1 - index)) & 1 for index in range(count)) for value in range(2 ** count)]


def state_name(gate, levels):
    """The state as a Liberty `when`, A&!B, or none for a cell without inputs."""
    return "&".join(("" if level else "!") + pin for pin, level in zip(gate.inputs, levels)) or "none"


def state_tag(side, levels):
    return f"{side}_{''.join(str(level) for level in levels) or 'none'}"


def leakage_deck(gate, ports, includes, weight):
    lines = head(includes, f"{gate.cell} beside {gate.kit_label}: leakage in each input state")
    prints = []
    for side in SIDES:
        for levels in states(gate):
            tag = state_tag(side, levels)
            nets = {pin: f"{pin.lower()}_{tag}" for pin in gate.inputs + gate.outputs}
            nets.update(VDD=f"vdd_{tag}", VSS="0")
            lines.append(f"VDD_{tag} vdd_{tag} 0 {number(VDD)}")
            lines += [f"VIN_{tag}_{pin} {nets[pin]} 0 {number(VDD * level)}" for pin, level in zip(gate.inputs, levels)]
            lines += instances(gate, side, nets, ports, f"_{tag}")
            lines.append("")
            high = [f"i(VIN_{tag}_{pin})" for pin, level in zip(gate.inputs, levels) if level]
            # the input sources held high feed gate leakage, so they count with the supply
            prints.append((f"leak_{tag}", f"-({' + '.join([f'i(VDD_{tag})'] + high)}) * {number(VDD)}"))
            if not gate.inputs:
                prints += [(f"level_{tag}_{pin.lower()}", f"v({nets[pin]})") for pin in gate.outputs]
    lines += control("op")
    lines += [f"let {name} = {expression}" for name, expression in prints]
    lines += [f"print {name}" for name, _ in prints] + ["quit", ".endc", ".end"]
    return Deck(f"{gate.cell}_leakage", f"{gate.cell}, leakage deck", "\n".join(lines) + "\n",
                [name for name, _ in prints], weight)


# JUDGING
def measured(deck, text, returncode):
    return checked_measures(deck.label, deck.measures, text, returncode, BenchError)


def transient_figures(gate, side, values, windows, leakage):
    """Delay in ps of each output edge, energy in fJ of each output edge and the cycle in Liberty's
    definition, and the pin's input capacitance in fF. leakage holds pW by state name."""
    where = f"{gate.cell}, transient deck, {side}"
    delay, energy, capacitance = {}, {}, {}
    side_levels = dict(gate.side)
    for edge in ("rise", "fall"):
        rises = output_rises(gate, edge)
        final = values[f"final_{side}_{edge}"]
        rail = VDD if rises else 0.0
        if abs(final - rail) > SETTLED * VDD:
            raise BenchError(f"{where}: {gate.output} is at {final:.6g} V when the window after the {edge} of "
                             f"{gate.pin} closes, more than {SETTLED:.1%} of VDD from its rail")
        kind = "rise" if rises else "fall"
        delay[kind] = values[f"delay_{side}_{edge}"] * 1e12
        if not delay[kind] > 0:
            raise BenchError(f"{where}: the {kind} delay is {delay[kind]:.4g} ps")
        window = windows.get(f"supply_{side}_{edge}")
        if window is None:
            raise BenchError(f"{where}: supply_{side}_{edge} printed no window")
        after = tuple(int(edge == "rise") if pin == gate.pin else side_levels[pin] for pin in gate.inputs)
        supply = -values[f"supply_{side}_{edge}"]
        delivered = values[f"load_{side}_{edge}"] if rises else 0.0
        energy[kind] = (VDD * (supply - delivered) - leakage[state_name(gate, after)] * 1e-12 * window) * 1e15
        capacitance[edge] = abs(values[f"source_{side}_{edge}"]) / VDD * 1e15
    energy["cycle"] = energy["rise"] + energy["fall"]
    if not energy["cycle"] > 0:
        raise BenchError(f"{where}: the energy of a cycle is {energy['cycle']:.4g} fJ")
    return {"delay_ps": delay, "energy_fj": energy, "input_ff": (capacitance["rise"] + capacitance["fall"]) / 2,
            "input_rise_ff": capacitance["rise"], "input_fall_ff": capacitance["fall"]}


def leakage_figures(gate, side, values):
    where = f"{gate.cell}, leakage deck, {side}"
    found = {}
    for levels in states(gate):
        name = state_name(gate, levels)
        tag = state_tag(side, levels)
        power = values[f"leak_{tag}"] * 1e12
        if not power > 0:
            raise BenchError(f"{where}: {power:.4g} pW in state {name}")
        found[name] = power
        for pin in gate.outputs if not gate.inputs else ():
            level = values[f"level_{tag}_{pin.lower()}"]
            if abs(level - VDD * TIE_LEVELS[pin]) > RAIL * VDD:
                raise BenchError(f"{where}: {pin} is at {level:.3f} V")
    return found


# SECOND SIMULATION: INV_X1 on this bench against our Liberty, which char/ made from its own decks
def liberty_figures(path, cell, pin, output):
    """cell_rise and cell_fall in ps, rise_power plus fall_power in fJ at SLEW and LOAD, the pin's
    capacitance in fF and leakage_power in pW by `when`, from a Liberty file."""
    try:
        library = flop_figures.read_library(path)
        group = flop_figures.cell_group(library, cell)
        delay = {edge: flop_figures.lookup(*flop_figures.timing_table(library, group, output, pin, "combinational",
                                                                      f"cell_{edge}"), SLEW, LOAD) * 1e3
                 for edge in ("rise", "fall")}
        pins = {flop_figures.plain(found.args[0]): found for found in group.get_groups("pin")}
        powers = [power for power in pins[output].get_groups("internal_power")
                  if flop_figures.plain(power["related_pin"]).strip('"') == pin]
        if len(powers) != 1:
            raise BenchError(f"{path}: {cell} has {len(powers)} internal_power groups of {output} from {pin}")
        known = flop_figures.templates(library)
        energy = 0.0
        for key in ("rise_power", "fall_power"):
            table = powers[0].get_groups(key)[0]
            energy += flop_figures.lookup(table, known.get(flop_figures.plain(table.args[0])), SLEW, LOAD) * 1e3
        capacitance = float(pins[pin]["capacitance"]) * 1e3
        leakage = {flop_figures.plain(leak["when"]).strip('"'): float(leak["value"])
                   for leak in group.get_groups("leakage_power")}
    except (flop_figures.FigureError, KeyError, IndexError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: {cell}: cannot read its delay, power, capacitance or leakage ({error})") from None
    return {"delay_ps": delay, "energy_fj": energy, "input_ff": capacitance, "leakage_pw": leakage}


def off(measured_value, expected, tolerance):
    return not abs(measured_value - expected) <= tolerance * abs(expected)


def second_simulation(figures, liberty):
    """Failures of one cell's bench figures against its Liberty's at the same point."""
    failures = []
    for edge in ("rise", "fall"):
        if off(figures["delay_ps"][edge], liberty["delay_ps"][edge], DELAY_TOLERANCE):
            failures.append(f"{SECOND_CELL}: cell_{edge} {figures['delay_ps'][edge]:.2f} ps on the bench, "
                            f"{liberty['delay_ps'][edge]:.2f} ps in the Liberty")
    if off(figures["energy_fj"]["cycle"], liberty["energy_fj"], ENERGY_TOLERANCE):
        failures.append(f"{SECOND_CELL}: {figures['energy_fj']['cycle']:.3f} fJ a cycle on the bench, rise_power "
                        f"plus fall_power {liberty['energy_fj']:.3f} fJ in the Liberty")
    if off(figures["input_ff"], liberty["input_ff"], CAPACITANCE_TOLERANCE):
        failures.append(f"{SECOND_CELL}: input capacitance {figures['input_ff']:.4f} fF on the bench, "
                        f"{liberty['input_ff']:.4f} fF in the Liberty")
    for when, value in figures["leakage_pw"].items():
        if when not in liberty["leakage_pw"]:
            failures.append(f"{SECOND_CELL}: the Liberty has no leakage_power when {when}")
        elif off(value, liberty["leakage_pw"][when], LEAKAGE_TOLERANCE):
            failures.append(f"{SECOND_CELL}: leakage {value:.2f} pW on the bench when {when}, "
                            f"{liberty['leakage_pw'][when]:.2f} pW in the Liberty")
    return failures


# MAIN
def our_ports(gate):
    return gate.inputs + gate.outputs + ("VDD", "VSS")


def run(jobs):
    ngspice = find_ngspice()
    if not ADDER_NETLIST.is_file():
        raise BenchError(f"missing {ADDER_NETLIST.relative_to(ROOT)}, which make adder writes")
    verilog = ADDER_NETLIST.read_text()
    kit_cells = sorted({cell for gate in GATES.values() for cell in gate.kit_cells if cell != ADDER}
                       | set(adder_cells(verilog)))
    started = extract(SIGNOFF_CONFIG, list(GATES) + kit_cells, ROOT)
    texts, ports = {}, {}
    for gate in GATES.values():
        texts[gate.cell] = extracted(EXTRACTED_DIR, gate.cell, our_ports(gate), started)
        ports[gate.cell] = our_ports(gate)
    for cell in kit_cells:
        path = EXTRACTED_DIR / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"missing netlist {path}")
        ports[cell] = subckt_ports(path.read_text(), cell, path)
        texts[cell] = extracted(EXTRACTED_DIR, cell, ports[cell], started)
    texts[ADDER], used = adder_subckt(verilog, ports)
    ports[ADDER] = subckt_ports(texts[ADDER], ADDER, ADDER_NETLIST)
    devices = {cell: transistors(text, cell) for cell, text in texts.items() if cell != ADDER}
    devices[ADDER] = sum(devices[cell] for cell in re.findall(r"^X\S+ .* (\S+)$", texts[ADDER], re.M))

    decks = []
    for gate in GATES.values():
        includes = [gate.cell] + [cell for cell in gate.kit_cells]
        if ADDER in includes:
            includes = [gate.cell, *dict.fromkeys(used), ADDER]
        weight = devices[gate.cell] + sum(devices[cell] for cell, _ in gate.kit)
        if gate.pin:
            decks.append(transient_deck(gate, ports, includes, weight))
        decks.append(leakage_deck(gate, ports, includes, weight * len(states(gate))))

    folders = prepare_workers(RUN_DIR, min(jobs, len(decks)), texts)
    outputs, count = run_counted_decks(ngspice, decks, folders, {deck.name: deck.weight for deck in decks}, LOAD_COST)
    by_name = {deck.name: (deck, outputs[deck.name]) for deck in decks}

    results = {"cells": {}, "adder_instances": list(used)}
    for gate in GATES.values():
        deck, (text, returncode) = by_name[f"{gate.cell}_leakage"]
        values, _ = measured(deck, text, returncode)
        entry = {"kit_label": gate.kit_label, "pin": gate.pin, "output": gate.output,
                 "side": {pin: level for pin, level in gate.side}}
        for side in SIDES:
            leakage = leakage_figures(gate, side, values)
            figures = {"leakage_pw": leakage, "leakage_mean_pw": sum(leakage.values()) / len(leakage)}
            if gate.pin:
                deck, (text, returncode) = by_name[f"{gate.cell}_transient"]
                transient, windows = measured(deck, text, returncode)
                figures.update(transient_figures(gate, side, transient, windows, leakage))
            entry[side] = figures
        results["cells"][gate.cell] = entry

    gate = GATES[SECOND_CELL]
    liberty = liberty_figures(OUR_LIBERTY, gate.cell, gate.pin, gate.output)
    results["second_simulation"] = {"cell": SECOND_CELL, "liberty": liberty}
    failures = second_simulation(results["cells"][SECOND_CELL]["ours"], liberty)
    results["run"] = {"ngspice": ngspice_version(ngspice), "decks": len(decks), "count": count.as_dict(),
                      "corner": CORNER, "slew_ns": SLEW, "load_pf": LOAD}
    return results, failures


def report(results):
    lines = [f"{'cell':<34} {'pin':>6} {'input':>7} {'rise':>7} {'fall':>7} {'E rise':>8} {'E fall':>8} "
             f"{'E cycle':>8} {'leak':>8}",
             f"{'':<34} {'':>6} {'fF':>7} {'ps':>7} {'ps':>7} {'fJ':>8} {'fJ':>8} {'fJ':>8} {'pW':>8}"]
    for cell, entry in results["cells"].items():
        for side in SIDES:
            figures = entry[side]
            label = cell if side == "ours" else f"  {entry['kit_label']}"
            if entry["pin"]:
                delay, energy = figures["delay_ps"], figures["energy_fj"]
                lines.append(f"{label:<34} {entry['pin'] + '>' + entry['output']:>6} {figures['input_ff']:>7.3f} "
                             f"{delay['rise']:>7.1f} {delay['fall']:>7.1f} {energy['rise']:>8.3f} "
                             f"{energy['fall']:>8.3f} {energy['cycle']:>8.3f} {figures['leakage_mean_pw']:>8.1f}")
            else:
                lines.append(f"{label:<34} {'':>6} {'':>7} {'':>7} {'':>7} {'':>8} {'':>8} {'':>8} "
                             f"{figures['leakage_mean_pw']:>8.1f}")
    lines.append("")
    second = results["second_simulation"]
    ours, liberty = results["cells"][second["cell"]]["ours"], second["liberty"]
    lines.append(f"{second['cell']} against our Liberty at {SLEW} ns and {LOAD} pF: cell_rise "
                 f"{ours['delay_ps']['rise']:.2f} ps ({liberty['delay_ps']['rise']:.2f}), cell_fall "
                 f"{ours['delay_ps']['fall']:.2f} ps ({liberty['delay_ps']['fall']:.2f}), cycle energy "
                 f"{ours['energy_fj']['cycle']:.3f} fJ ({liberty['energy_fj']:.3f}), input "
                 f"{ours['input_ff']:.4f} fF ({liberty['input_ff']:.4f})")
    count = results["run"]["count"]
    lines.append(f"{results['run']['decks']} decks, {count['runs']} runs, {count['iterations']} iterations, "
                 f"count {count['cost']}, {count['seconds']:.1f} CPU seconds ({results['run']['ngspice']})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv)
    try:
        results, failures = run(options.jobs)
        results["failures"] = failures
        RUN_DIR.mkdir(parents=True, exist_ok=True)
        RESULTS.write_text(json.dumps(results, indent=1) + "\n")
    except SimError as error:
        print(f"gate_bench: {error}", file=sys.stderr)
        return 1
    print(report(results))
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
