"""The characteriser's decks and sweeps on the shared runner sim.ngspice."""
import math
import re
from dataclasses import dataclass

from sim.ngspice import (COUNT_MARK, COUNTERS, PDK, Count, Session, SimError, counted, counted_runs,  # noqa: F401
                         find_ngspice, model_library, ngspice_problems, number, pdk_root, prepare_workers, pwl,
                         read_counts, read_measures, run_count, run_counted, run_deck, run_decks, run_tasks,
                         spiceinit, timed, transistors)

LOAD_MARK = "dds11t load"

# The characteriser's errors are the runner's, so that either stops a characterisation alike.
CharError = SimError

# THRESHOLDS
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLE_TOLERANCE = 0.001           # of VDD, at the close of each charge window

# TRANSIENT
LEAD = 0.1                         # ns of quiet input before the first edge
SETTLE_RAMPS = 0.5                 # full input ramps after each measured edge
SETTLE_PER_PF = 40                 # ns after each edge per pF of load
SETTLE_FLOOR = 0.5                 # ns after each edge
SETTLE_TRIES = 3                   # runs of a load, each with twice the settling time of the one before
OUTPUT_EDGE = 0.05                 # ns, shortest output edge expected
OUTPUT_EDGE_PER_PF = 5             # ns of output edge per pF of load
STEPS_PER_EDGE = 10
STOP_OFFSET = 0.3819660113         # of the largest step, an irrational-like fraction


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    section: str                   # of cornerMOSlv.lib
    vdd: float
    temp: float


@dataclass
class Deck:
    name: str
    cell: str
    label: str                     # names cell, arc and slew in messages
    text: str
    measures: tuple
    loads: tuple = ()              # pF, empty for an operating point
    sensitisation: object = None
    slew: float = None
    state: tuple = None            # input levels of a leakage deck
    info: dict = None              # what a sequential deck measures
    sweep: object = None           # (load, stretch, previous output) to the commands of one run


def node(port):
    return {"VDD": "vdd", "VSS": "0"}.get(port, port.lower())


def deck_head(cell, corner, title):
    return [f"* {title}", f".include {cell.name}.spice", f".lib {model_library()} {corner.section}",
            f".temp {number(corner.temp)}", "", f"VVDD vdd 0 {number(corner.vdd)}"]


def instance(cell):
    return f"XDUT {' '.join(node(port) for port in cell.ports)} {cell.name}"


def load_value(load):
    return number(load * 1e-12)


def ramp(slew):
    """Full-swing ramp in ns of a straight input with this 20% to 80% slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def settled(text, finals, vdd):
    """Whether every named output level lies within the settle tolerance of its rail."""
    try:
        values, _ = read_measures(text, [name for name, _ in finals])
    except CharError:
        return False
    return all(values[name] is not None and abs(values[name] - rail) <= SETTLE_TOLERANCE * vdd
               for name, rail in finals)


def run_sweep(ngspice, deck, folder, devices, load_cost, vdd):
    """Each load of a swept deck in one session, in rising order, each output joined after its load
    mark as a batch sweep prints it. A load whose output has not settled when a window closes runs
    again with the settling time doubled, a counted number of times; the last try is judged. Returns
    the output, ngspice's exit code and the Count."""
    session = Session(ngspice, deck, folder, devices, load_cost)
    pieces, previous = [], None
    try:
        for load in deck.loads:
            for attempt in range(SETTLE_TRIES):
                before, analysis, after, finals = deck.sweep(load, 2 ** attempt, previous)
                text = session.run(before, analysis, after)
                if not ngspice_problems(text, 0) and settled(text, finals, vdd):
                    break
            previous = text
            pieces.append(f"{LOAD_MARK} {load_value(load)}\n{text}")
    finally:
        count = session.close()
    output = "".join(pieces)
    (folder / f"{deck.name}.log").write_text(output)
    return output, session.process.returncode, count


def output_edge(previous):
    """The full-swing output edge in seconds that the shorter measured transition of a run gives, or 0."""
    if previous is None:
        return 0.0
    found = []
    for value in re.findall(r"^\s*transition_\w+\s*=\s*(\S+)", previous, re.M):
        try:
            found.append(float(value))
        except ValueError:
            continue
    found = [value for value in found if math.isfinite(value) and value > 0]
    return min(found) / (SLEW_HIGH - SLEW_LOW) if found else 0.0


def split_loads(text, loads):
    """The output of each pass of the load sweep, in the order of the loads."""
    parts = re.split(rf"^{re.escape(LOAD_MARK)} (\S+)\s*$", text, flags=re.M)
    marks, pieces = parts[1::2], parts[2::2]
    expected = [load_value(load) for load in loads]
    if [mark.lower() for mark in marks] != [value.lower() for value in expected]:
        raise CharError(f"the load sweep printed loads {' '.join(marks) or 'none'}, "
                        f"expected {' '.join(expected)}")
    return pieces


def positive(quantity, value, unit):
    if not (math.isfinite(value) and value > 0):
        raise CharError(f"{quantity} is {value:.4g} {unit}, not a finite positive number")
    return value


def finite(quantity, value, unit):
    if not math.isfinite(value):
        raise CharError(f"{quantity} is {value:.4g} {unit}, not a finite number")
    return value


def rounded(value):
    return float(f"{value:.6g}")


# COUNTS


