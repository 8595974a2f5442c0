import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "rules" / "pin_access.py"
CASES = ROOT / "tests" / "cases" / "pin_access"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
SITE_LEF = ROOT / "lef" / "dds11t_site.lef"
TRACKS = ROOT / "tech" / "make_tracks.tcl"
SUPPLY_LEFS = [ROOT / "lef" / "TAP.lef", ROOT / "lef" / "FILL1.lef"]

sys.path.insert(0, str(ROOT / "rules"))
import pin_access  # noqa: E402


def check(*lefs, runs, extra=()):
    command = [sys.executable, str(RUNNER), "--tech", str(TECH_LEF), "--site", str(SITE_LEF),
               "--tracks", str(TRACKS), "--runs", str(runs), *extra, *map(str, lefs)]
    return subprocess.run(command, capture_output=True, text=True)


# WHOLE RUNS

def test_library_cell_passes_in_every_orientation(tmp_path):
    result = check(ROOT / "lef" / "XOR2_X1.lef", *SUPPLY_LEFS, runs=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in (tmp_path / "report.txt").read_text().splitlines()[1:]]
    assert rows[0] == ["cell", "pin", "N", "FS", "FN", "S", "fewest"]
    counts = {row[1]: [int(word) for word in row[2:7]] for row in rows if row[0] == "XOR2_X1" and row[1] != "all"}
    assert sorted(counts) == ["A", "B", "Y"]
    assert all(count >= 1 for values in counts.values() for count in values)


@pytest.mark.parametrize("case", [
    "XOR2_X1_m2_obs_over_a.lef",
    "XOR2_X1_caps_in_obs.lef",
    pytest.param("XOR2_X1_m1_obs_over_a.lef", marks=pytest.mark.xfail(
        reason="listed miss: OpenROAD still finds 2 access points on A under a Metal1 OBS that overlaps "
               "A's own port shapes")),
])
def test_obstruction_on_a_pin_fails(tmp_path, case):
    result = check(CASES / case, *SUPPLY_LEFS, runs=tmp_path)
    assert result.returncode == 1
    for orientation in pin_access.ORIENTATIONS:
        assert f"pin_access: FAIL {orientation} XOR2_X1/A: no access point" in result.stdout


def test_missing_lef_fails(tmp_path):
    result = check(tmp_path / "XOR2_X1.lef", runs=tmp_path)
    assert result.returncode == 1
    assert "cannot read LEF" in result.stdout


def test_garbled_lef_fails(tmp_path):
    garbled = tmp_path / "XOR2_X1.lef"
    garbled.write_text((ROOT / "lef" / "XOR2_X1.lef").read_text().replace("END XOR2_X1", "END"))
    result = check(garbled, runs=tmp_path)
    assert result.returncode == 1
    assert "MACRO XOR2_X1 has no END" in result.stdout


def test_missing_openroad_fails(tmp_path):
    result = check(ROOT / "lef" / "XOR2_X1.lef", runs=tmp_path, extra=["--openroad", str(tmp_path / "openroad")])
    assert result.returncode == 1
    assert "openroad not found" in result.stdout


def test_openroad_crash_fails(tmp_path):
    result = check(ROOT / "lef" / "XOR2_X1.lef", runs=tmp_path, extra=["--openroad", str(CASES / "crashing_openroad")])
    assert result.returncode == 1
    assert "openroad exited with 139: Signal 11 received" in result.stdout


def test_openroad_time_out_fails(tmp_path):
    result = check(ROOT / "lef" / "XOR2_X1.lef", runs=tmp_path,
                   extra=["--openroad", str(CASES / "hanging_openroad"), "--timeout", "1"])
    assert result.returncode == 1
    assert "openroad took longer than 1.0 s" in result.stdout


def test_openroad_is_on_the_path():
    assert shutil.which("openroad"), "the check needs openroad"


# JUDGEMENT OF ONE RUN

CELLS = {"INV": pin_access.Macro("INV", "CORE", ["A", "Y"]), "TAP": pin_access.Macro("TAP", "CORE WELLTAP", [])}


def output(points=None, no_access=0, pin_count=2, listed=(("INV", "A"), ("INV", "Y")), done=True):
    points = {"A": 3, "Y": 2} if points is None else points
    lines = ["[INFO DRT-0165] Start pin access."]
    if no_access is not None:
        lines.append(f"#stdCellPinNoAp        = {no_access}")
    if pin_count is not None:
        lines.append(f"#stdCellPinCnt         = {pin_count}")
    lines += [f"pa: pin {cell} {pin} R0" for cell, pin in listed]
    lines += [f"pa: point INV {pin}" for pin, count in points.items() for _ in range(count)]
    if done:
        lines.append("pa: done")
    return "\n".join(lines) + "\n"


def test_healthy_run_passes():
    outcome = pin_access.judge("N", CELLS, 0, output())
    assert outcome.failures == []
    assert outcome.points == {("INV", "A"): 3, ("INV", "Y"): 2}


@pytest.mark.parametrize("text, status, message", [
    (output(no_access=1), 0, "#stdCellPinNoAp = 1"),
    (output(no_access=None), 0, "summary line #stdCellPinNoAp is missing"),
    (output(pin_count=None), 0, "summary line #stdCellPinCnt is missing"),
    (output(pin_count=1), 0, "#stdCellPinCnt = 1, but the block has 2 signal pins"),
    (output(no_access="x"), 0, "cannot read summary line"),
    (output(points={"A": 3, "Y": 0}), 0, "INV/Y: no access point"),
    (output(listed=(("INV", "A"),), pin_count=2), 0, "INV/Y: not placed in N"),
    (output(done=False), 0, "openroad ended before listing the access points"),
    (output() + "pa: point INV\n", 0, "cannot read line 'pa: point INV'"),
    (output().replace("R0", "MX"), 0, "cannot read line 'pa: pin INV A MX'"),
    ("[ERROR DRT-0073] No access point for u_INV/A (INV).\npa: failed DRT-0073\n", 1,
     "INV/A: no access point (DRT-0073 on u_INV)"),
    ("", 1, "openroad exited with 1: no output"),
    ("", 0, "summary line #stdCellPinNoAp is missing"),
])
def test_faulty_run_fails(text, status, message):
    outcome = pin_access.judge("N", CELLS, status, text)
    assert any(message in failure for failure in outcome.failures), outcome.failures


def outcomes(first, second):
    runs = []
    for orientation, count in (("N", first), ("FS", second)):
        runs.append(pin_access.Outcome(orientation, points={("INV", "A"): count, ("INV", "Y"): 4}))
    return runs


@pytest.mark.parametrize("first, second, expected", [(3, 1, (1, "FS")), (1, 3, (1, "N"))])
def test_fewest_takes_the_least_orientation_in_either_order(first, second, expected):
    assert pin_access.fewest(outcomes(first, second), "INV", "A") == expected


@pytest.mark.parametrize("count, noted", [(1, True), (2, False)])
def test_pin_with_fewer_than_two_points_is_noted_not_failed(count, noted):
    lines = pin_access.result_lines(CELLS, outcomes(4, count))
    assert ("pin_access: note: INV/A has 1 access point in FS" in lines) == noted
    assert not [line for line in lines if " FAIL " in line]
    assert "pin_access: TAP has no signal pin" in lines
