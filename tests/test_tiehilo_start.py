from pathlib import Path

import pytest

import spice_bench as bench

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/tiehilo/start.sp"
STOP_NS = 20
MEASURES = [f".meas tran {name} find v({node}) at={STOP_NS}n"
            for name, node in (("hi", "hi"), ("lo", "lo"), ("a", "xdut.a"), ("b", "xdut.b"))]

# Internal nodes and outputs at the start of a supply ramp, and the ramp time in ns. The first
# starts in the wrong state of the loop and with the outputs at the wrong rails.
STARTS = {
    "loop_wrong_outputs_wrong": (1.2, 0.0, 0.0, 1.2, 1.0),
    "loop_wrong_at_full_supply": (1.2, 0.0, 0.0, 1.2, 0.001),
    "all_low": (0.0, 0.0, 0.0, 0.0, 1.0),
    "all_high": (1.2, 1.2, 1.2, 1.2, 0.001),
    "halfway": (0.6, 0.6, 0.6, 0.6, 0.001),
}


@pytest.mark.parametrize("case", STARTS)
def test_tie_outputs_reach_their_rails_from_any_start(tmp_path, case):
    start_a, start_b, start_hi, start_lo, ramp = STARTS[case]
    deck = bench.fill(DECK, "TIEHILO", f"TIEHILO from {case}", [], MEASURES, ramp=f"{ramp}n", stop=f"{STOP_NS}n",
                      start_a=start_a, start_b=start_b, start_hi=start_hi, start_lo=start_lo)
    found = bench.run_ngspice("TIEHILO", deck, tmp_path, f"TIEHILO from {case}", ("hi", "lo", "a", "b"))
    assert bench.level(found["hi"]) == 1, found
    assert bench.level(found["lo"]) == 0, found
    assert bench.level(found["a"]) == 0 and bench.level(found["b"]) == 1, found


# RECOVERY TIME
# From the wrong state at full supply, b must cross half of VDD within this time. The diode-connected
# devices do that in tens of ps; without them it took about a nanosecond in a scratch run.
RECOVERY_NS = 0.2


def recovery(tmp_path, netlists=bench.EXTRACTED):
    measures = [".meas tran rise_b when v(xdut.b)=0.6 rise=1"]
    deck = bench.fill(DECK, "TIEHILO", "TIEHILO recovery", [], measures, ramp="0.001n", stop="5n",
                      start_a=1.2, start_b=0.0, start_hi=0.0, start_lo=1.2)
    return bench.run_ngspice("TIEHILO", deck, tmp_path, "TIEHILO recovery", ("rise_b",), netlists)["rise_b"]


def without_diodes(folder):
    """A copy of the extracted netlist without the devices whose gate is on their own diffusion."""
    kept, dropped = [], 0
    for line in bench.netlist("TIEHILO").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 4 and words[2] in (words[1], words[3]):
            dropped += 1
            continue
        kept.append(line)
    if dropped != 2:
        raise bench.BenchError(f"expected two diode-connected devices in the extracted TIEHILO, found {dropped}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "TIEHILO.spice").write_text("\n".join(kept) + "\n")
    return folder


def test_tie_loop_recovers_quickly_from_the_wrong_state(tmp_path):
    assert recovery(tmp_path) < RECOVERY_NS * 1e-9


def test_recovery_bound_fails_without_the_diode_devices(tmp_path):
    assert recovery(tmp_path / "run", without_diodes(tmp_path / "netlist")) > RECOVERY_NS * 1e-9


# LEAKAGE
# The characteriser takes the tie's leakage from an operating point, and signoff simulates no arc
# of the cell, so a transient from the settled state gives a second figure.
LEAKAGE_DECK = ROOT / "tests/cases/tiehilo/leakage.sp"
LEAKAGE_TOLERANCE = 0.05


def test_liberty_leakage_matches_a_transient(tmp_path):
    library = bench.read_liberty(bench.LIBERTY)
    cell = bench.one([group for group in library.get_groups("cell") if bench.plain(group.args[0]) == "TIEHILO"],
                     "cell TIEHILO")
    liberty = float(bench.plain(bench.attribute(cell, "cell_leakage_power", "TIEHILO")))
    measures = [".meas tran supply avg i(VVDD) from=50n to=100n"]
    deck = bench.fill(LEAKAGE_DECK, "TIEHILO", "TIEHILO leakage", [], measures, stop="100n")
    found = bench.run_ngspice("TIEHILO", deck, tmp_path, "TIEHILO leakage", ("supply",))
    transient = -found["supply"] * bench.VDD * 1e12
    assert transient == pytest.approx(liberty, rel=LEAKAGE_TOLERANCE), (transient, liberty)
