from concurrent.futures import ThreadPoolExecutor

import pytest

from spice_bench import ROOT, constraint_value, fill, level, pwl_source, ramp, read_liberty, run_ngspice
from test_two_stage_constraints import FAST_SLEW, Stimulus

DECK = ROOT / "tests/cases/running_setup/setup.sp"

SLEW = 0.51636                     # ns on D and CLK, index point 1 of both axes
PERIOD = 1.25                      # ns, the front end's clock
READ_AFTER = 1.0                   # ns from the last rising edge to the reading of Q


# STIMULUS
def stimulus(cell, offset, running):
    """D rises offset before a CLK edge. A running flop has stored 0 on a CLK edge one period before;
    an idle one has seen no CLK edge since RN was released. The prior pulse has fast edges, since
    two ramps of this slew do not fit in a period with CLK reaching both rails."""
    timeline = Stimulus({"CLK": 0, "RN": 0, "D": 0})
    timeline.set_up("RN", 1)
    measured = timeline.cursor + PERIOD + ramp(SLEW) / 2
    if running:
        timeline.edge("CLK", measured - PERIOD, 1, FAST_SLEW)
        timeline.edge("CLK", measured - PERIOD / 2, 0, FAST_SLEW)
    timeline.edge("CLK", measured, 1, SLEW)
    timeline.edge("D", measured - offset, 1, SLEW)

    # the second stage of SYNC2RN_X1 shows q1 on Q one edge later
    last = measured
    if cell == "SYNC2RN_X1":
        timeline.edge("CLK", measured + PERIOD / 2, 0, SLEW)
        last = measured + PERIOD
        timeline.edge("CLK", last, 1, SLEW)
    return timeline, last + READ_AFTER


def q_after(cell, offset, running, folder):
    timeline, read = stimulus(cell, offset, running)
    sources = [pwl_source(pin, timeline.waveform(pin)) for pin in timeline.edges]
    start = "running" if running else "idle"
    where = f"{cell} setup of D rising at {offset * 1e3:.2f} ps, {start}"
    text = fill(DECK, cell, where, sources, [f".meas tran q_end find v(q) at={read:.6f}n"], stop=f"{read + 0.05:.6f}n")
    return run_ngspice(cell, text, folder, where, ["q_end"])["q_end"]


# CASES
MISS = ("Q stays low at the Liberty value: the characteriser's trial has no CLK edge before the "
        "measured one, and the master keeper's floating stack node then helps the master hold 0")

CASES = [pytest.param(cell, running, id=f"{cell}-{'running' if running else 'idle'}",
                      marks=[pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISS)] if running else [])
         for cell in ("DFFRN_X1", "SYNC2RN_X1") for running in (True, False)]


@pytest.mark.parametrize("cell, running", CASES)
def test_d_rising_is_taken_at_the_liberty_setup(cell, running, tmp_path):
    value = constraint_value(read_liberty(ROOT / "lib/dds11t_typ_1p20V_25C.lib"), cell, "D", "setup_rising",
                             "rise_constraint", SLEW, SLEW)
    q = q_after(cell, value, running, tmp_path)
    assert level(q) == 1, f"{cell}: Q ends at {q:.3f} V with D rising {value * 1e3:.2f} ps before CLK"


def test_the_prior_edge_and_the_measured_edge_lie_a_period_apart():
    timeline, _ = stimulus("DFFRN_X1", 0.02, True)
    rises = [middle for middle, new, _ in timeline.edges["CLK"] if new]
    assert rises[1] - rises[0] == pytest.approx(PERIOD)
    d_start = timeline.edges["D"][0][0] - ramp(SLEW) / 2
    clock_low = timeline.edges["CLK"][1][0] + ramp(FAST_SLEW) / 2
    assert d_start > clock_low


def test_an_idle_start_has_one_rising_edge_before_the_reading():
    timeline, read = stimulus("DFFRN_X1", 0.02, False)
    rises = [middle for middle, new, _ in timeline.edges["CLK"] if new]
    assert len(rises) == 1 and read - rises[0] == pytest.approx(READ_AFTER)


def test_q_that_fails_to_capture_reads_low(tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        late, early = pool.map(lambda offset, name: q_after("DFFRN_X1", offset, True, tmp_path / name),
                               (0.2, -0.2), ("late", "early"))
    assert level(late) == 1 and level(early) == 0
