import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from spice_bench import (LIBERTY, PORTS, RAIL, ROOT, SWING, VDD, BenchError, attribute, axis_index, fill,
                         grid_value, level, one, optional, pin_group, plain, pwl_source, ramp, read_liberty,
                         run_ngspice, templates)

CASES = ROOT / "tests/cases/flop_energy"
DECK = CASES / "energy.sp"
MADE_UP = CASES / "liberty_made_up_flop_energy.lib"

# GRID POINT
SLEW = 0.0966                      # ns, index_1 point 1, the slew of every measured edge
LOAD = 0.0234                      # pF, index_2 point 1, on Q in every run

# TRANSIENT
FAST_SLEW = 0.0186                 # ns, edges that only set up a state
LEAD = 0.2                         # ns before the first edge
SET_UP = 1.0                       # ns between set-up edges
WINDOW = 2.0                       # ns from the start of a measured ramp to the next edge
QUIET = 0.5                        # ns at the end of a window whose supply current is taken as leakage
STEP = 0.005                       # ns, largest time step
OVERRUN = 0.05                     # ns run past the last window, whose end a run stopping there can miss

# JUDGEMENT
TOLERANCE = 0.1                    # of the Liberty value
LEAKAGE_SHARE = 0.01               # of an edge's energy, most that leakage over its window may take


# LIBERTY
def power_value(library, case, key):
    """The table entry at SLEW, and at LOAD for a table that has loads, in pJ."""
    pin = pin_group(library, case.cell, case.pin)
    where = f"{case.cell} pin {case.pin}"
    condition = f'when "{case.when}"' if case.when else f"related_pin {case.related_pin}"
    where = f"{where} internal_power {condition}"
    group = one([group for group in pin.get_groups("internal_power")
                 if optional(group, "when", where) == case.when
                 and optional(group, "related_pin", where) == case.related_pin], where)
    where = f"{where} {key}"
    table = one(group.get_groups(key), where)

    known = templates(library, "power_lut_template")
    name = plain(table.args[0]) if table.args else None
    if name not in known:
        raise BenchError(f"{where} names no power_lut_template of the library: {name}")
    template = known[name]
    variables = ("input_transition_time", "total_output_net_capacitance")[:1 if case.related_pin is None else 2]
    indexes = []
    for axis, variable in enumerate(variables, start=1):
        named = plain(attribute(template, f"variable_{axis}", f"template {name}"))
        if named != variable:
            raise BenchError(f"{where}: variable_{axis} is {named}, not {variable}")
        indexes.append(axis_index(table, template, axis, where))
    if template.get_attributes(f"variable_{len(variables) + 1}"):
        raise BenchError(f"{where}: template {name} has more than {len(variables)} variables")
    return grid_value(table, indexes, ((SLEW, "ns"), (LOAD, "pF")), where)


# CASES
@dataclass(frozen=True)
class Edge:
    pin: str
    level: int
    key: str
    q1: tuple                      # levels before and after
    q: tuple

    @property
    def name(self):
        return self.key.split("_")[0]


@dataclass(frozen=True)
class Case:
    cell: str
    pin: str
    when: str | None
    related_pin: str | None        # set for an output's group, whose tables have loads
    cycles: int | None             # CLK cycles after RN is released, None to keep RN low
    edges: tuple

    @property
    def label(self):
        return f"{self.cell} {self.pin} {self.when or self.related_pin}"


def clock_edges(q1, q):
    return (Edge("CLK", 1, "rise_power", q1, q), Edge("CLK", 0, "fall_power", q1, q))


def clear_edges():
    return (Edge("RN", 1, "rise_power", (0, 0), (0, 0)), Edge("RN", 0, "fall_power", (0, 0), (0, 0)))


SYNC2RN_CLOCK = Case("SYNC2RN_X1", "CLK", "D&RN&Q", None, 2, clock_edges((1, 1), (1, 1)))
SYNC2RN_CLEAR = Case("SYNC2RN_X1", "RN", "!CLK&D&!Q", None, None, clear_edges())
RSTSYNC_CLOCK = Case("RSTSYNC_X1", "CLK", "RN&Q", None, 2, clock_edges((1, 1), (1, 1)))
RSTSYNC_CLEAR = Case("RSTSYNC_X1", "RN", "!CLK&!Q", None, None, clear_edges())
RSTSYNC_OUTPUT = Case("RSTSYNC_X1", "Q", None, "CLK", 1, (Edge("CLK", 1, "rise_power", (1, 1), (0, 1)),))
RUNS = (SYNC2RN_CLOCK, SYNC2RN_CLEAR, RSTSYNC_CLOCK, RSTSYNC_CLEAR, RSTSYNC_OUTPUT)


# STIMULUS
class Timeline:
    """Input edges one after another from a cursor, each a straight ramp from its start."""

    def __init__(self, levels):
        self.initial = dict(levels)
        self.levels = dict(levels)
        self.edges = {pin: [] for pin in levels}
        self.cursor = LEAD

    def edge(self, pin, level, slew, gap):
        if self.levels[pin] == level:
            raise BenchError(f"{pin} is already at {level} at {self.cursor:.4f} ns")
        if ramp(slew) >= gap:
            raise BenchError(f"a {slew} ns edge on {pin} does not end within {gap} ns")
        start = self.cursor
        self.edges[pin].append((start, level, ramp(slew)))
        self.levels[pin] = level
        self.cursor += gap
        return start

    def set_up(self, pin, level):
        self.edge(pin, level, FAST_SLEW, SET_UP)

    def measure(self, pin, level):
        """The window of a measured edge, from the start of its ramp to the next edge."""
        start = self.edge(pin, level, SLEW, WINDOW)
        return start, start + WINDOW

    def waveform(self, pin):
        level = self.initial[pin]
        points = [(0.0, level * VDD)]
        for start, new, full in self.edges[pin]:
            points += [(start, level * VDD), (start + full, new * VDD)]
            level = new
        return points


def stimulus(case):
    """The input timeline of one run and the window of each measured edge."""
    levels = {"CLK": 0, "RN": 0}
    if "D" in PORTS[case.cell]:
        levels["D"] = 1
    timeline = Timeline(levels)

    # SET-UP
    if case.cycles is not None:
        timeline.set_up("RN", 1)
        for _ in range(case.cycles):
            timeline.set_up("CLK", 1)
            timeline.set_up("CLK", 0)

    # MEASURED EDGES
    windows = {edge.key: timeline.measure(edge.pin, edge.level) for edge in case.edges}
    return timeline, windows


# NGSPICE
def measure_lines(case, windows):
    lines = []
    for edge in case.edges:
        start, end = windows[edge.key]
        name = edge.name
        lines += [f".meas tran supply_{name} integ i(vvdd) from={start:.6f}n to={end:.6f}n",
                  f".meas tran load_{name} integ i(vload) from={start:.6f}n to={end:.6f}n",
                  f".meas tran quiet_{name} avg i(vvdd) from={end - QUIET:.6f}n to={end:.6f}n"]
        for node, probe in (("q1", "v(xdut.q1)"), ("q", "v(q)")):
            lines += [f".meas tran {node}_{name}_before find {probe} at={start:.6f}n",
                      f".meas tran {node}_{name}_after find {probe} at={end:.6f}n"]
    return lines


def measure_names(case):
    return [f"{quantity}_{edge.name}{moment}" for edge in case.edges
            for quantity, moment in (("supply", ""), ("load", ""), ("quiet", ""), ("q1", "_before"),
                                     ("q1", "_after"), ("q", "_before"), ("q", "_after"))]


def deck(case):
    timeline, windows = stimulus(case)
    sources = []
    for pin in timeline.edges:
        points = timeline.waveform(pin)
        if len(points) == 1:
            sources.append(f"VIN_{pin} {pin.lower()} 0 {points[0][1]:.6g}")
        else:
            sources.append(pwl_source(pin, points))
    stop = max(end for _, end in windows.values()) + OVERRUN
    return fill(DECK, case.cell, f"{case.label} energy at {SLEW} ns", sources, measure_lines(case, windows),
                load=LOAD, step=STEP, stop=f"{stop:.6f}")


@dataclass(frozen=True)
class Figure:
    energy: float                  # pJ
    leakage: float                 # pJ, the supply current at the window's end held over the whole window


def figures(case, values, where):
    """Each measured edge's energy, after checking q1 and Q before and after it."""
    found = {}
    for edge in case.edges:
        for node, wanted in (("q1", edge.q1), ("q", edge.q)):
            read = [values[f"{node}_{edge.name}_{moment}"] for moment in ("before", "after")]
            if [level(voltage) for voltage in read] != list(wanted):
                raise BenchError(f"{where}: {node} reads {read[0]:.3f} V before the {edge.pin} {edge.name} "
                                 f"and {read[1]:.3f} V after it, not levels {wanted[0]} then {wanted[1]}")

        # The supply source's current runs into its positive node, so delivered charge is its negative.
        energy = -VDD * values[f"supply_{edge.name}"]
        if edge.q == (0, 1):
            energy -= VDD * values[f"load_{edge.name}"]

        # The supply current is still decaying slowly at the window's end, well above the cell's
        # leakage, so this figure bounds the leakage from above.
        leakage = -VDD * values[f"quiet_{edge.name}"] * WINDOW * 1e-9
        found[edge.key] = Figure(energy * 1e12, leakage * 1e12)
    return found


def simulate(case, folder):
    where = f"{case.label} ({folder})"
    return figures(case, run_ngspice(case.cell, deck(case), folder, where, measure_names(case)), where)


def band(library, case, key):
    """TOLERANCE of the Liberty value, or of the larger magnitude when the group's two edges have
    opposite signs, since then one edge can sit near zero."""
    values = [power_value(library, case, edge.key) for edge in case.edges]
    if len(values) == 2 and values[0] * values[1] < 0:
        return TOLERANCE * max(abs(value) for value in values)
    return TOLERANCE * abs(power_value(library, case, key))


def agrees(measured, value, allowed):
    return abs(measured - value) <= allowed


# ENERGY CASES
def energy_case(case, key):
    return pytest.param(case, key, id=f"{case.cell}-{case.pin}-{key.split('_')[0]}")


ENERGIES = [
    energy_case(SYNC2RN_CLOCK, "rise_power"),
    energy_case(SYNC2RN_CLOCK, "fall_power"),

    # Rise and fall have opposite signs, so both are held to 10% of the fall's magnitude. A doubled
    # rise fails, and a halved one fails by a small margin.
    energy_case(SYNC2RN_CLEAR, "rise_power"),
    energy_case(SYNC2RN_CLEAR, "fall_power"),
    energy_case(RSTSYNC_CLOCK, "rise_power"),
    energy_case(RSTSYNC_CLOCK, "fall_power"),

    # Opposite signs here too. The band is 10% of the fall's magnitude, close to the rise's whole
    # magnitude, so a doubled rise just fails and a halved one passes.
    energy_case(RSTSYNC_CLEAR, "rise_power"),
    energy_case(RSTSYNC_CLEAR, "fall_power"),

    # Q never falls on CLK, so this group has a rise table only.
    energy_case(RSTSYNC_OUTPUT, "rise_power"),
]


@pytest.fixture(scope="module")
def library():
    return read_liberty(LIBERTY)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop_energy")
    with ThreadPoolExecutor(max_workers=min(len(RUNS), os.cpu_count() or 1)) as pool:
        yield {case: pool.submit(simulate, case, folder / f"{case.cell}_{case.pin}") for case in RUNS}


@pytest.mark.parametrize("case, key", ENERGIES)
def test_energy_matches_liberty(library, runs, case, key):
    value = power_value(library, case, key)
    allowed = band(library, case, key)
    measured = runs[case].result()[key].energy
    assert agrees(measured, value, allowed), (
        f"{case.label} {key}: {measured:.5g} pJ simulated against the Liberty's {value:.5g} pJ, "
        f"{allowed:.2g} pJ allowed")


@pytest.mark.parametrize("case", RUNS, ids=lambda case: f"{case.cell}-{case.pin}")
def test_leakage_is_negligible_over_each_window(runs, case):
    for key, figure in runs[case].result().items():
        assert abs(figure.leakage) <= LEAKAGE_SHARE * abs(figure.energy), (
            f"{case.label} {key}: leakage takes {figure.leakage:.3g} pJ of {figure.energy:.3g} pJ")


# LIBERTY READER
def test_reader_takes_the_grid_point():
    library = read_liberty(MADE_UP)
    assert power_value(library, SYNC2RN_CLOCK, "rise_power") == 0.12
    assert power_value(library, SYNC2RN_CLOCK, "fall_power") == -0.22
    assert power_value(library, RSTSYNC_OUTPUT, "rise_power") == 1.1


def test_index_within_tolerance_of_the_grid_point_is_read():
    assert power_value(read_liberty(MADE_UP), RSTSYNC_CLOCK, "rise_power") == 0.32


@pytest.mark.parametrize("case, key, message", [
    (SYNC2RN_CLEAR, "rise_power", 'internal_power when "!CLK&D&!Q" is missing'),
    (RSTSYNC_CLEAR, "fall_power", "fall_power is missing"),
    (Case("RSTSYNC_X1", "CLK", "!RN&!Q", None, 1, ()), "rise_power", "index_1 has no point at 0.0966"),
    (RSTSYNC_OUTPUT, "fall_power", "index_2 has no point at 0.0234"),
    (Case("NOCELL_X1", "CLK", "RN", None, 1, ()), "rise_power", "cell NOCELL_X1 is missing"),
    (Case("SYNC2RN_X1", "CLK", "!D&RN&!Q", None, 1, ()), "rise_power", "is not a list of numbers"),
    (Case("SYNC2RN_X1", "CLK", "!D&RN&!Q", None, 1, ()), "fall_power", r"values are \[1, 7\] long"),
    (Case("SYNC2RN_X1", "RN", "CLK&D&!Q", None, 1, ()), "rise_power", "variable_1 is total_output_net"),
    (Case("SYNC2RN_X1", "D", "!CLK&RN", None, 1, ()), "rise_power", "POWER_7x7 has more than 1 variables"),
    (Case("SYNC2RN_X1", "D", "!CLK&RN", None, 1, ()), "fall_power", "no power_lut_template .*: NO_SUCH"),
], ids=["missing-group", "missing-table", "index-just-past", "load-just-past", "missing-cell",
        "garbled-value", "short-table", "swapped-variable", "extra-variable", "unknown-template"])
def test_bad_table_fails(case, key, message):
    with pytest.raises(BenchError, match=message):
        power_value(read_liberty(MADE_UP), case, key)


# TOLERANCE
def test_band_is_ten_percent_of_the_value_or_of_the_larger_of_opposite_signs():
    library = read_liberty(MADE_UP)
    assert band(library, SYNC2RN_CLOCK, "rise_power") == pytest.approx(0.022)
    assert band(library, RSTSYNC_CLOCK, "rise_power") == pytest.approx(0.032)
    assert band(library, RSTSYNC_OUTPUT, "rise_power") == pytest.approx(0.11)


@pytest.mark.parametrize("measured, expected", [(0.109, True), (0.1101, False), (0.0901, True), (0.0899, False)],
                         ids=["inside-above", "just-past-above", "inside-below", "just-past-below"])
def test_agreement_ends_at_the_band(measured, expected):
    assert agrees(measured, 0.1, TOLERANCE * 0.1) is expected


# STIMULUS
def flat(points):
    return [number for point in points for number in point]


def test_measured_ramp_lasts_slew_over_swing_and_starts_the_window():
    timeline, windows = stimulus(RSTSYNC_OUTPUT)
    start, end = windows["rise_power"]
    assert (start, end) == pytest.approx((LEAD + 3 * SET_UP, LEAD + 3 * SET_UP + WINDOW))
    assert flat(timeline.waveform("CLK")[-2:]) == pytest.approx([start, 0.0, start + SLEW / SWING, VDD])
    assert flat(timeline.waveform("RN")) == pytest.approx([0.0, 0.0, LEAD, 0.0, LEAD + FAST_SLEW / SWING, VDD])


def test_clear_cases_keep_rn_low_until_the_measured_edge():
    timeline, windows = stimulus(SYNC2RN_CLEAR)
    assert windows["rise_power"][0] == LEAD
    assert timeline.waveform("CLK") == [(0.0, 0.0)]
    assert timeline.waveform("D") == [(0.0, VDD)]


def test_edge_longer_than_its_gap_fails():
    with pytest.raises(BenchError, match="does not end within"):
        Timeline({"CLK": 0}).edge("CLK", 1, SET_UP * SWING, SET_UP)


# RUNS
def made_up_measures(case, **changes):
    values = {name: 0.0 for name in measure_names(case)}
    values.update({"supply_rise": -2.5e-14, "load_rise": 2.8e-14, "quiet_rise": -5e-10,
                   "q1_rise_before": VDD, "q1_rise_after": VDD, "q_rise_after": VDD})
    values.update(changes)
    return values


def test_output_edge_energy_is_supply_less_load():
    figure = figures(RSTSYNC_OUTPUT, made_up_measures(RSTSYNC_OUTPUT), "test")["rise_power"]
    assert figure.energy == pytest.approx(VDD * (2.5e-14 - 2.8e-14) * 1e12)
    assert figure.leakage == pytest.approx(VDD * 5e-10 * WINDOW * 1e-9 * 1e12)


@pytest.mark.parametrize("changes, message", [
    ({"q_rise_after": 0.0}, "q reads 0.000 V before the CLK rise and 0.000 V after it"),
    ({"q1_rise_before": 0.0}, "q1 reads 0.000 V before"),
    ({"q_rise_after": (1 - RAIL) * VDD - 1e-4}, "not levels 0 then 1"),
], ids=["q-stays-low", "q1-low-before", "q-just-below-its-rail"])
def test_wrong_state_fails(changes, message):
    with pytest.raises(BenchError, match=message):
        figures(RSTSYNC_OUTPUT, made_up_measures(RSTSYNC_OUTPUT, **changes), "test")
