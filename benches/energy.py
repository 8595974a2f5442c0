#!/usr/bin/env python3
"""The flop energy bench: DFFRN_X1, SYNC2RN_X1 and RSTSYNC_X1 beside the kit flop sg13g2_dfrbpq_1, all
extracted by `signoff extract`, at typ_1p20V_25C.

Every cell and kit arrangement runs three decks on the shared runner sim.ngspice:
- the cycle deck, D changing every other cycle, which gives the energy per cycle and the ratios. Its
  circuit, stimulus and energy measures are those of benches/energy.sp, which this script writes and
  signoff runs as the bench named energy;
- the held deck, D held high, which gives the energy of each clock edge and the levels of every net
  around one edge of each kind, for the hand check;
- the leakage deck, one instance for each state of D, Q and RN, CLK low.

It prints the figures and writes them to build/energy/energy.json. It stops, naming the cell and the
deck, on an ngspice error, a failed measure, a missing netlist, a Q that does not follow D or a state
that is not held. It fails, after printing, when the kit flop's figures leave the kit's own or
DFFRN_X1's leave our Liberty's. The hand check of each edge is printed, and tests/test_energy.py
holds it."""
import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from sim.ngspice import (SimError, checked_measures, counted, extract, extracted, find_ngspice,  # noqa: E402
                         model_library, ngspice_version, pdk_root, prepare_workers, run_counted_decks, transistors)
import flop_figures  # noqa: E402

RUN_DIR = ROOT / "build/energy"
EXTRACTED_DIR = ROOT / "build/extracted"
RESULTS = RUN_DIR / "energy.json"
SIGNOFF_DECK = ROOT / "benches/energy.sp"
SIGNOFF_CONFIG = "signoff/dds11t.toml"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
LOAD_COST = 330                    # transistor iterations a netlist load is counted as, char/cost.py's

# CORNER
VDD = 1.2
TEMPERATURE = 25
SECTION = "mos_tt"                 # of cornerMOSlv.lib

# STIMULUS, in ps
PERIOD = 2000                      # 500 MHz
EDGE = 50                          # straight ramps, 0 to 100%
CLOCK_DELAY = 500                  # start of the first rising CLK edge
RESET_RELEASE = 2000               # start of the RN rising edge, CLK low
DATA_DELAY = 500                   # from the start of a rising CLK edge to the start of a D edge
DATA_CYCLES = 2                    # D changes every other cycle
SETTLE_CYCLES = 4
COUNT_CYCLES = 16
LOAD = 5                           # fF on Q
STEP = 5                           # largest transient step
SAMPLE_BEFORE = 100                # Q is read this long before a rising CLK edge starts
LEVELS_BEFORE = 10                 # nets are read this long before an edge starts, for the hand check
HAND_CYCLE = 10                    # the clock cycle whose edges the hand check reads

# LEAKAGE
LEAKAGE_STOP = 10e-6               # s, long enough for nodes inside off stacks to settle by leakage
LEAKAGE_STEP = 1e-6                # s, largest step once the inputs are still
LEAKAGE_SETTLED = 0.02             # the supply current at the stop and at half of it may differ by this share
STATE_EDGE = 1000                  # ps between the set-up edges of a leakage state

# BOUNDS
RAIL = 0.1                         # of VDD, how near its rail a level must read
HAND_FACTOR = 1.5                  # hand C V^2 of an edge against the simulation
KIT_HELD_SUPPLY_FJ = 21.9          # the project's figure for sg13g2_dfrbpq_1's supply energy a cycle, D held high
KIT_HELD_TOLERANCE = 0.05
KIT_TCQ_TOLERANCE = 0.25           # of the kit Liberty's clock-to-Q
SECOND_TOLERANCE = 0.05            # DFFRN_X1's CLK charge and leakage against our Liberty
OUR_LIBERTY = ROOT / "lib/dds11t_typ_1p20V_25C.lib"

# THE KIT'S MOSFETS at mos_tt, from sg13g2_moslv_parm.lib (toxo, toxovo, lov at pre_layout=0, cjorbot,
# cjorsti), whose mos_tt factors in cornerMOSlv.lib are all 1. tests/test_energy.py reads them back.
EPSILON_OX = 3.9 * 8.8541878128e-12
MOS = {
    "sg13_lv_nmos": {"toxo": 2.2404e-9, "toxovo": 2.2404e-9, "lov": 2.9423e-8 - 9e-9, "cjorbot": 0.00097636,
                     "cjorsti": 2.5279e-11},
    "sg13_lv_pmos": {"toxo": 1.9704e-9, "toxovo": 1.9704e-9, "lov": 2.5254e-8 - 8.85e-9, "cjorbot": 0.00086306,
                     "cjorsti": 3.1915e-11},
}

KIT_CELL = "sg13g2_dfrbpq_1"
PORTS = {
    "DFFRN_X1": ("D", "CLK", "RN", "Q", "VDD", "VSS"),
    "SYNC2RN_X1": ("D", "CLK", "RN", "Q", "VDD", "VSS"),
    "RSTSYNC_X1": ("CLK", "RN", "Q", "VDD", "VSS"),
    KIT_CELL: ("Q", "CLK", "D", "RESET_B", "VDD", "VSS"),
}


class BenchError(SimError):
    pass


@dataclass(frozen=True)
class Config:
    """One cell, or an arrangement of kit flops, on the bench. latency is the rising CLK edges from D
    to Q, 0 where D is tied high inside; stages are the flops that Q settles through."""
    tag: str
    label: str
    latency: int
    stages: int
    hand: bool                     # hand-checked per edge
    instances: tuple               # (instance suffix, cell) of each flop, in order from D to Q

    @property
    def cells(self):
        """The netlists it includes."""
        return tuple(sorted({cell for _, cell in self.instances}))


def flop(cell):
    return (("", cell),)


PAIR = (("a", KIT_CELL), ("b", KIT_CELL))
CONFIGS = {
    "dffrn": Config("dffrn", "DFFRN_X1", 1, 1, True, flop("DFFRN_X1")),
    "kit_x1": Config("kit_x1", KIT_CELL, 1, 1, True, flop(KIT_CELL)),
    "sync2rn": Config("sync2rn", "SYNC2RN_X1", 2, 2, False, flop("SYNC2RN_X1")),
    "kit_x2": Config("kit_x2", f"2 x {KIT_CELL}", 2, 2, False, PAIR),
    "rstsync": Config("rstsync", "RSTSYNC_X1", 0, 2, False, flop("RSTSYNC_X1")),
    "kit_x2_tied": Config("kit_x2_tied", f"2 x {KIT_CELL}, first D tied high", 0, 2, False, PAIR),
}

# figure name, ours, the kit's; the specification bounds the first two, and RSTSYNC_X1's is a figure alone
RATIOS = (("dffrn_vs_kit", "dffrn", "kit_x1"), ("sync2rn_vs_kit", "sync2rn", "kit_x2"),
          ("rstsync_vs_kit", "rstsync", "kit_x2_tied"))


@dataclass
class Deck:
    name: str
    label: str                     # cell and deck, for messages
    text: str
    measures: list = field(default_factory=list)
    instances: list = field(default_factory=list)    # cells it instantiates, which weigh its count


# INSTANCES
def instance_lines(config, tag, d, clk, rn, q, vdd):
    """The flops of a configuration between these nodes. Kit flops in series pass Q to the next D."""
    lines = []
    for index, (suffix, cell) in enumerate(config.instances):
        name = f"X{tag}{suffix}"
        last = index == len(config.instances) - 1
        out = q if last else f"{q}_{suffix}"
        if cell == KIT_CELL:
            data = vdd if config.latency == 0 and index == 0 else d
            lines.append(f"{name} {out} {clk} {data} {rn} {vdd} 0 {cell}")
            d = out
        elif cell == "RSTSYNC_X1":
            lines.append(f"{name} {clk} {rn} {out} {vdd} 0 {cell}")
        else:
            lines.append(f"{name} {d} {clk} {rn} {out} {vdd} 0 {cell}")
    return lines


def net_prefix(tag):
    """How ngspice names a net inside the single flop of a configuration."""
    return f"x{tag}.".lower()


# WAVEFORMS
def edge_start(index):
    """Start of rising CLK edge index, in ps."""
    return CLOCK_DELAY + index * PERIOD


def clock_pulse():
    return f"pulse(0 {{vdd}} {CLOCK_DELAY}p {EDGE}p {EDGE}p {PERIOD // 2 - EDGE}p {PERIOD}p)"


def reset_pwl():
    return f"pwl(0 0 {RESET_RELEASE}p 0 {RESET_RELEASE + EDGE}p {{vdd}})"


def data_pulse():
    high = DATA_CYCLES * PERIOD
    return f"pulse(0 {{vdd}} {CLOCK_DELAY + DATA_DELAY}p {EDGE}p {EDGE}p {high - EDGE}p {2 * high}p)"


def data_level(time):
    """1 or 0, the level of the cycle deck's D at a time in ps that lies outside its edges."""
    start = CLOCK_DELAY + DATA_DELAY
    if time < start:
        return 0
    phase = (time - start) % (2 * DATA_CYCLES * PERIOD)
    if phase < EDGE or DATA_CYCLES * PERIOD <= phase < DATA_CYCLES * PERIOD + EDGE:
        raise BenchError(f"{time} ps lies on an edge of D")
    return int(phase < DATA_CYCLES * PERIOD)


def window():
    return SETTLE_CYCLES * PERIOD, (SETTLE_CYCLES + COUNT_CYCLES) * PERIOD


def window_edges():
    start, stop = window()
    return [index for index in range(stop // PERIOD + 1) if start <= edge_start(index) < stop]


def data_rises():
    start, stop = window()
    first, period = CLOCK_DELAY + DATA_DELAY, 2 * DATA_CYCLES * PERIOD
    return [time for time in range(first, stop, period) if time >= start]


def expected_q(config, index):
    """Q just before rising CLK edge index of the cycle deck."""
    if config.latency == 0:
        return 1 if index > config.stages else 0
    source = index - config.latency
    if source < 1:                 # edge 0 comes while RN is low
        return 0
    return data_level(edge_start(source))


# CYCLE DECK
def cycle_body(configs):
    """The circuit, stimulus and energy measures of the cycle deck, with {vdd} for the supply, as
    benches/energy.sp holds them."""
    start, stop = window()
    lines = []
    for config in configs:
        tag = config.tag
        lines += [f"* {config.label}", f"VSUP_{tag} vdd_{tag} 0 {{vdd}}", f"VCLK_{tag} clk_{tag} 0 {clock_pulse()}",
                  f"VRN_{tag} rn_{tag} 0 {reset_pwl()}"]
        if config.latency:
            lines.append(f"VD_{tag} d_{tag} 0 {data_pulse()}")
        lines += instance_lines(config, tag, f"d_{tag}", f"clk_{tag}", f"rn_{tag}", f"q_{tag}", f"vdd_{tag}")
        lines += [f"CL_{tag} q_{tag} 0 {LOAD}f", ""]
    lines += [f".tran {STEP}p {stop}p 0 {STEP}p", ""]
    measures = []
    for config in configs:
        tag = config.tag
        names = [f"qs_{tag}"]
        lines.append(f".meas tran qs_{tag} integ i(VSUP_{tag}) from={start}p to={stop}p")
        for index in window_edges():
            rise = edge_start(index)
            names.append(f"qc_{tag}_{index:02d}")
            lines.append(f".meas tran {names[-1]} integ i(VCLK_{tag}) from={rise}p to={rise + PERIOD // 2}p")
        if config.latency:
            for rise in data_rises():
                names.append(f"qd_{tag}_{rise // PERIOD:02d}")
                lines.append(f".meas tran {names[-1]} integ i(VD_{tag}) "
                             f"from={rise}p to={rise + DATA_CYCLES * PERIOD}p")
        lines.append(f".meas tran e_{tag} param='-vdd * ({' + '.join(names)}) / {COUNT_CYCLES}'")
        measures += names + [f"e_{tag}"]
    for name, ours, kit in RATIOS:
        if ours in {config.tag for config in configs}:
            lines.append(f".meas tran {name} param='e_{ours} / e_{kit}'")
            measures.append(name)
    return lines, measures


def cycle_checks(configs):
    """The cycle deck's own reads for the bench: Q before each counted rising CLK edge, and the first
    Q crossings after the first counted cycle, for clock-to-Q."""
    start, _ = window()
    lines, measures = [], []
    for config in configs:
        tag = config.tag
        for index in window_edges():
            name = f"ql_{tag}_{index:02d}"
            lines.append(f".meas tran {name} find v(q_{tag}) at={edge_start(index) - SAMPLE_BEFORE}p")
            measures.append(name)
        if config.latency:
            for sense in ("rise", "fall"):
                name = f"q{sense}_{tag}"
                lines.append(f".meas tran {name} when v(q_{tag})={{vdd / 2}} {sense}=1 td={start + PERIOD}p")
                measures.append(name)
    return lines, measures


def signoff_deck(configs):
    """benches/energy.sp: the cycle deck as signoff runs it, with the models and cells its own."""
    body, _ = cycle_body(configs)
    title = ("* Flop energy a cycle, DFFRN_X1, SYNC2RN_X1 and RSTSYNC_X1 beside sg13g2_dfrbpq_1, "
             f"D changing every other cycle; {COUNT_CYCLES} cycles after {SETTLE_CYCLES}")
    note = ["* Written by benches/energy.py, which runs the same circuit, stimulus and measures with the "
            "extracted netlists", ""]
    return "\n".join([title, *note, *body, ".end"]) + "\n"


def head(config_cells, title):
    lines = [f"* {title}"]
    lines += [f".include {cell}.spice" for cell in config_cells]
    lines += [f".lib {model_library()} {SECTION}", f".temp {TEMPERATURE}", f".param vdd={VDD:g}", ""]
    return lines


def control():
    return ["", ".control", "set num_threads=1", *counted(), "quit", ".endc", ".end"]


def filled(lines):
    """A deck's text. The supply is the parameter vdd, as signoff gives it; a measure's level is a number."""
    return "\n".join(lines).replace("{vdd / 2}", f"{VDD / 2:g}") + "\n"


def cycle_deck(configs):
    body, measures = cycle_body(configs)
    checks, check_measures = cycle_checks(configs)
    cells = sorted({cell for config in configs for cell in config.cells})
    lines = head(cells, "flop energy a cycle, D changing every other cycle") + body + checks + control()
    return Deck("cycle", "cycle deck", filled(lines), measures + check_measures,
                [cell for config in configs for _, cell in config.instances])


# HELD DECK
def held_deck(config, nets):
    """D held high: the supply charge in each rising and falling CLK window, the CLK source's charge
    in each rising one, Q before each rising edge, and every net around the hand check's edges."""
    tag = config.tag
    start, stop = window()
    lines = head(config.cells, f"{config.label}: energy of each CLK edge, D held high")
    lines += [f"VSUP_{tag} vdd_{tag} 0 {{vdd}}", f"VCLK_{tag} clk_{tag} 0 {clock_pulse()}",
              f"VRN_{tag} rn_{tag} 0 {reset_pwl()}"]
    if config.latency:
        lines.append(f"VD_{tag} d_{tag} 0 {{vdd}}")
    lines += instance_lines(config, tag, f"d_{tag}", f"clk_{tag}", f"rn_{tag}", f"q_{tag}", f"vdd_{tag}")
    lines += [f"CL_{tag} q_{tag} 0 {LOAD}f", "", f".tran {STEP}p {stop}p 0 {STEP}p", ""]
    measures = []

    def measure(name, body):
        lines.append(f".meas tran {name} {body}")
        measures.append(name)

    for index in window_edges():
        rise, fall = edge_start(index), edge_start(index) + PERIOD // 2
        measure(f"sr_{index:02d}", f"integ i(VSUP_{tag}) from={rise}p to={fall}p")
        measure(f"sf_{index:02d}", f"integ i(VSUP_{tag}) from={fall}p to={fall + PERIOD // 2}p")
        measure(f"cr_{index:02d}", f"integ i(VCLK_{tag}) from={rise}p to={fall}p")
        measure(f"ql_{index:02d}", f"find v(q_{tag}) at={rise - SAMPLE_BEFORE}p")
    if config.hand:
        for moment, time in level_times().items():
            for position, net in enumerate(nets):
                measure(f"n{position}_{moment}", f"find v({net}) at={time}p")
    return Deck(f"held_{tag}", f"{config.label}, held deck", filled(lines + control()), measures,
                [cell for _, cell in config.instances])


def level_times():
    rise = edge_start(HAND_CYCLE)
    fall = rise + PERIOD // 2
    return {"before": rise - LEVELS_BEFORE, "high": fall - LEVELS_BEFORE, "after": rise + PERIOD - LEVELS_BEFORE}


# LEAKAGE DECK
def leakage_states(config):
    """(name, D, Q, RN) of each state; D is None where it is tied inside."""
    if config.latency == 0:
        return [("Q0_RN0", None, 0, 0), ("Q0_RN1", None, 0, 1), ("Q1_RN1", None, 1, 1)]
    return [(f"D{d}_Q{q}_RN{rn}", d, q, rn) for rn in (0, 1) for q in (0, 1) for d in (0, 1) if rn or not q]


def state_sources(config, name, d, q, rn):
    """PWL sources that set a state up with CLK ending low: RN released, the stored level clocked
    through every stage, then D set to its final level."""
    time, corners = STATE_EDGE, {"clk": [(0, 0)], "rn": [(0, 0)], "d": [(0, q if d is not None else 0)]}

    def edge(pin, level):
        nonlocal time
        previous = corners[pin][-1][1]
        corners[pin] += [(time, previous), (time + EDGE, level)]
        time += STATE_EDGE

    if rn:
        edge("rn", 1)
        for _ in range(config.stages if q or config.latency else 0):
            edge("clk", 1)
            edge("clk", 0)
    if d is not None and d != q:
        edge("d", d)
    sources = []
    for pin, points in corners.items():
        if pin == "d" and d is None:
            continue
        text = " ".join(f"{at}p {level * VDD:g}" for at, level in points)
        sources.append(f"V{pin.upper()}_{name} {pin}_{name} 0 pwl({text})")
    return sources, time


def leakage_deck(config):
    states = leakage_states(config)
    lines = head(config.cells, f"{config.label}: leakage in each state, CLK low")
    for name, d, q, rn in states:
        sources, _ = state_sources(config, name, d, q, rn)
        lines += [f"VSUP_{name} vdd_{name} 0 {{vdd}}", *sources]
        lines += instance_lines(config, name, f"d_{name}", f"clk_{name}", f"rn_{name}", f"q_{name}", f"vdd_{name}")
        lines.append("")
    stop = LEAKAGE_STOP
    # Gear's method, since the trapezoidal rule rings on the long steps of still inputs and moved these
    # currents by a quarter from point to point.
    lines += [".option method=gear", f".tran 10p {stop:g} 0 {LEAKAGE_STEP:g}", ""]
    measures = []
    for name, d, _, rn in states:
        # the supply's current and that of the input sources that stand high, as power into the cell
        for moment, at in (("half", stop / 2), ("end", stop)):
            powered = [f"VSUP_{name}"] + [f"V{pin}_{name}" for pin, level in (("RN", rn), ("D", d)) if level]
            for source in powered:
                measures.append(f"i_{source.lower()}_{moment}")
                lines.append(f".meas tran {measures[-1]} find i({source}) at={at:g}")
            measures.append(f"q_{name}_{moment}")
            lines.append(f".meas tran {measures[-1]} find v(q_{name}) at={at:g}")
    return Deck(f"leakage_{config.tag}", f"{config.label}, leakage deck", filled(lines + control()), measures,
                [cell for _ in states for _, cell in config.instances])


# JUDGING
def level_of(voltage):
    if voltage <= RAIL * VDD:
        return 0
    if voltage >= (1 - RAIL) * VDD:
        return 1
    return None


def measured(deck, text, returncode):
    return checked_measures(deck.label, deck.measures, text, returncode, BenchError)[0]


def check_follows(config, values, prefix, expected, where):
    """Q before each counted rising CLK edge must be at the expected rail."""
    wrong = []
    for index in window_edges():
        voltage = values[f"{prefix}{index:02d}"]
        if level_of(voltage) != expected(index):
            wrong.append(f"edge {index}: Q at {voltage:.3f} V, expected {expected(index)}")
    if wrong:
        raise BenchError(f"{config.label}, {where}: Q does not follow D: " + "; ".join(wrong[:4]))


def cycle_energy(config, values):
    """fJ a cycle: the supply's, the CLK source's on its rising edges and the D source's on its."""
    tag = config.tag
    clock = sum(values[f"qc_{tag}_{index:02d}"] for index in window_edges())
    data = sum(values[f"qd_{tag}_{rise // PERIOD:02d}"] for rise in data_rises()) if config.latency else 0.0
    scale = -VDD / COUNT_CYCLES * 1e15
    figures = {"supply": values[f"qs_{tag}"] * scale, "clock": clock * scale, "data": data * scale + 0.0}
    figures["cycle"] = figures["supply"] + figures["clock"] + figures["data"]
    deck_figure = values[f"e_{tag}"] * 1e15
    if not math.isclose(deck_figure, figures["cycle"], rel_tol=1e-5, abs_tol=1e-9):
        raise BenchError(f"{config.label}, cycle deck: e_{tag} = {deck_figure:.6g} fJ, the parts add up to "
                         f"{figures['cycle']:.6g} fJ")
    if figures["cycle"] <= 0:
        raise BenchError(f"{config.label}, cycle deck: the energy a cycle is {figures['cycle']:.4g} fJ")
    return figures


def clock_to_q(config, values):
    """ps from the middle of the rising CLK edge to Q at VDD/2, each Q edge's first in the window."""
    found = {}
    for sense in ("rise", "fall"):
        crossing = values[f"q{sense}_{config.tag}"] * 1e12
        index = math.floor((crossing - CLOCK_DELAY - EDGE / 2) / PERIOD)
        delay = crossing - (edge_start(index) + EDGE / 2)
        if not 0 < delay < PERIOD / 2:
            raise BenchError(f"{config.label}, cycle deck: Q crossed at {crossing:.1f} ps, not within half a "
                             "cycle after a rising CLK edge")
        found[sense] = delay
    return found


def edge_energy(config, values):
    """fJ of each CLK edge with D held high, the mean of the counted cycles: the supply's in the rising
    and falling windows, and the CLK source's in the rising one."""
    edges = window_edges()
    scale = -VDD / len(edges) * 1e15
    supply_rise = sum(values[f"sr_{index:02d}"] for index in edges) * scale
    supply_fall = sum(values[f"sf_{index:02d}"] for index in edges) * scale
    clock = sum(values[f"cr_{index:02d}"] for index in edges) * scale
    return {"rise": supply_rise + clock, "fall": supply_fall, "supply_rise": supply_rise, "clock_rise": clock,
            "supply": supply_rise + supply_fall}


def leakage(config, values, states):
    """pW in each state, the power that the supply and the high input sources deliver at the stop."""
    found = {}
    for name, d, q, _ in states:
        for moment in ("half", "end"):
            level = level_of(values[f"q_{name}_{moment}"])
            if level != q:
                raise BenchError(f"{config.label}, leakage deck: Q is at {values[f'q_{name}_{moment}']:.3f} V "
                                 f"in state {name}, expected {q}")
        power = {}
        for moment in ("half", "end"):
            currents = [value for key, value in values.items()
                        if key.endswith(f"_{name.lower()}_{moment}") and key.startswith("i_")]
            power[moment] = -VDD * sum(currents) * 1e12
        if power["end"] <= 0:
            raise BenchError(f"{config.label}, leakage deck: {power['end']:.4g} pW in state {name}")
        if abs(power["end"] - power["half"]) > LEAKAGE_SETTLED * power["end"]:
            raise BenchError(f"{config.label}, leakage deck: {power['half']:.4g} pW at "
                             f"{LEAKAGE_STOP / 2:g} s and {power['end']:.4g} pW at {LEAKAGE_STOP:g} s in state "
                             f"{name}, not settled within {LEAKAGE_SETTLED:.0%}")
        found[name] = power["end"]
    return found


# HAND CHECK
def parse_value(text):
    """A SPICE number with its scale letter."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not found:
        raise BenchError(f"{text!r} is not a number")
    return float(found.group(1)) * scales.get(found.group(2), 1.0)


def gate_capacitance(model, w, l):
    """Cox W L and the overlap on both sides, in F."""
    mos = MOS[model]
    return EPSILON_OX / mos["toxo"] * w * l + 2 * EPSILON_OX / mos["toxovo"] * mos["lov"] * w


def junction_capacitance(model, area, perimeter):
    mos = MOS[model]
    return mos["cjorbot"] * area + mos["cjorsti"] * perimeter


def node_capacitance(text, source):
    """F on each net of a flat extracted subcircuit: the wiring capacitors on it, the gates on it and
    the drain and source junctions on it, from w, l, ad, pd, as and ps."""
    capacitance = {}
    body = re.search(r"^\s*\.subckt\s.*?$(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not body:
        raise BenchError(f"{source}: no subcircuit")

    def add(net, value):
        capacitance[net.lower()] = capacitance.get(net.lower(), 0.0) + value

    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        try:
            if kind == "C":
                if len(fields) != 4:
                    raise BenchError(f"{source}: capacitor line does not parse: {line.strip()}")
                value = parse_value(fields[3])
                if fields[1].lower() != fields[2].lower():
                    add(fields[1], value)
                    add(fields[2], value)
            elif kind in "XM":
                drain, gate, source_net, _, model = fields[1:6]
                if model not in MOS:
                    raise BenchError(f"{source}: {fields[0]} is a {model}, not a kit MOSFET the hand check knows")
                sizes = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
                w, l = parse_value(sizes["w"]), parse_value(sizes["l"])
                many = parse_value(sizes.get("m", "1"))
                add(gate, many * gate_capacitance(model, w, l))
                add(drain, many * junction_capacitance(model, parse_value(sizes["ad"]), parse_value(sizes["pd"])))
                add(source_net, many * junction_capacitance(model, parse_value(sizes["as"]),
                                                            parse_value(sizes["ps"])))
            else:
                raise BenchError(f"{source}: line does not parse: {line.strip()}")
        except (KeyError, ValueError) as error:
            raise BenchError(f"{source}: line does not parse ({error}): {line.strip()}") from None
    return capacitance


def subckt_nets(text, cell, source):
    """The nets of a flat subcircuit other than its ports, in order of first use."""
    ports = {port.lower() for port in PORTS[cell]}
    nets = []
    for net in node_capacitance(text, source):
        if net not in ports and net not in nets:
            nets.append(net)
    return nets


def rising_nets(before, after):
    """Nets that go from VSS to VDD: at most RAIL of VDD before and at least 1 - RAIL after."""
    return sorted(net for net in before if level_of(before[net]) == 0 and level_of(after[net]) == 1)


def hand_energy(capacitance, nets):
    """C V^2 in fJ of these nets."""
    return sum(capacitance[net] for net in nets) * VDD ** 2 * 1e15


def within_factor(first, second, factor):
    """Whether two positive figures lie within a factor of each other."""
    if not (first > 0 and second > 0 and math.isfinite(first) and math.isfinite(second)):
        return False
    return max(first / second, second / first) <= factor


def hand_check(config, netlist, values, nets, simulated):
    """The hand C V^2 of each edge beside its simulated energy. The CLK net is read like the others:
    it rises at the rising edge, charged by the CLK source, whose charge the rising edge's energy holds."""
    capacitance = node_capacitance(netlist, config.label)
    levels = {moment: {net: values[f"n{position}_{moment}"] for position, net in enumerate(nets)}
              for moment in level_times()}
    found = {}
    for edge, (before, after) in {"rise": ("before", "high"), "fall": ("high", "after")}.items():
        rising = rising_nets(levels[before], levels[after])
        hand = hand_energy(capacitance, rising)
        found[edge] = {"hand": hand, "simulated": simulated[edge], "nets": rising,
                       "within": within_factor(hand, simulated[edge], HAND_FACTOR)}
    return found


# KIT REFERENCES
def kit_clock_to_q_liberty(path):
    """ps of the kit Liberty's CLK to Q, by Q edge, at our CLK ramp (20% to 80%) and Q load."""
    try:
        library = flop_figures.read_library(path)
        cell = flop_figures.cell_group(library, KIT_CELL)
        slew = 0.6 * EDGE / 1000
        return {sense: flop_figures.lookup(*flop_figures.timing_table(library, cell, "Q", "CLK", "rising_edge",
                                                                       f"cell_{sense}"), slew, LOAD / 1000) * 1000
                for sense in ("rise", "fall")}
    except (flop_figures.FigureError, IndexError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None


def kit_failures(held_supply, bench_tcq, liberty_tcq):
    failures = []
    if abs(held_supply - KIT_HELD_SUPPLY_FJ) > KIT_HELD_TOLERANCE * KIT_HELD_SUPPLY_FJ:
        failures.append(f"{KIT_CELL}: supply energy {held_supply:.2f} fJ a cycle with D held high, the "
                        f"project's figure is {KIT_HELD_SUPPLY_FJ} fJ")
    for sense in ("rise", "fall"):
        measured_ps, expected_ps = bench_tcq[sense], liberty_tcq[sense]
        if abs(measured_ps - expected_ps) > KIT_TCQ_TOLERANCE * expected_ps:
            failures.append(f"{KIT_CELL}: clock-to-Q with Q {sense} {measured_ps:.1f} ps on the bench, "
                            f"{expected_ps:.1f} ps in the kit Liberty")
    return failures


# SECOND SIMULATION: DFFRN_X1 on this bench against our Liberty, which char/ made from other decks
def liberty_when(name):
    """The Liberty `when` of a leakage state with CLK low: D1_Q0_RN1 is D&!CLK&RN&!Q."""
    levels = dict(re.findall(r"([A-Z]+)(\d)", name))
    order = [("D", levels.get("D")), ("CLK", "0"), ("RN", levels.get("RN")), ("Q", levels.get("Q"))]
    return "&".join(("" if level == "1" else "!") + pin for pin, level in order if level is not None)


def liberty_figures(path, cell):
    """CLK's rise_capacitance in fF and the leakage of each `when` in pW, from a Liberty file."""
    try:
        library = flop_figures.read_library(path)
        group = flop_figures.cell_group(library, cell)
        pins = [pin for pin in group.get_groups("pin") if flop_figures.plain(pin.args[0]) == "CLK"]
        if len(pins) != 1:
            raise BenchError(f"{path}: {cell} has {len(pins)} pins CLK")
        clock = float(pins[0]["rise_capacitance"]) * 1000
        states = {}
        for leak in group.get_groups("leakage_power"):
            states[flop_figures.plain(leak["when"]).strip('"')] = float(leak["value"])
    except (flop_figures.FigureError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: {cell}: cannot read CLK rise_capacitance or leakage_power ({error})") from None
    return clock, states


def second_simulation(figures, clock_ff, states, tolerance=SECOND_TOLERANCE):
    """Failures of DFFRN_X1's bench figures against the Liberty's: the CLK source's charge on a rising
    edge over VDD, against rise_capacitance, and the leakage of each state, each within tolerance."""
    failures = []
    measured_ff = figures["edges"]["clock_rise"] / VDD ** 2
    if not abs(measured_ff - clock_ff) <= tolerance * clock_ff:
        failures.append(f"DFFRN_X1: the CLK source charges {measured_ff:.4f} fF a rising edge on the bench, "
                        f"the Liberty's rise_capacitance is {clock_ff:.4f} fF")
    for name, value in figures["leakage_pw"].items():
        when = liberty_when(name)
        if when not in states:
            failures.append(f"DFFRN_X1: the Liberty has no leakage_power when {when}")
        elif not abs(value - states[when]) <= tolerance * states[when]:
            failures.append(f"DFFRN_X1: leakage {value:.2f} pW on the bench when {when}, {states[when]:.2f} pW "
                            "in the Liberty")
    return failures


# MAIN
def netlists_for(started):
    return {cell: extracted(EXTRACTED_DIR, cell, ports, started) for cell, ports in PORTS.items()}


def run(jobs, liberty):
    ngspice = find_ngspice()
    started = extract(SIGNOFF_CONFIG, list(PORTS), ROOT)
    texts = netlists_for(started)
    devices = {cell: transistors(text, cell) for cell, text in texts.items()}
    configs = list(CONFIGS.values())

    decks = [cycle_deck(configs)]
    nets = {}
    for config in configs:
        if config.hand:
            cell = config.cells[0]
            nets[config.tag] = subckt_nets(texts[cell], cell, cell)
            probes = [net_prefix(config.tag) + net for net in nets[config.tag]] + [f"clk_{config.tag}"]
            nets[config.tag].append("clk")     # the CLK net, charged by the CLK source
        else:
            probes = []
        decks.append(held_deck(config, probes))
    decks += [leakage_deck(config) for config in configs]

    folders = prepare_workers(RUN_DIR, min(jobs, len(decks)), texts)
    weights = {deck.name: sum(devices[cell] for cell in deck.instances) for deck in decks}
    outputs, count = run_counted_decks(ngspice, decks, folders, weights, LOAD_COST)
    by_name = {deck.name: (deck, outputs[deck.name]) for deck in decks}

    deck, (text, returncode) = by_name["cycle"]
    cycle = measured(deck, text, returncode)
    results, failures = {"configs": {}}, []
    for config in configs:
        figures = {"label": config.label}
        check_follows(config, cycle, f"ql_{config.tag}_", lambda index, c=config: expected_q(c, index), "cycle deck")
        figures["cycle"] = cycle_energy(config, cycle)
        if config.latency:
            figures["clock_to_q_ps"] = clock_to_q(config, cycle)

        deck, (text, returncode) = by_name[f"held_{config.tag}"]
        held = measured(deck, text, returncode)
        check_follows(config, held, "ql_", lambda index: 1 if config.latency else expected_q(config, index),
                      "held deck")
        figures["edges"] = edge_energy(config, held)
        if config.hand:
            cell = config.cells[0]
            # printed here and held by tests/test_energy.py, where each edge beyond the factor is a listed miss
            figures["hand"] = hand_check(config, texts[cell], held, nets[config.tag], figures["edges"])

        deck, (text, returncode) = by_name[f"leakage_{config.tag}"]
        figures["leakage_pw"] = leakage(config, measured(deck, text, returncode), leakage_states(config))
        figures["leakage_mean_pw"] = sum(figures["leakage_pw"].values()) / len(figures["leakage_pw"])
        results["configs"][config.tag] = figures

    results["ratios"] = {name: results["configs"][ours]["cycle"]["cycle"] / results["configs"][kit]["cycle"]["cycle"]
                         for name, ours, kit in RATIOS}
    kit = results["configs"]["kit_x1"]
    results["kit_liberty_clock_to_q_ps"] = liberty
    failures += kit_failures(kit["edges"]["supply"], kit["clock_to_q_ps"], liberty)
    failures += second_simulation(results["configs"]["dffrn"], *liberty_figures(OUR_LIBERTY, "DFFRN_X1"))
    results["run"] = {"ngspice": ngspice_version(ngspice), "decks": len(decks), "count": count.as_dict(),
                      "corner": "typ_1p20V_25C"}
    return results, failures


def report(results):
    lines = [f"{'cell':<42} {'cycle':>8} {'supply':>8} {'CLK':>7} {'D':>7} {'rise':>8} {'fall':>8} {'leak':>8}",
             f"{'':<42} {'fJ':>8} {'fJ':>8} {'fJ':>7} {'fJ':>7} {'fJ':>8} {'fJ':>8} {'pW':>8}"]
    for figures in results["configs"].values():
        cycle, edges = figures["cycle"], figures["edges"]
        lines.append(f"{figures['label']:<42} {cycle['cycle']:>8.2f} {cycle['supply']:>8.2f} {cycle['clock']:>7.2f} "
                     f"{cycle['data']:>7.2f} {edges['rise']:>8.2f} {edges['fall']:>8.2f} "
                     f"{figures['leakage_mean_pw']:>8.1f}")
    lines.append("")
    for figures in results["configs"].values():
        states = ", ".join(f"{name} {value:.1f}" for name, value in figures["leakage_pw"].items())
        lines.append(f"leakage of {figures['label']} (pW, CLK low): {states}")
        for edge, found in figures.get("hand", {}).items():
            verdict = "within" if found["within"] else "beyond"
            lines.append(f"hand check of {figures['label']}, {edge} edge: {found['simulated']:.2f} fJ simulated, "
                         f"{found['hand']:.2f} fJ C V^2 of {' '.join(found['nets'])}, {verdict} a factor of "
                         f"{HAND_FACTOR}")
        if "clock_to_q_ps" in figures:
            lines.append(f"clock-to-Q of {figures['label']}: rise {figures['clock_to_q_ps']['rise']:.1f} ps, "
                         f"fall {figures['clock_to_q_ps']['fall']:.1f} ps")
    liberty = results["kit_liberty_clock_to_q_ps"]
    lines.append(f"kit Liberty clock-to-Q of {KIT_CELL}: rise {liberty['rise']:.1f} ps, fall {liberty['fall']:.1f} ps")
    lines.append("")
    for name, value in results["ratios"].items():
        lines.append(f"energy.{name} = {value:.4f}")
    count = results["run"]["count"]
    lines.append(f"{results['run']['decks']} decks, {count['runs']} runs, {count['iterations']} iterations, "
                 f"count {count['cost']}, {count['seconds']:.1f} CPU seconds ({results['run']['ngspice']})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--deck-only", action="store_true", help="write benches/energy.sp and stop")
    options = parser.parse_args(argv)
    try:
        SIGNOFF_DECK.write_text(signoff_deck(list(CONFIGS.values())))
        if options.deck_only:
            return 0
        liberty = kit_clock_to_q_liberty(pdk_root() / "ihp-sg13g2" / KIT_LIBERTY)
        results, failures = run(options.jobs, liberty)
        RUN_DIR.mkdir(parents=True, exist_ok=True)
        results["failures"] = failures
        RESULTS.write_text(json.dumps(results, indent=1) + "\n")
    except SimError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    print(report(results))
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
