#!/usr/bin/env python3
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parents[1]
RUN_DIR = ROOT / "build/bench_sizing"
NOTE = ROOT / "benches/flop_energy_schematic.md"
SAMPLE_DECK = ROOT / "benches/flop_energy_schematic.sp"     # copy of one deck
SAMPLE_NAME = "DFFRN_X1_extracted_toggle"
KIT_NETLIST = ROOT / "tests/fixtures/sg13g2_dfrbpq_1.spice"
EXTRACTED_DIR = ROOT / "build/extracted"
SIGNOFF_CONFIG = "signoff/dds11t.toml"
PDK = "ihp-sg13g2"
COMMAND = "make sizing"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# BENCH
VDD = 1.2
TEMPERATURE = 25
PERIOD = 2000                      # ps, 500 MHz
EDGE = 50                          # ps, straight ramps
CLOCK_DELAY = 500                  # ps, start of the first rising CLK edge
RESET_RELEASE = 2000               # ps, start of the RN rising edge
DATA_DELAY = 500                   # ps, from a rising CLK edge to the D edge
SETTLE_CYCLES = 4
COUNT_CYCLES = 16
LOAD = 5                           # fF on Q
STEP = 5                           # ps
JOBS = 8
PATTERN = (1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0)   # D held at CLK edges 1 to 12
FUNCTION_STOP = PERIOD * (len(PATTERN) + 2) + 1000
RESET_ASSERT = 6500                # ps, RN falls with CLK held

# REFERENCE FIGURES
KIT_SUPPLY_FJ = {"static": 21.9, "toggle": 55.0}
KIT_TOLERANCE = 0.05
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_TCQ_TOLERANCE = 0.25           # of the Liberty clock-to-Q
RATIO_TARGET = 0.8                 # our margin for the drawn cells
SPEC_RATIO = 1.0                   # the specification's bound, judged on the full energy bench

CASE_TEXT = {"static": "static", "toggle": "toggling"}
Q_EDGES = {"rise": ("rising", "cell_rise"), "fall": ("falling", "cell_fall")}
EDGE_WORDS = {1: "one edge", 2: "two edges"}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Config:
    name: str
    label: str
    view: str                      # schematic or extracted
    netlists: tuple
    latency: int                   # CLK edges from D to Q, 0 for the reset synchroniser
    instance: Callable


def _flop(cell):
    return lambda tag, d, clk, rn, q, vdd: [f"X{tag} {d} {clk} {rn} {q} {vdd} 0 {cell}"]


def _reset_synchroniser(tag, d, clk, rn, q, vdd):
    return [f"X{tag} {clk} {rn} {q} {vdd} 0 RSTSYNC_X1"]


def _kit_single(tag, d, clk, rn, q, vdd):
    return [f"X{tag} {q} {clk} {d} {rn} {vdd} 0 sg13g2_dfrbpq_1"]


def _kit_pair(tag, d, clk, rn, q, vdd):
    return [f"X{tag}a {q}_mid {clk} {d} {rn} {vdd} 0 sg13g2_dfrbpq_1",
            f"X{tag}b {q} {clk} {q}_mid {rn} {vdd} 0 sg13g2_dfrbpq_1"]


def _kit_pair_tied(tag, d, clk, rn, q, vdd):
    return _kit_pair(tag, vdd, clk, rn, q, vdd)


CELLS = {
    "DFFRN_X1": ("D", "CLK", "RN", "Q", "VDD", "VSS"),
    "SYNC2RN_X1": ("D", "CLK", "RN", "Q", "VDD", "VSS"),
    "RSTSYNC_X1": ("CLK", "RN", "Q", "VDD", "VSS"),
}
KIT_CELL = "sg13g2_dfrbpq_1"
KIT_PORTS = ("Q", "CLK", "D", "RESET_B", "VDD", "VSS")
KIT_FILE = f"{KIT_CELL}.spice"


def extracted_file(cell):
    return f"{cell}_extracted.spice"


CONFIGS = {
    "DFFRN_X1": Config("DFFRN_X1", "DFFRN_X1", "schematic", ("DFFRN_X1.spice",), 1, _flop("DFFRN_X1")),
    "SYNC2RN_X1": Config("SYNC2RN_X1", "SYNC2RN_X1", "schematic", ("SYNC2RN_X1.spice",), 2,
                         _flop("SYNC2RN_X1")),
    "RSTSYNC_X1": Config("RSTSYNC_X1", "RSTSYNC_X1", "schematic", ("RSTSYNC_X1.spice",), 0,
                         _reset_synchroniser),
    "DFFRN_X1_extracted": Config("DFFRN_X1_extracted", "DFFRN_X1", "extracted",
                                 (extracted_file("DFFRN_X1"),), 1, _flop("DFFRN_X1")),
    "SYNC2RN_X1_extracted": Config("SYNC2RN_X1_extracted", "SYNC2RN_X1", "extracted",
                                   (extracted_file("SYNC2RN_X1"),), 2, _flop("SYNC2RN_X1")),
    "RSTSYNC_X1_extracted": Config("RSTSYNC_X1_extracted", "RSTSYNC_X1", "extracted",
                                   (extracted_file("RSTSYNC_X1"),), 0, _reset_synchroniser),
    "kit_x1": Config("kit_x1", KIT_CELL, "extracted", (KIT_FILE,), 1, _kit_single),
    "kit_x2": Config("kit_x2", f"2 x {KIT_CELL}", "extracted", (KIT_FILE,), 2, _kit_pair),
    "kit_x2_tied": Config("kit_x2_tied", f"2 x {KIT_CELL}, D tied high", "extracted", (KIT_FILE,), 0,
                          _kit_pair_tied),
}

# ours, kit reference, cases compared
COMPARISONS = (
    ("DFFRN_X1", "kit_x1", ("static", "toggle")),
    ("DFFRN_X1_extracted", "kit_x1", ("static", "toggle")),
    ("SYNC2RN_X1", "kit_x2", ("static", "toggle")),
    ("SYNC2RN_X1_extracted", "kit_x2", ("static", "toggle")),
    ("RSTSYNC_X1", "kit_x2_tied", ("static",)),
    ("RSTSYNC_X1_extracted", "kit_x2_tied", ("static",)),
)


# NETLISTS
def load_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing netlist {path}")
    return path.read_text()


def cdl_to_spice(text, source):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    converted = []
    for line in joined:
        if line[:1] not in ("m", "M"):
            converted.append(line)
            continue
        fields = line.split()
        if len(fields) < 6 or fields[5].lower() not in MOS_MODELS:
            raise BenchError(f"{source}: cannot turn this M card into a kit device: {line.strip()}")
        converted.append("X" + line.strip())
    return "\n".join(converted) + "\n"


def subckt_ports(text, cell, source):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.I | re.M)
    if not match:
        raise BenchError(f"{source}: no subcircuit {cell}")
    return tuple(port.upper() for port in match.group(1).split())


def check_ports(text, cell, expected, source):
    ports = subckt_ports(text, cell, source)
    if ports != tuple(port.upper() for port in expected):
        raise BenchError(f"{source}: {cell} has ports {' '.join(ports)}, the bench expects {' '.join(expected)}")


def extract_command():
    return ["signoff", "extract", SIGNOFF_CONFIG, *CELLS]


def extract_layouts(run=subprocess.run):
    command = extract_command()
    try:
        result = run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("signoff not found on PATH, cannot extract the drawn cells") from None
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip()
        raise BenchError(f"`{' '.join(command)}` exited with {result.returncode}:\n{output}")


def load_extracted(directory, cell, started):
    path = Path(directory) / f"{cell}.spice"
    text = load_netlist(path)

    # Refuse a netlist that predates this extraction, since it comes from an earlier layout. The
    # second of slack covers coarse file times.
    if path.stat().st_mtime < started - 1:
        raise BenchError(f"{path} was not rewritten by signoff extract")
    check_ports(text, cell, CELLS[cell], path)
    return text


def prepare_netlists(run_dir):
    for cell, ports in CELLS.items():
        source = ROOT / f"cells/{cell}/{cell}.cdl"
        text = load_netlist(source)
        check_ports(text, cell, ports, source)
        (run_dir / f"{cell}.spice").write_text(cdl_to_spice(text, source))

    started = time.time()
    extract_layouts()
    for cell in CELLS:
        (run_dir / extracted_file(cell)).write_text(load_extracted(EXTRACTED_DIR, cell, started))

    kit = load_netlist(KIT_NETLIST)
    check_ports(kit, KIT_CELL, KIT_PORTS, KIT_NETLIST)
    (run_dir / KIT_FILE).write_text(kit)

    spiceinit = pdk_root() / PDK / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"missing {spiceinit}")
    shutil.copy(spiceinit, run_dir / ".spiceinit")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_library():
    path = pdk_root() / PDK / "libs.tech/ngspice/models/cornerMOSlv.lib"
    if not path.is_file():
        raise BenchError(f"missing model library {path}")
    return path


# LIBERTY
LIBERTY_TOKEN = re.compile(r'\s+|\\[ \t]*\r?\n|"[^"]*"|[(){}:;,]|[^\s(){}:;,"\\]+')
LIBERTY_MARKS = set("(){}:;,")
LIBERTY_UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1,pf"}
LIBERTY_LEVELS = {"slew_derate_from_library": 1, "slew_lower_threshold_pct_rise": 20,
                  "slew_upper_threshold_pct_rise": 80, "input_threshold_pct_rise": 50,
                  "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50}
LIBERTY_AXES = ("input_net_transition", "total_output_net_capacitance")


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict               # name to the list of its values, each a list of words
    groups: list


def liberty_tokens(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    tokens, position = [], 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise BenchError(f"{source}: cannot read the Liberty at {text[position:position + 40]!r}")
        position = match.end()
        token = match.group()
        if not token.isspace() and not token.startswith("\\"):
            tokens.append(token)
    return tokens


def liberty_word(token):
    return token[1:-1].strip() if token.startswith('"') else token


def parse_group_body(tokens, position, group, source):
    while True:
        if position >= len(tokens):
            raise BenchError(f"{source}: group {group.kind} ({group.name}) is not closed")
        name = tokens[position]
        if name == "}":
            return position + 1
        following = tokens[position + 1] if position + 1 < len(tokens) else None

        # name : value ;
        if following == ":":
            end = position + 2
            while end < len(tokens) and tokens[end] not in LIBERTY_MARKS:
                end += 1
            if end == len(tokens) or tokens[end] != ";" or end == position + 2:
                raise BenchError(f"{source}: attribute {name} in {group.kind} ({group.name}) does not parse")
            words = [liberty_word(token) for token in tokens[position + 2:end]]
            group.attributes.setdefault(name, []).append(words)
            position = end + 1
            continue

        # name (arguments) ; or name (arguments) { body }
        if following != "(":
            raise BenchError(f"{source}: unexpected {name!r} in {group.kind} ({group.name})")
        arguments, position = [], position + 2
        while tokens[position:position + 1] != [")"]:
            separator = [","] if arguments else []
            word = tokens[position + len(separator):position + len(separator) + 1]
            if tokens[position:position + len(separator)] != separator or not word or word[0] in LIBERTY_MARKS:
                raise BenchError(f"{source}: {name} in {group.kind} ({group.name}) does not parse")
            arguments.append(liberty_word(word[0]))
            position += len(separator) + 1
        closer = tokens[position + 1] if position + 1 < len(tokens) else None
        if closer == ";":
            group.attributes.setdefault(name, []).append(arguments)
            position += 2
        elif closer == "{":
            child = Group(name, ",".join(arguments), {}, [])
            group.groups.append(child)
            position = parse_group_body(tokens, position + 2, child, source)
        else:
            raise BenchError(f"{source}: {name} in {group.kind} ({group.name}) does not parse")


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing Liberty {path}")
    tokens = liberty_tokens(path.read_text(), path)
    if tokens[:2] != ["library", "("] or tokens[3:5] != [")", "{"]:
        raise BenchError(f"{path}: does not open with a library group")
    library = Group("library", liberty_word(tokens[2]), {}, [])
    if parse_group_body(tokens, 5, library, path) != len(tokens):
        raise BenchError(f"{path}: text after the end of the library group")
    return library


def liberty_attribute(group, name, source):
    values = group.attributes.get(name, [])
    if len(values) != 1:
        raise BenchError(f"{source}: {len(values)} {name} attributes in {group.kind} ({group.name}), "
                         "expected one")
    return ",".join(values[0])


def liberty_number(group, name, source):
    text = liberty_attribute(group, name, source)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{source}: {name} in {group.kind} ({group.name}) is not a number: {text}") from None


def liberty_child(group, kind, source, name=None, where=()):
    found = [child for child in group.groups if child.kind == kind and name in (None, child.name)
             and all(child.attributes.get(key) == [[value]] for key, value in where)]
    if len(found) != 1:
        wanted = " ".join([kind] + ([name] if name else []) + [f"{key} {value}" for key, value in where])
        count = "no" if not found else f"{len(found)} of"
        raise BenchError(f"{source}: {count} {wanted} in {group.kind} ({group.name}), expected one")
    return found[0]


def liberty_axis(table, name, source):
    text = liberty_attribute(table, name, source)
    try:
        axis = [float(entry) for entry in text.split(",")]
    except ValueError:
        raise BenchError(f"{source}: {name} of {table.kind} does not parse: {text}") from None
    if len(axis) < 2 or any(first >= second for first, second in zip(axis, axis[1:])):
        raise BenchError(f"{source}: {name} of {table.kind} is not rising with two or more entries: {text}")
    return axis


def liberty_table(library, arc, kind, source):
    table = liberty_child(arc, kind, source)
    template = liberty_child(library, "lu_table_template", source, name=table.name)
    axes = tuple(liberty_attribute(template, f"variable_{index}", source) for index in (1, 2))
    if axes != LIBERTY_AXES:
        raise BenchError(f"{source}: template {table.name} has axes {' and '.join(axes)}, "
                         f"expected {' and '.join(LIBERTY_AXES)}")

    transitions = liberty_axis(table, "index_1", source)
    loads = liberty_axis(table, "index_2", source)
    rows = table.attributes.get("values", [])
    if len(rows) != 1 or len(rows[0]) != len(transitions):
        raise BenchError(f"{source}: {kind} values do not give {len(transitions)} rows")
    values = []
    for row in rows[0]:
        try:
            values.append([float(entry) for entry in row.split(",")])
        except ValueError:
            raise BenchError(f"{source}: {kind} row does not parse: {row}") from None
        if len(values[-1]) != len(loads):
            raise BenchError(f"{source}: {kind} row has {len(values[-1])} entries, expected {len(loads)}: "
                             f"{row}")
    return transitions, loads, values


def interpolate(table, transition, load):
    transitions, loads, values = table

    def segment(axis, point):
        for index in range(len(axis) - 1):
            if axis[index] <= point <= axis[index + 1]:
                return index, (point - axis[index]) / (axis[index + 1] - axis[index])
        raise BenchError(f"{point:g} lies outside the table axis {axis[0]:g} to {axis[-1]:g}")

    row, row_fraction = segment(transitions, transition)
    column, column_fraction = segment(loads, load)
    near = values[row][column] + column_fraction * (values[row][column + 1] - values[row][column])
    far = values[row + 1][column] + column_fraction * (values[row + 1][column + 1] - values[row + 1][column])
    return near + row_fraction * (far - near)


def liberty_path():
    return pdk_root() / PDK / KIT_LIBERTY


def liberty_transition():
    """Our CLK ramp in ns, taken between the Liberty slew thresholds."""
    span = LIBERTY_LEVELS["slew_upper_threshold_pct_rise"] - LIBERTY_LEVELS["slew_lower_threshold_pct_rise"]
    return span / 100 * EDGE / 1000


def liberty_clock_to_q(path):
    """Clock-to-Q of the kit flop in ps, by Q edge, at our CLK ramp and Q load."""
    library = read_liberty(path)
    for name, expected in LIBERTY_UNITS.items():
        found = liberty_attribute(library, name, path)
        if found.replace(" ", "").lower() != expected:
            raise BenchError(f"{path}: {name} is {found}, expected {expected}")
    for name, expected in LIBERTY_LEVELS.items():
        found = liberty_number(library, name, path)
        if found != expected:
            raise BenchError(f"{path}: {name} is {found:g}, expected {expected}")

    cell = liberty_child(library, "cell", path, name=KIT_CELL)
    pin = liberty_child(cell, "pin", path, name="Q")
    arc = liberty_child(pin, "timing", path, where=(("related_pin", "CLK"), ("timing_type", "rising_edge")))
    figures = {}
    for edge, (_, kind) in Q_EDGES.items():
        table = liberty_table(library, arc, kind, path)
        try:
            figures[edge] = interpolate(table, liberty_transition(), LOAD / 1000) * 1000
        except BenchError as error:
            raise BenchError(f"{path}: {kind} of {KIT_CELL}: {error}") from None
    return figures


# WAVEFORMS
def edge_start(index):
    return CLOCK_DELAY + index * PERIOD


def pwl(points):
    return "pwl(" + " ".join(f"{time}p {level:g}" for time, level in points) + ")"


def clock_pulse():
    return f"pulse(0 {VDD:g} {CLOCK_DELAY}p {EDGE}p {EDGE}p {PERIOD // 2 - EDGE}p {PERIOD}p)"


def held_clock(edges, level):
    points = [(0, 0)]
    for index in range(edges):
        rise = edge_start(index)
        points += [(rise, 0), (rise + EDGE, VDD)]
        if index < edges - 1 or level == 0:
            fall = rise + PERIOD // 2
            points += [(fall, VDD), (fall + EDGE, 0)]
    return pwl(points)


def reset_pulse(assert_at=None):
    points = [(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + EDGE, VDD)]
    if assert_at is not None:
        points += [(assert_at, VDD), (assert_at + EDGE, 0)]
    return pwl(points)


def data_toggle():
    return (f"pulse(0 {VDD:g} {CLOCK_DELAY + DATA_DELAY}p {EDGE}p {EDGE}p "
            f"{PERIOD - EDGE}p {2 * PERIOD}p)")


def data_pattern():
    points = [(0, 0)]
    level = 0
    for index, bit in enumerate(PATTERN, start=1):
        if bit != level:
            change = edge_start(index - 1) + DATA_DELAY
            points += [(change, level * VDD), (change + EDGE, bit * VDD)]
            level = bit
    return pwl(points)


# DECKS
@dataclass
class Deck:
    name: str
    config: Config
    case: str
    lines: list
    measures: list

    def measure(self, name, body):
        self.lines.append(f".meas tran {name} {body}")
        self.measures.append(name)

    def text(self):
        return "\n".join(self.lines + [".control", "set num_threads=1", ".endc", ".end"]) + "\n"


def deck_head(config, title):
    lines = [f"* {config.label}, {config.view}: {title}"]
    lines += [f".include {netlist}" for netlist in config.netlists]
    lines += [f".lib {model_library()} mos_tt", f".temp {TEMPERATURE}", ""]
    return lines


def window():
    return SETTLE_CYCLES * PERIOD, (SETTLE_CYCLES + COUNT_CYCLES) * PERIOD


def window_edges():
    start, stop = window()
    return [index for index in range(stop // PERIOD + 1) if start <= edge_start(index) < stop]


def data_rises():
    start, stop = window()
    first = CLOCK_DELAY + DATA_DELAY
    return [time for time in range(first, stop, 2 * PERIOD) if time >= start]


def energy_deck(config, case):
    start, stop = window()
    lines = deck_head(config, f"supply and source charge over {COUNT_CYCLES} cycles, D {CASE_TEXT[case]}")
    lines += [f"VSUP vdd 0 {VDD:g}", f"VCLK clk 0 {clock_pulse()}", f"VRN rn 0 {reset_pulse()}"]
    if config.latency:
        lines.append(f"VD d 0 {data_toggle() if case == 'toggle' else f'{VDD:g}'}")
    lines += config.instance("dut", "d", "clk", "rn", "q", "vdd")
    lines += [f"CL q 0 {LOAD}f", "", f".tran {STEP}p {stop}p"]
    deck = Deck(f"{config.name}_{case}", config, case, lines, [])

    deck.measure("q_supply", f"integ i(VSUP) from={start}p to={stop}p")
    for index in window_edges():
        rise = edge_start(index)
        deck.measure(f"q_clk_{index:02d}", f"integ i(VCLK) from={rise}p to={rise + PERIOD // 2}p")
        deck.measure(f"q_level_{index:02d}", f"find v(q) at={rise - 100}p")
    if case == "toggle":
        for rise in data_rises():
            deck.measure(f"q_d_{rise}", f"integ i(VD) from={rise}p to={rise + PERIOD}p")
        deck.measure("q_rise_at", f"when v(q)={VDD / 2:g} rise=1 td={start + PERIOD}p")
        deck.measure("q_fall_at", f"when v(q)={VDD / 2:g} fall=1 td={start + PERIOD}p")
    return deck


def function_deck(config):
    lines = deck_head(config, "function, D to Q, reset release, RN low with CLK held high and low")
    lines += [f"VSUP vdd 0 {VDD:g}", f"VCLK clk 0 {clock_pulse()}", f"VRN rn 0 {reset_pulse()}",
              f"VD d 0 {data_pattern()}",
              f"VCLKH clk_high 0 {held_clock(3, 1)}", f"VCLKL clk_low 0 {held_clock(3, 0)}",
              f"VRNH rn_hold 0 {reset_pulse(RESET_ASSERT)}"]
    lines += config.instance("run", "d", "clk", "rn", "q_run", "vdd")
    lines += config.instance("high", "vdd", "clk_high", "rn_hold", "q_high", "vdd")
    lines += config.instance("low", "vdd", "clk_low", "rn_hold", "q_low", "vdd")
    lines += [f"CL{node} q_{node} 0 {LOAD}f" for node in ("run", "high", "low")]
    lines += ["", f".tran {STEP}p {FUNCTION_STOP}p"]
    deck = Deck(f"{config.name}_function", config, "function", lines, [])

    if config.latency:
        for index in range(1, len(PATTERN) + config.latency + 1):
            deck.measure(f"follow_{index:02d}", f"find v(q_run) at={edge_start(index) - 100}p")
    else:
        deck.measure("release_before_1", f"find v(q_run) at={edge_start(1) - 100}p")
        deck.measure("release_before_2", f"find v(q_run) at={edge_start(2) - 100}p")
        deck.measure("release_after_2", f"find v(q_run) at={edge_start(3) - 100}p")
        deck.measure("release_at", f"when v(q_run)={VDD / 2:g} rise=1")
    for held in ("high", "low"):
        deck.measure(f"{held}_set", f"find v(q_{held}) at={RESET_ASSERT - 100}p")
        deck.measure(f"{held}_cleared", f"find v(q_{held}) at={RESET_ASSERT + 1000}p")
        deck.measure(f"{held}_end", f"find v(q_{held}) at={FUNCTION_STOP - 100}p")
    return deck


def energy_runs():
    runs = []
    for _, kit, cases in COMPARISONS:
        group = [ours for ours, reference, _ in COMPARISONS if reference == kit] + [kit]
        runs += [(name, case) for name in group for case in cases if (name, case) not in runs]
    return runs


def all_decks():
    decks = [energy_deck(CONFIGS[name], case) for name, case in energy_runs()]
    decks += [function_deck(config) for config in CONFIGS.values()]
    return decks


# NGSPICE
def find_ngspice(which=shutil.which):
    path = which("ngspice")
    if not path:
        raise BenchError("ngspice not found on PATH")
    return path


def check_output(text, returncode, deck):
    problems = []
    if returncode != 0:
        problems.append(f"ngspice exited with {returncode}")
    for line in re.split(r"\r\n|\r|\n", text):
        stripped = line.strip()
        if re.match(r"error", stripped, re.I):
            problems.append(stripped)
        elif stripped.lower().startswith(".meas") and "failed" in stripped.lower():
            problems.append(stripped)
    if problems:
        raise BenchError(f"{deck}: " + "; ".join(problems))


def parse_measures(text, names, deck):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.I | re.M)
        if len(found) != 1:
            raise BenchError(f"{deck}: measure {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{deck}: measure {name} has no number: {found[0]}") from None
    return values


def run_deck(ngspice, deck, run_dir):
    (run_dir / f"{deck.name}.sp").write_text(deck.text())
    environment = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", f"{deck.name}.sp"], cwd=run_dir, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / f"{deck.name}.log").write_text(output)
    check_output(output, result.returncode, deck.name)
    return parse_measures(result.stdout, deck.measures, deck.name)


def run_decks(ngspice, decks, run_dir):
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(run_deck, ngspice, deck, run_dir): deck for deck in decks}
        for future in concurrent.futures.as_completed(futures):
            deck = futures[future]
            try:
                results[deck.name] = future.result()
            except BenchError as error:
                errors.append(str(error))
    if errors:
        raise BenchError("\n".join(sorted(errors)))
    return results


def ngspice_version(ngspice):
    result = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    return match.group(0) if match else "ngspice, version not printed"


# JUDGING
def level_of(value):
    if value > 0.9 * VDD:
        return 1
    if value < 0.1 * VDD:
        return 0
    return None


def judge_energy(deck, values):
    failures = []
    supply = -VDD * values["q_supply"] / COUNT_CYCLES
    clock_charge = sum(value for name, value in values.items() if name.startswith("q_clk_"))
    data_charge = sum(value for name, value in values.items() if name.startswith("q_d_"))
    clock = -VDD * clock_charge / COUNT_CYCLES
    data = -VDD * data_charge / COUNT_CYCLES if data_charge else 0.0
    if supply <= 0:
        raise BenchError(f"{deck.name}: supply energy {supply:.3g} J is not positive")

    levels = [level_of(values[name]) for name in sorted(values) if name.startswith("q_level_")]
    if None in levels:
        failures.append(f"{deck.config.label}: Q not at a rail before a CLK edge with D {CASE_TEXT[deck.case]}")
    elif deck.case == "toggle":
        if any(first == second for first, second in zip(levels, levels[1:])):
            failures.append(f"{deck.config.label}: Q does not toggle every cycle with D toggling")
    elif levels != [1] * len(levels):
        failures.append(f"{deck.config.label}: Q is not held high with D static high")

    result = {"supply": supply, "clock": clock, "data": data, "source": clock + data}
    if deck.case == "toggle":
        result["tcq_rise"] = clock_to_q(deck, values["q_rise_at"])
        result["tcq_fall"] = clock_to_q(deck, values["q_fall_at"])
    return result, failures


def clock_to_q(deck, crossing):
    crossing_ps = crossing * 1e12
    index = int((crossing_ps - CLOCK_DELAY - EDGE / 2) // PERIOD)
    delay = crossing_ps - (edge_start(index) + EDGE / 2)
    if not 0 < delay < PERIOD / 2:
        raise BenchError(f"{deck.name}: Q crossed at {crossing_ps:.1f} ps, not within half a cycle of a CLK edge")
    return delay


def judge_function(config, values):
    checks = []

    def expect(check, names_levels):
        wrong = [f"{name} = {values[name]:.3f} V" for name, level in names_levels
                 if level_of(values[name]) != level]
        checks.append((check, not wrong, ", ".join(wrong)))

    if config.latency:
        expected = []
        for index in range(1, len(PATTERN) + config.latency + 1):
            source = index - config.latency
            expected.append((f"follow_{index:02d}", PATTERN[source - 1] if source >= 1 else 0))
        expect(f"Q follows D {EDGE_WORDS[config.latency]} later", expected)
    else:
        check = "Q rises on the second rising CLK edge after RN rises"
        expect(check, [("release_before_1", 0), ("release_before_2", 0), ("release_after_2", 1)])
        crossing = values["release_at"] * 1e12
        if not edge_start(2) < crossing < edge_start(2) + PERIOD // 2:
            checks[-1] = (check, False, f"Q crossed VDD/2 at {crossing:.1f} ps")

    for held in ("high", "low"):
        expect(f"RN low forces Q low with CLK held {held}",
               [(f"{held}_set", 1), (f"{held}_cleared", 0), (f"{held}_end", 0)])
    return checks


def judge_kit(results):
    failures = []
    for case, figure in KIT_SUPPLY_FJ.items():
        supply = results[("kit_x1", case)]["supply"] * 1e15
        if abs(supply - figure) > KIT_TOLERANCE * figure:
            failures.append(f"{KIT_CELL}: supply energy {supply:.2f} fJ with D {CASE_TEXT[case]}, "
                            f"the project's figure is {figure} fJ")
    return failures


def kit_clock_to_q(results):
    toggle = results[("kit_x1", "toggle")]
    return {edge: toggle[f"tcq_{edge}"] for edge in Q_EDGES}


def judge_kit_clock_to_q(bench_figures, liberty_figures):
    failures = []
    for edge, (word, _) in Q_EDGES.items():
        measured, expected = bench_figures[edge], liberty_figures[edge]
        if abs(measured - expected) > KIT_TCQ_TOLERANCE * expected:
            failures.append(f"{KIT_CELL}: clock-to-Q with Q {word} is {measured:.1f} ps on the bench and "
                            f"{expected:.1f} ps in the kit Liberty, more than {KIT_TCQ_TOLERANCE:.0%} apart")
    return failures


def total(result):
    return result["supply"] + result["source"]


# NOTE
def write_note(results, liberty, checks, failures, run):
    lines = ["# Flop energy on the schematic bench", ""]
    lines += [
        "We compare DFFRN_X1, SYNC2RN_X1 and RSTSYNC_X1 with the kit flop sg13g2_dfrbpq_1. Each cell under "
        "test sits alone on one testbench with its own supply source, and the kit flop sits on the same "
        "testbench singly, as two flops in series, or as two flops in series with the first D tied high.",
        "",
        "Each of our cells is simulated from two netlists:",
        "",
        "- Schematic rows take the hand-written CDL. The bench turns each M card into an X instance of the "
        "kit's sg13_lv_nmos or sg13_lv_pmos subcircuit, which sizes the drain and source diffusion from the "
        "width because the CDL gives no areas. These rows carry no wiring capacitance.",
        f"- Extracted rows take build/extracted/NAME.spice, which the script writes with "
        f"`{' '.join(extract_command())}` before it simulates.",
        "",
        "The extracted rows are the drawn layouts with the wiring capacitance that Magic extracts. The locked "
        "specification rows dffrn_energy_vs_kit and sync2rn_energy_vs_kit will be judged later on the full "
        "energy bench, not by this script.",
        "",
        f"The kit flop is its Magic extraction tests/fixtures/{KIT_FILE}, written into build/extracted by "
        f"`signoff extract {SIGNOFF_CONFIG} {KIT_CELL}` and copied. Only the extracted rows therefore "
        "compare like with like.",
        "",
        "## Testbench",
        "",
        f"- Corner tt (cornerMOSlv.lib, section mos_tt), {VDD:g} V, {TEMPERATURE} C, transient step {STEP} ps.",
        f"- CLK at {1e6 / PERIOD:g} MHz with {EDGE} ps straight edges, the first rising edge starting at "
        f"{CLOCK_DELAY} ps.",
        f"- RN low from the start, rising at {RESET_RELEASE} ps while CLK is low.",
        f"- A {LOAD} fF load on Q.",
        f"- Supply charge integrated from {window()[0] / 1000:g} ns to {window()[1] / 1000:g} ns, "
        f"{COUNT_CYCLES} cycles after {SETTLE_CYCLES} cycles of settling, and divided by {COUNT_CYCLES}.",
        "- D static is D held high, so Q is high, as in RSTSYNC_X1 whose first stage has D tied high.",
        f"- D toggling changes D {DATA_DELAY} ps after each rising CLK edge starts, so Q toggles every cycle.",
        f"- The source term is {VDD:g} V times the charge that the CLK and D sources deliver from the start "
        "of each of their rising edges to the start of the following falling edge, per cycle.",
        "- Clock-to-Q runs from CLK at 50% to Q at 50%, on the first Q edge of each direction after "
        f"{(window()[0] + PERIOD) / 1000:g} ns.",
        "",
        "## Results",
        "",
        "| cell | netlist | D | supply (fJ) | CLK source (fJ) | D source (fJ) | total (fJ) | "
        "clock-to-Q rise (ps) | clock-to-Q fall (ps) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, case in energy_runs():
        config, result = CONFIGS[name], results[(name, case)]
        rise = f"{result['tcq_rise']:.1f}" if "tcq_rise" in result else ""
        fall = f"{result['tcq_fall']:.1f}" if "tcq_fall" in result else ""
        lines.append(f"| {config.label} | {config.view} | {CASE_TEXT[case]} | {result['supply'] * 1e15:.2f} | "
                     f"{result['clock'] * 1e15:.2f} | {result['data'] * 1e15:.2f} | "
                     f"{total(result) * 1e15:.2f} | {rise} | {fall} |")
    lines += [
        "",
        f"The project's figures for one kit flop on its bench are {KIT_SUPPLY_FJ['static']} fJ a cycle "
        f"with D static and {KIT_SUPPLY_FJ['toggle']} fJ with D toggling, supply only. Our bench gives "
        f"{results[('kit_x1', 'static')]['supply'] * 1e15:.2f} fJ and "
        f"{results[('kit_x1', 'toggle')]['supply'] * 1e15:.2f} fJ. The script fails when either differs "
        f"from the project's figure by more than {KIT_TOLERANCE:.0%}.",
        "",
        "## Clock-to-Q against the kit Liberty",
        "",
        f"We set the clock-to-Q of the single kit flop with D toggling against the rising_edge arc from CLK "
        f"to Q of {KIT_CELL} in the kit's typical Liberty {Path(KIT_LIBERTY).name}. That Liberty takes "
        f"transitions from {LIBERTY_LEVELS['slew_lower_threshold_pct_rise']}% to "
        f"{LIBERTY_LEVELS['slew_upper_threshold_pct_rise']}% with slew_derate_from_library "
        f"{LIBERTY_LEVELS['slew_derate_from_library']}, so our {EDGE} ps ramp is an input transition of "
        f"{liberty_transition():.3f} ns. We interpolate its cell_rise and cell_fall tables bilinearly at that "
        f"transition and {LOAD / 1000:g} pF.",
        "",
        "| Q edge | bench (ps) | Liberty (ps) | difference |",
        "| --- | --- | --- | --- |",
    ]
    bench_figures = kit_clock_to_q(results)
    for edge, (word, _) in Q_EDGES.items():
        measured, expected = bench_figures[edge], liberty[edge]
        lines.append(f"| {word} | {measured:.1f} | {expected:.1f} | "
                     f"{measured - expected:+.1f} ps ({(measured - expected) / expected:+.1%}) |")
    widest = max(abs(bench_figures[edge] - liberty[edge]) / liberty[edge] for edge in Q_EDGES)
    spread = abs(liberty["rise"] - liberty["fall"]) / max(liberty.values())
    lines += [
        "",
        f"The script fails when either bench figure differs from the Liberty value by more than "
        f"{KIT_TCQ_TOLERANCE:.0%}. We allow {KIT_TCQ_TOLERANCE:.0%} because the widest gap of this run is "
        f"{widest:.0%}, while any tolerance below a third still fails a passing figure once it is halved or "
        f"doubled, and a clock-to-Q taken from the falling CLK edge would be off by about {PERIOD // 2} ps.",
        "",
        f"The Liberty's rise and fall values lie within {spread:.1%} of each other, so this comparison cannot "
        "tell a swapped Q edge (rise against fall). That remains a limit of the check.",
        "",
        "## Ratios to the kit",
        "",
        "The energy ratio adds the source term to the supply energy on both sides. We keep it below "
        f"{RATIO_TARGET:g} as design margin for the drawn cells. That margin is our own and not a "
        f"specification limit. The specification bounds the ratio at {SPEC_RATIO:.1f} on the full energy "
        "bench.",
        "",
        "| cell | netlist | reference | D | energy ratio | supply-only ratio |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    above = []
    for ours, kit, cases in COMPARISONS:
        config = CONFIGS[ours]
        for case in cases:
            mine, theirs = results[(ours, case)], results[(kit, case)]
            ratio = total(mine) / total(theirs)
            if ratio >= RATIO_TARGET:
                above.append(f"{config.label} {config.view} with D {CASE_TEXT[case]} ({ratio:.2f})")
            lines.append(f"| {config.label} | {config.view} | {CONFIGS[kit].label} | {CASE_TEXT[case]} | "
                         f"{ratio:.2f} | {mine['supply'] / theirs['supply']:.2f} |")
    lines.append("")
    if above:
        lines.append(f"At or above {RATIO_TARGET:g}: " + ", ".join(above) + ".")
    else:
        lines.append(f"Every energy ratio is below {RATIO_TARGET:g}.")
    lines += [
        "",
        "## Function checks",
        "",
        "Each of our netlists and each kit arrangement also runs one function deck. D follows the pattern "
        f"{''.join(str(bit) for bit in PATTERN)} on the CLK edges after reset, and Q is sampled 100 ps "
        "before every rising CLK edge. For the hold cases CLK stops high or low after three edges with "
        f"D high, and RN falls at {RESET_ASSERT / 1000:g} ns.",
        "",
        "| cell | netlist | check | result |",
        "| --- | --- | --- | --- |",
    ]
    for name, cell_checks in checks.items():
        config = CONFIGS[name]
        for check, passed, detail in cell_checks:
            lines.append(f"| {config.label} | {config.view} | {check} | "
                         f"{'pass' if passed else 'FAIL ' + detail} |")
    if failures:
        lines += ["", "Failures:", ""] + [f"- {failure}" for failure in failures]
    lines += [
        "",
        "## Run",
        "",
        f"Run with `{COMMAND}`, {run['version']}, {run['decks']} decks with at most {JOBS} ngspice processes "
        "at once, one thread each. The script prints its wall time, extraction included, and leaves it out of "
        "this note so that the note does not change from run to run. The decks, the netlists as simulated and "
        "the logs are in build/bench_sizing.",
        "",
    ]
    NOTE.write_text("\n".join(lines))


# MAIN
def write_sample(decks):
    """The deck of one case beside the note, its title line kept and its origin said."""
    sample = [deck for deck in decks if deck.name == SAMPLE_NAME]
    if len(sample) != 1:
        raise BenchError(f"no deck {SAMPLE_NAME} to copy beside the note")
    title, _, rest = sample[0].text().partition("\n")
    SAMPLE_DECK.write_text(f"{title}\n* Written by benches/flop_energy_schematic.py, which runs it in "
                           f"build/bench_sizing beside the netlists\n{rest}")


def main():
    started = time.monotonic()
    try:
        ngspice = find_ngspice()
        liberty = liberty_clock_to_q(liberty_path())
        RUN_DIR.mkdir(parents=True, exist_ok=True)
        for stale in list(RUN_DIR.glob("*.sp")) + list(RUN_DIR.glob("*.log")):
            stale.unlink()
        prepare_netlists(RUN_DIR)
        decks = all_decks()
        measured = run_decks(ngspice, decks, RUN_DIR)

        results, checks, failures = {}, {}, []
        for deck in decks:
            values = measured[deck.name]
            if deck.case == "function":
                checks[deck.config.name] = judge_function(deck.config, values)
                failures += [f"{deck.config.label}: {check}: {detail}"
                             for check, passed, detail in checks[deck.config.name] if not passed]
            else:
                results[(deck.config.name, deck.case)], energy_failures = judge_energy(deck, values)
                failures += energy_failures
        failures += judge_kit(results)
        failures += judge_kit_clock_to_q(kit_clock_to_q(results), liberty)

        run = {"version": ngspice_version(ngspice), "decks": len(decks)}
        write_note(results, liberty, checks, failures, run)
        write_sample(decks)
        wall = time.monotonic() - started
    except BenchError as error:
        print(f"flop_energy_schematic: {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    print(f"wrote {NOTE.relative_to(ROOT)} after {wall:.0f} s wall time, extraction included")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
