from concurrent.futures import ThreadPoolExecutor

import pytest

from spice_bench import (FAST_SLEW, LIBERTY, ROOT, Stimulus, constraint_value, fill, level, pwl_source, ramp,
                         read_liberty, run_ngspice)

DECK = ROOT / "tests/cases/running_setup/setup.sp"

SLEW = 0.51636                     # ns on D and CLK, index point 1 of both axes
PERIOD = 1.25                      # ns, the front end's clock
SLOW_PERIOD = 20.0                 # ns, a clock sixteen times slower
READ_AFTER = 1.0                   # ns from the last rising edge to the reading of Q


# STIMULUS
def stimulus(cell, offset, period):
    """D rises offset before a CLK edge. A running flop has stored 0 on the CLK edge one period
    before, and CLK was high for half of it; an idle one (period None) has seen no CLK edge since RN
    was released. The other CLK edges are fast, since two ramps of this slew do not fit in the front
    end's period with CLK reaching both rails."""
    timeline = Stimulus({"CLK": 0, "RN": 0, "D": 0})
    timeline.set_up("RN", 1)
    measured = timeline.cursor + (period or 0) + ramp(SLEW) / 2
    if period:
        timeline.edge("CLK", measured - period, 1, FAST_SLEW)
        timeline.edge("CLK", measured - period / 2, 0, FAST_SLEW)
    timeline.edge("CLK", measured, 1, SLEW)
    timeline.edge("D", measured - offset, 1, SLEW)

    # the second stage of SYNC2RN_X1 shows q1 on Q one edge later
    last = measured
    if cell == "SYNC2RN_X1":
        timeline.edge("CLK", measured + PERIOD / 2, 0, FAST_SLEW)
        last = measured + PERIOD
        timeline.edge("CLK", last, 1, FAST_SLEW)
    return timeline, last + READ_AFTER


def q_after(cell, offset, period, folder):
    timeline, read = stimulus(cell, offset, period)
    sources = [pwl_source(pin, timeline.waveform(pin)) for pin in timeline.edges]
    start = f"after a {period} ns period" if period else "idle"
    where = f"{cell} setup of D rising at {offset * 1e3:.2f} ps, {start}"
    text = fill(DECK, cell, where, sources, [f".meas tran q_end find v(q) at={read:.6f}n"], stop=f"{read + 0.05:.6f}n")
    return run_ngspice(cell, text, folder, where, ["q_end"])["q_end"]


# CASES
SLOW_MISS = ("the master's keeper node sinks further the longer CLK is high, and the characteriser's running "
             "set-up holds CLK high for half the front end's period; with 10 ns high DFFRN_X1 needs about 26.6 ps "
             "against 26.0 ps and SYNC2RN_X1 about -70.1 ps against -72.0 ps")


def case(cell, period, name):
    marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=SLOW_MISS)] if period == SLOW_PERIOD else []
    return pytest.param(cell, period, id=f"{cell}-{name}", marks=marks)


CASES = [case(cell, period, name) for cell in ("DFFRN_X1", "SYNC2RN_X1")
         for period, name in ((PERIOD, "running"), (None, "idle"), (SLOW_PERIOD, "slow-clock"))]


@pytest.mark.parametrize("cell, period", CASES)
def test_d_rising_is_taken_at_the_liberty_setup(cell, period, tmp_path):
    value = constraint_value(read_liberty(LIBERTY), cell, "D", "setup_rising", "rise_constraint", SLEW, SLEW)
    q = q_after(cell, value, period, tmp_path)
    assert level(q) == 1, f"{cell}: Q ends at {q:.3f} V with D rising {value * 1e3:.2f} ps before CLK"


def rising(timeline):
    return [middle for middle, new, _ in timeline.edges["CLK"] if new]


@pytest.mark.parametrize("period", [PERIOD, SLOW_PERIOD])
def test_the_prior_edge_lies_a_period_before_and_clk_is_low_when_d_moves(period):
    timeline, _ = stimulus("DFFRN_X1", 0.02, period)
    rises = rising(timeline)
    assert rises[1] - rises[0] == pytest.approx(period)
    d_start = timeline.edges["D"][0][0] - ramp(SLEW) / 2
    clock_low = timeline.edges["CLK"][1][0] + ramp(FAST_SLEW) / 2
    assert clock_low - rises[0] == pytest.approx(period / 2 + ramp(FAST_SLEW) / 2)
    assert d_start > clock_low


def test_an_idle_start_has_one_rising_edge_before_the_reading():
    timeline, read = stimulus("DFFRN_X1", 0.02, None)
    rises = rising(timeline)
    assert len(rises) == 1 and read - rises[0] == pytest.approx(READ_AFTER)


def test_the_reading_edge_of_sync2rn_x1_comes_after_the_measured_ramp():
    timeline, read = stimulus("SYNC2RN_X1", 0.02, PERIOD)
    measured, fall, second = sorted(timeline.edges["CLK"])[-3:]
    assert fall[0] - fall[2] / 2 > measured[0] + measured[2] / 2
    assert second[0] - measured[0] == pytest.approx(PERIOD) and read - second[0] == pytest.approx(READ_AFTER)


def test_q_that_fails_to_capture_reads_low(tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        late, early = pool.map(lambda offset, name: q_after("DFFRN_X1", offset, PERIOD, tmp_path / name),
                               (0.2, -0.2), ("late", "early"))
    assert level(late) == 1 and level(early) == 0
