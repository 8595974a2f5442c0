from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from spice_bench import (FAST_SLEW, LIBERTY, PORTS, ROOT, VDD, BenchError, Stimulus, constraint_value, fill, level,
                         pwl_source, ramp, read_liberty, run_ngspice)

CASES = ROOT / "tests/cases/two_stage"
DECK = CASES / "constraint.sp"
MADE_UP = CASES / "liberty_made_up_two_stage.lib"

# GRID POINT
CONSTRAINED_SLEW = 0.51636         # ns, index_1 point 1 of the 4x4 tables and the point of the 1-D tables
RELATED_SLEW = 0.0186              # ns, index_2 point 0, CLK's slew
GRID = (CONSTRAINED_SLEW, RELATED_SLEW)

# TRANSIENT
HALF_PERIOD = 2.0                  # ns, CLK low and high before the second rising edge
READ_AFTER = 1.0                   # ns from the second rising edge, or an RN pulse, to a reading of Q
SHORTENING = 0.3                   # of the Liberty value, for the run that must fail


# STIMULUS
class ConstraintStimulus(Stimulus):
    """The bench's stimulus with a constrained edge against CLK and a pulse, at the grid point's slews."""

    def against_clock(self, pin, level, offset, after):
        """CLK rises and pin moves offset before it (or after it); returns the later 50% point."""
        lead = ramp(CONSTRAINED_SLEW) / 2 + (-offset if after else offset)
        clock = self.cursor + max(ramp(RELATED_SLEW) / 2, lead)
        moved = clock + offset if after else clock - offset
        self.edge("CLK", clock, 1, RELATED_SLEW)
        self.edge(pin, moved, level, CONSTRAINED_SLEW)
        return max(clock, moved)

    def pulse(self, pin, level, width):
        if width <= 0:
            raise BenchError(f"a pulse of {width} ns on {pin} has no width")
        first = self.cursor + ramp(CONSTRAINED_SLEW) / 2
        self.edge(pin, first, level, CONSTRAINED_SLEW)
        self.edge(pin, first + width, 1 - level, CONSTRAINED_SLEW)
        return first + width


@dataclass(frozen=True)
class Case:
    cell: str
    pin: str
    timing_type: str
    key: str

    @property
    def edge(self):
        return self.key.split("_")[0]

    @property
    def label(self):
        return f"{self.cell} {self.pin} {self.timing_type} {self.key}"


def stimulus(case, offset):
    """The input edges of one run with the constraint at offset ns, the times at which Q is read
    and the level that Q must show at each when the cell captures."""
    levels = {"CLK": 0, "RN": 0}
    if "D" in PORTS[case.cell]:
        levels["D"] = 1
    data = case.timing_type in ("setup_rising", "hold_rising")
    new = int(case.edge == "rise")
    if data:
        levels["D"] = 1 - new if case.timing_type == "setup_rising" else new
    clock_low = case.pin == "CLK" and case.edge == "fall"
    if clock_low:
        levels["CLK"] = 1
    timeline = ConstraintStimulus(levels)

    # SET-UP
    if case.timing_type not in ("recovery_rising", "removal_rising"):
        timeline.set_up("RN", 1)
    if data and levels["D"]:
        timeline.clock_cycle()
    if case.timing_type == "hold_rising":
        timeline.set_up("D", 1 - new)
    if case.pin == "RN" and case.timing_type == "min_pulse_width":
        timeline.clock_cycle()
        timeline.clock_cycle()

    # CONSTRAINT
    if data:
        captured = new if case.timing_type == "setup_rising" else 1 - new
        last = timeline.against_clock("D", new, offset, case.timing_type == "hold_rising")
    elif case.timing_type in ("recovery_rising", "removal_rising"):
        captured = int(case.timing_type == "recovery_rising")
        last = timeline.against_clock("RN", 1, offset, case.timing_type == "removal_rising")
    elif case.pin == "CLK":
        captured = 1
        last = timeline.pulse("CLK", 1 - levels["CLK"], offset)
    else:
        captured = 0
        last = timeline.pulse("RN", 0, offset)

    # SECOND RISING EDGE
    reads = []
    if case.timing_type != "min_pulse_width" or clock_low:
        timeline.edge("CLK", last + HALF_PERIOD, 0, FAST_SLEW)
        last += HALF_PERIOD
    elif case.pin == "RN":
        # Read Q before the edge too, since the pulse must clear the output stage itself; after the
        # edge Q shows only what the pulse left on q1.
        reads.append(last + READ_AFTER)
    second = last + HALF_PERIOD
    timeline.edge("CLK", second, 1, FAST_SLEW)
    reads.append(second + READ_AFTER)
    return timeline, reads, captured


# NGSPICE
def deck(case, offset):
    timeline, reads, captured = stimulus(case, offset)
    sources = [pwl_source(pin, timeline.waveform(pin)) for pin in timeline.edges]
    measures = [f".meas tran q_{number} find v(q) at={read:.6f}n" for number, read in enumerate(reads)]
    text = fill(DECK, case.cell, f"{case.label} at {offset * 1e3:.2f} ps", sources, measures,
                stop=f"{reads[-1] + 0.05:.6f}n")
    return text, [f"q_{number}" for number in range(len(reads))], captured


def simulate(case, offset, folder):
    text, names, captured = deck(case, offset)
    values = run_ngspice(case.cell, text, folder, f"{case.label} at {offset:.5g} ns ({folder})", names)
    return [values[name] for name in names], captured


def volts(voltages):
    return " then ".join(f"{voltage:.3f} V" for voltage in voltages)


# CONSTRAINT CASES
def constraint_case(cell, pin, timing_type, key, failure=None):
    marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=failure)] if failure else []
    name = f"{cell}-{pin}-{timing_type}-{key.split('_')[0]}"
    return pytest.param(Case(cell, pin, timing_type, key), id=name, marks=marks)


CONSTRAINTS = [
    constraint_case("SYNC2RN_X1", "D", "setup_rising", "rise_constraint"),
    constraint_case("SYNC2RN_X1", "D", "setup_rising", "fall_constraint"),
    constraint_case("SYNC2RN_X1", "D", "hold_rising", "rise_constraint",
                    "Q keeps the old value for holds down to -0.013 ns against the Liberty's 0.009 ns, "
                    "so 0.0063 ns does not fail"),
    constraint_case("SYNC2RN_X1", "D", "hold_rising", "fall_constraint"),
    constraint_case("SYNC2RN_X1", "RN", "recovery_rising", "rise_constraint",
                    "Q captures for recoveries down to -0.0037 ns against the Liberty's 0.00466 ns, "
                    "so 0.00326 ns does not fail"),
    constraint_case("SYNC2RN_X1", "RN", "removal_rising", "rise_constraint"),
    constraint_case("SYNC2RN_X1", "CLK", "min_pulse_width", "rise_constraint"),
    constraint_case("SYNC2RN_X1", "CLK", "min_pulse_width", "fall_constraint"),
    constraint_case("SYNC2RN_X1", "RN", "min_pulse_width", "fall_constraint"),
    constraint_case("RSTSYNC_X1", "RN", "recovery_rising", "rise_constraint",
                    "Q captures for recoveries down to 0.0003 ns against the Liberty's 0.00912 ns, "
                    "so 0.00638 ns does not fail"),
    constraint_case("RSTSYNC_X1", "RN", "removal_rising", "rise_constraint",
                    "Q stays low for removals down to -0.0002 ns against the Liberty's -0.00012 ns, "
                    "so -0.000156 ns does not fail"),
    constraint_case("RSTSYNC_X1", "CLK", "min_pulse_width", "rise_constraint"),
    constraint_case("RSTSYNC_X1", "CLK", "min_pulse_width", "fall_constraint"),
    constraint_case("RSTSYNC_X1", "RN", "min_pulse_width", "fall_constraint"),
]


@pytest.fixture(scope="module")
def library():
    return read_liberty(LIBERTY)


@pytest.mark.parametrize("constraint", CONSTRAINTS)
def test_q_captures_at_liberty_value_and_not_when_shorter(library, constraint, tmp_path):
    value = constraint_value(library, constraint.cell, constraint.pin, constraint.timing_type, constraint.key, *GRID)
    shorter = value - SHORTENING * abs(value)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda offset, name: simulate(constraint, offset, tmp_path / name),
                             (value, shorter), ("value", "shorter")))
    (at_value, captured), (at_shorter, _) = runs
    report = (f"{constraint.label}: Q reads {volts(at_value)} at the Liberty value {value:.5g} ns "
              f"and {volts(at_shorter)} at {shorter:.5g} ns")
    assert [level(voltage) for voltage in at_value] == [captured] * len(at_value), report
    assert [level(voltage) for voltage in at_shorter] == [1 - captured] * len(at_shorter), report


# LIBERTY READER
def test_reader_takes_row_1_column_0():
    library = read_liberty(MADE_UP)
    assert constraint_value(library, "SYNC2RN_X1", "D", "setup_rising", "rise_constraint", *GRID) == 1.1
    assert constraint_value(library, "SYNC2RN_X1", "D", "setup_rising", "fall_constraint", *GRID) == -1.1
    assert constraint_value(library, "SYNC2RN_X1", "CLK", "min_pulse_width", "rise_constraint", *GRID) == 0.22


def test_index_within_tolerance_of_the_grid_slew_is_read():
    library = read_liberty(MADE_UP)
    assert constraint_value(library, "SYNC2RN_X1", "RN", "recovery_rising", "rise_constraint", *GRID) == 1.1


@pytest.mark.parametrize("cell, pin, timing_type, key, message", [
    ("SYNC2RN_X1", "D", "hold_rising", "fall_constraint", "hold_rising fall_constraint is missing"),
    ("RSTSYNC_X1", "RN", "recovery_rising", "rise_constraint", "cell RSTSYNC_X1 is missing"),
    ("SYNC2RN_X1", "D", "hold_rising", "rise_constraint", "variable_1 is related_pin_transition"),
    ("SYNC2RN_X1", "CLK", "min_pulse_width", "fall_constraint", r"values are \[3\] long"),
    ("SYNC2RN_X1", "RN", "removal_rising", "rise_constraint", "index_1 has no point at 0.51636 ns"),
    ("SYNC2RN_X1", "RN", "min_pulse_width", "fall_constraint", "is not a list of numbers"),
], ids=["missing-table", "missing-cell", "swapped-axes", "short-table", "index-just-past", "garbled-value"])
def test_bad_table_fails(cell, pin, timing_type, key, message):
    with pytest.raises(BenchError, match=message):
        constraint_value(read_liberty(MADE_UP), cell, pin, timing_type, key, *GRID)


# STIMULUS
def crossings(points, threshold):
    found = []
    for (start, low), (end, high) in zip(points, points[1:]):
        if (low - threshold) * (high - threshold) < 0:
            found.append(start + (threshold - low) * (end - start) / (high - low))
    return found


@pytest.mark.parametrize("width", [0.2, 2.0], ids=["narrower-than-ramp", "wider-than-ramp"])
def test_pulse_crosses_half_swing_at_its_stated_times(width):
    timeline = ConstraintStimulus({"RN": 1})
    end = timeline.pulse("RN", 0, width)
    assert crossings(timeline.waveform("RN"), VDD / 2) == pytest.approx([end - width, end])


def test_ramp_is_the_full_swing_of_its_20_80_slew():
    timeline = Stimulus({"D": 0})
    timeline.edge("D", 1.0, 1, CONSTRAINED_SLEW)
    points = timeline.waveform("D")
    assert crossings(points, 0.8 * VDD)[0] - crossings(points, 0.2 * VDD)[0] == pytest.approx(CONSTRAINED_SLEW)
