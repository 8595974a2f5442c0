import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from sim.ngspice import PDK, SimError, model_library, pdk_root, spiceinit

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib/dds11t_typ_1p20V_25C.lib"
EXTRACTED = ROOT / "build/extracted"

PORTS = {"DFFRN_X1": ("D", "CLK", "RN", "Q", "VDD", "VSS"), "SYNC2RN_X1": ("D", "CLK", "RN", "Q", "VDD", "VSS"),
         "RSTSYNC_X1": ("CLK", "RN", "Q", "VDD", "VSS"), "TIEHILO": ("HI", "LO", "VDD", "VSS")}
NODES = {"VDD": "vdd", "VSS": "0"}

INDEX_TOLERANCE = 1e-6             # in the axis's unit, between an index point and the grid point
VDD = 1.2
SWING = 0.6                        # 20% to 80% of a full-swing ramp
RAIL = 0.1                         # of VDD, how near its rail a node must read
FAST_SLEW = 0.0186                 # ns, edges that only set up a state
LEAD = 0.2                         # ns before the first edge
SET_UP = 1.0                       # ns between set-up edges
CPU_SECONDS = 60                   # of one ngspice run, counted by the kernel
WALL_SECONDS = 300                 # guard against a run that hangs without using CPU


class BenchError(Exception):
    """A check that cannot run: missing or garbled input, a failed ngspice run or a wrong state."""


# LIBERTY
def plain(value):
    return str(value).strip().strip('"')


def numbers(value, where):
    text = " ".join(plain(part) for part in (value if isinstance(value, list) else [value]))
    try:
        found = [float(word) for word in re.split(r"[\s,]+", text.strip()) if word]
    except ValueError:
        raise BenchError(f"{where}: {text!r} is not a list of numbers") from None
    if not found or not all(math.isfinite(number) for number in found):
        raise BenchError(f"{where}: {text!r} is not a list of finite numbers")
    return found


def read_liberty(path):
    if not path.is_file():
        raise BenchError(f"missing Liberty {path}; run make first")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise BenchError(f"{path} does not parse as Liberty: {error}") from None


def one(groups, what):
    if len(groups) != 1:
        raise BenchError(f"{what} is given {len(groups)} times" if groups else f"{what} is missing")
    return groups[0]


def attribute(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise BenchError(f"{where} has {len(values)} {key} attributes, not one")
    return values[0]


def optional(group, key, where):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise BenchError(f"{where} has {len(values)} {key} attributes")
    return plain(values[0]) if values else None


def pin_group(library, cell_name, pin_name):
    cell = one([group for group in library.get_groups("cell") if plain(group.args[0]) == cell_name],
               f"cell {cell_name}")
    return one([group for group in cell.get_groups("pin") if plain(group.args[0]) == pin_name],
               f"{cell_name} pin {pin_name}")


def templates(library, kind):
    return {plain(group.args[0]): group for group in library.get_groups(kind)}


def axis_index(table, template, axis, where):
    """index_<axis> of the table, or of its template when the table gives none."""
    source = table if table.get_attributes(f"index_{axis}") else template
    if source is None:
        raise BenchError(f"{where} has no index_{axis} and no template")
    return numbers(attribute(source, f"index_{axis}", where), f"{where} index_{axis}")


def index_of(points, point, unit, where):
    near = [position for position, value in enumerate(points) if abs(value - point) <= INDEX_TOLERANCE]
    if len(near) != 1:
        raise BenchError(f"{where} has no point at {point} {unit}: {points}")
    return near[0]


def grid_value(table, indexes, grid, where):
    """The table's entry at the grid point, one (point, unit) pair for each axis; a 1-D table is
    one row along index_1."""
    values = attribute(table, "values", where)
    rows = [numbers(row, f"{where} values") for row in (values if isinstance(values, list) else [values])]
    shape = (1, len(indexes[0])) if len(indexes) == 1 else (len(indexes[0]), len(indexes[1]))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise BenchError(f"{where} values are {[len(row) for row in rows]} long, not {shape}")

    column = index_of(indexes[0], *grid[0], f"{where} index_1")
    if len(indexes) == 1:
        return rows[0][column]
    return rows[column][index_of(indexes[1], *grid[1], f"{where} index_2")]


def constraint_value(library, cell_name, pin_name, timing_type, key, constrained_slew, related_slew):
    """The table entry at a grid point, the constrained slew along index_1 and CLK's slew along index_2
    (ns); a 1-D table is read at the constrained slew."""
    pin = pin_group(library, cell_name, pin_name)
    where = f"{cell_name} pin {pin_name}"
    timings = []
    for timing in pin.get_groups("timing"):
        if plain(attribute(timing, "timing_type", where)) != timing_type:
            continue
        if timing_type != "min_pulse_width" and plain(attribute(timing, "related_pin", where)) != "CLK":
            continue
        timings.append(timing)
    where = f"{where} {timing_type}"
    timing = one(timings, where)
    where = f"{where} {key}"
    table = one(timing.get_groups(key), where)

    dimensions = 1 if timing_type == "min_pulse_width" else 2
    template = templates(library, "lu_table_template").get(plain(table.args[0])) if table.args else None
    variables = ("constrained_pin_transition", "related_pin_transition")[:dimensions]
    indexes = []
    for axis, variable in enumerate(variables, start=1):
        if template is not None and template.get_attributes(f"variable_{axis}"):
            named = plain(attribute(template, f"variable_{axis}", f"template {plain(table.args[0])}"))
            if named != variable:
                raise BenchError(f"{where}: variable_{axis} is {named}, not {variable}")
        indexes.append(axis_index(table, template, axis, where))
    return grid_value(table, indexes, ((constrained_slew, "ns"), (related_slew, "ns")), where)


# STIMULUS
def ramp(slew):
    return slew / SWING


class Stimulus:
    """Input edges by their 50% points in ns, set-up edges one after another from a cursor."""

    def __init__(self, levels):
        self.initial = dict(levels)
        self.edges = {pin: [] for pin in levels}
        self.cursor = LEAD

    def edge(self, pin, middle, level, slew):
        self.edges[pin].append((middle, level, ramp(slew)))

    def set_up(self, pin, level):
        self.edge(pin, self.cursor + ramp(FAST_SLEW) / 2, level, FAST_SLEW)
        self.cursor += SET_UP

    def clock_cycle(self):
        self.set_up("CLK", 1)
        self.set_up("CLK", 0)

    def waveform(self, pin):
        """PWL points in ns and V. A pulse narrower than its ramps is cut to a triangle whose
        50% crossings stay where they are."""
        level = self.initial[pin]
        points = [(0.0, level * VDD)]
        previous = None
        for middle, new, full in sorted(self.edges[pin]):
            start, end = middle - full / 2, middle + full / 2
            if start <= points[-1][0]:
                if previous is None or previous[2] != full or middle <= previous[0]:
                    raise BenchError(f"edges of {pin} at {middle:.4f} ns and before overlap")
                points.pop()
                width = middle - previous[0]
                peak = VDD * (width + full) / (2 * full)
                points.append((previous[0] + width / 2, peak if level else VDD - peak))
            else:
                points.append((start, level * VDD))
            points.append((end, new * VDD))
            level, previous = new, (middle, new, full)
        return points


def pwl_source(pin, points):
    text = " ".join(f"{time:.6f}n {voltage:.6g}" for time, voltage in points)
    return f"VIN_{pin} {pin.lower()} 0 pwl({text})"


# NGSPICE
def netlist(cell, folder=EXTRACTED):
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"missing netlist {path}; run make (signoff extract) first")
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.I | re.M)
    if not found:
        raise BenchError(f"{path} holds no .subckt {cell}")
    if tuple(found.group(1).split()) != PORTS[cell]:
        raise BenchError(f"{path}: ports {found.group(1).strip()}, expected {' '.join(PORTS[cell])}")
    return path


def fill(deck, cell, title, sources, measures, **fields):
    """The deck template with the cell, its nodes in port order, the kit's models and the supply."""
    try:
        models = model_library()
    except SimError as error:
        raise BenchError(str(error)) from None
    return Template(deck.read_text()).substitute(
        title=title, cell=cell, models=models, vdd=VDD, sources="\n".join(sources),
        nodes=" ".join(NODES.get(port, port.lower()) for port in PORTS[cell]), measures="\n".join(measures),
        **fields)


def judge(output, returncode, where, names):
    """The measures by name, or a BenchError for an error line, a failed measure or a bad exit."""
    if returncode != 0:
        raise BenchError(f"{where}: ngspice exited with {returncode}\n{output[-3000:]}")
    problems = [line.strip() for line in output.splitlines()
                if re.match(r"\s*error", line, re.I) or "timestep too small" in line.lower()
                or re.search(r"\bmeas\w*\b.*\bfailed\b", line, re.I)]
    if problems:
        raise BenchError(f"{where}: " + "; ".join(problems))
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.I | re.M)
        if len(found) != 1:
            raise BenchError(f"{where}: {name} printed {len(found)} times\n{output[-3000:]}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{where}: {name} is {found[0]!r}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{where}: {name} is {found[0]!r}")
    return values


def run_ngspice(cell, deck, folder, where, names, netlists=EXTRACTED):
    """The measures of one ngspice run of deck in folder, beside the cell's netlist from netlists
    and the kit's .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist(cell, netlists), folder)
    try:
        shutil.copy(spiceinit(), folder / ".spiceinit")
    except SimError as error:
        raise BenchError(str(error)) from None
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["prlimit", f"--cpu={CPU_SECONDS}", "--", "ngspice", "-b", "deck.sp"],
                             cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=WALL_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{where}: ngspice ran longer than {WALL_SECONDS} s") from None
    (folder / "deck.log").write_text(run.stdout + run.stderr)
    return judge(run.stdout + run.stderr, run.returncode, where, names)


def level(voltage):
    """1 or 0 for a node within RAIL of a rail, None in between."""
    if voltage >= (1 - RAIL) * VDD:
        return 1
    if voltage <= RAIL * VDD:
        return 0
    return None
