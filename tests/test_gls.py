import json
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block/gls"))
import run as gls  # noqa: E402

BUILD = ROOT / "build/gls"
NETLIST = ROOT / "build/block/dds_front_final.v"
DESIGN = ROOT / "block/design.json"
SPEC = ROOT / "block/spec.toml"
SPEC_PERIOD = 1.25

CLEAN_LOG = """WARNING: block/tb/dds_front_tb.sv:261: $readmemh(tests/cases/dds_front/words.hex): Not enough words in the file for the requested range [0:8191].
BENCH PASS
block/tb/dds_front_tb.sv:288: $finish called at 729125 (1ps)
TIMED 0 acc_low[0]$_DFF_PN0_ CLK to Q: 244 edges, 0 off
TIMED 1 _87_ CI to CO: 58 edges, 0 off
TIMED 2 _59_ A to Y: 91 edges, 0 off
TIMED 3 _59_ B to Y: 136 edges, 0 off
TIMED 4 clkbuf_3_0__f_clk/Y-acc_low[0]$_DFF_PN0_/CLK net: 1167 edges, 0 off
TIMED 5 place27/Y-triangle[5]$_DFF_PN0_/RN net: 2 edges, 0 off
"""


# VERDICT OF ONE RUN

def test_clean_log_passes():
    result = gls.judge_log("words", CLEAN_LOG, 0)
    assert result.passed, result.problems
    assert result.timed[1] == ("_87_ CI to CO", 58, 0)


@pytest.mark.parametrize("line", [
    "SDF WARNING: build/gls/dds_front_icarus.sdf:12: COND not supported.",
    "SDF ERROR: build/gls/dds_front_icarus.sdf:9: Chosen value not defined.",
    "SDF INFO: Loading build/gls/dds_front_icarus.sdf from dds_front_tb.dut",
    "BENCH FAIL cycle 79: mode 0 triangle 0, expected mode 0 triangle 191",
    "TIMED FAIL _87_ CI to CO at 124.962 ns: 0.0110 ns against the SDF's 0.1584 ns",
    "VCD info: dumpfile dump.vcd opened for output.",
    "garbled",
])
def test_any_other_line_fails_the_run(line):
    result = gls.judge_log("words", CLEAN_LOG + line + "\n", 0)
    assert not result.passed
    assert any(line in problem for problem in result.problems)


def test_an_edge_off_the_sdf_fails():
    log = CLEAN_LOG.replace("58 edges, 0 off", "58 edges, 1 off")
    result = gls.judge_log("words", log, 0)
    assert not result.passed


@pytest.mark.parametrize("drop", ["BENCH PASS\n", "TIMED 5 place27/Y-triangle[5]$_DFF_PN0_/RN net: 2 edges, 0 off\n"])
def test_a_missing_line_fails(drop):
    assert drop in CLEAN_LOG
    assert not gls.judge_log("words", CLEAN_LOG.replace(drop, ""), 0).passed


def test_two_bench_verdicts_fail():
    assert not gls.judge_log("words", CLEAN_LOG + "BENCH PASS\n", 0).passed


def test_vvp_exit_status_fails():
    assert not gls.judge_log("words", CLEAN_LOG, 1).passed


def test_empty_log_fails():
    assert not gls.judge_log("words", "", 0).passed


# VERDICT OF ALL RUNS

def test_arc_without_edges_in_every_run_fails():
    quiet = CLEAN_LOG.replace("2 edges, 0 off", "0 edges, 0 off")
    first, second = gls.judge_log("words", quiet, 0), gls.judge_log("reset", quiet, 0)
    assert first.passed and second.passed
    assert any("arc 5" in problem for problem in gls.judge_runs([first, second]))
    assert gls.judge_runs([first, gls.judge_log("reset", CLEAN_LOG, 0)]) == []
    assert gls.judge_runs([gls.judge_log("reset", CLEAN_LOG, 0), first]) == []


def test_no_runs_fail():
    assert gls.judge_runs([])


# SPEC

def test_period_comes_from_the_spec():
    assert gls.clock_period(SPEC) == SPEC_PERIOD


@pytest.mark.parametrize("text", ['[[clock]]\nname = "cfg_clk"\nperiod_ns = 20\n',
                                  '[[clock]]\nname = "clk"\nperiod_ns = -1.25\n',
                                  '[[clock]]\nname = "clk"\nperiod_ns = "fast"\n',
                                  '[[clock]\nname = "clk"\n'])
def test_garbled_spec_fails(tmp_path, text):
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    with pytest.raises(gls.GlsError):
        gls.clock_period(spec)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(gls.GlsError):
        gls.clock_period(tmp_path / "spec.toml")


def test_missing_report_fails(tmp_path):
    with pytest.raises(gls.GlsError):
        gls.launching_flop(tmp_path / "path.json")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "path.json"
    report.write_text('{"checks": [')
    with pytest.raises(gls.GlsError):
        gls.launching_flop(report)


# THE BUILD'S RUNS

def build_files():
    files = {"sdf": BUILD / "dds_front.sdf", "report": BUILD / "path.json", "netlist": NETLIST}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        pytest.fail(f"make gls has not run: missing {', '.join(missing)}")
    return files


def worst_path():
    """Instances of the worst clk path, launching flop first, and its arrival from the launching CLK pin."""
    check = json.loads((BUILD / "path.json").read_text())["checks"][0]
    launch = check["source_clock_path"][-1]
    points = check["source_path"]
    instances = []
    for point in points[:-1]:
        if point["instance"] and point["instance"] not in instances:
            instances.append(point["instance"])
    arrival = points[-1]["arrival"] - launch["arrival"]
    cell_delay = sum(later["arrival"] - earlier["arrival"] for earlier, later in zip(points, points[1:])
                     if earlier["instance"] == later["instance"])
    cell_delay += points[0]["arrival"] - launch["arrival"]
    return instances, arrival * 1e9, cell_delay * 1e9


def scale_iopaths(text, instances, factor):
    """The SDF with every IOPATH value of the named instances multiplied by factor."""
    escaped = {re.sub(r"([\[\]$])", r"\\\1", name) for name in instances}
    out = []
    inside = False
    for line in text.splitlines():
        found = re.match(r"\s*\(INSTANCE (.*)\)\s*$", line)
        if found:
            inside = found[1] in escaped
        if inside and "IOPATH" in line:
            line = re.sub(r"-?\d+\.\d+", lambda value: f"{float(value[0]) * factor:.4f}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def copy_build(tmp_path):
    files = build_files()
    copies = {}
    for name, path in files.items():
        copies[name] = tmp_path / path.name
        shutil.copy(path, copies[name])
    return copies


def test_routed_runs_pass_at_the_spec_clock(tmp_path):
    files = copy_build(tmp_path)
    results, arcs = gls.simulate(tmp_path / "work", files["netlist"], files["sdf"], files["report"], DESIGN, spec=SPEC)
    assert gls.judge_runs(results) == []
    plusargs = json.loads(DESIGN.read_text())["bench"]["plusargs"]
    assert [f"+test={result.test}" for result in results] == plusargs
    assert "increments" in [result.test for result in results] and "words" in [result.test for result in results]


def test_scaled_worst_path_fails(tmp_path):
    files = copy_build(tmp_path)
    instances, arrival, cell_delay = worst_path()
    factor = 2.0
    scaled_arrival = arrival + (factor - 1) * cell_delay
    assert scaled_arrival > SPEC_PERIOD, f"the scaled path arrives at {scaled_arrival:.3f} ns"
    text = files["sdf"].read_text()
    scaled = scale_iopaths(text, instances, factor)
    assert scaled != text
    files["sdf"].write_text(scaled)
    results, _ = gls.simulate(tmp_path / "work", files["netlist"], files["sdf"], files["report"], DESIGN, spec=SPEC)
    problems = gls.judge_runs(results)
    assert any("BENCH FAIL" in problem for problem in problems), problems


def test_clock_shorter_than_the_worst_path_fails(tmp_path):
    files = copy_build(tmp_path)
    _, arrival, _ = worst_path()
    period = round(0.85 * arrival, 3)
    assert period < SPEC_PERIOD
    results, _ = gls.simulate(tmp_path / "work", files["netlist"], files["sdf"], files["report"], DESIGN,
                              period=period)
    problems = gls.judge_runs(results)
    assert any("BENCH FAIL" in problem for problem in problems), problems


def test_sdf_with_cond_entries_fails(tmp_path):
    """Icarus given OpenSTA's SDF unconverted warns of every COND and TIMINGCHECK."""
    files = copy_build(tmp_path)
    work = tmp_path / "work"
    gls.simulate(work, files["netlist"], files["sdf"], files["report"], DESIGN, spec=SPEC, jobs=1)
    result = gls.run_one(work / "dds_front_gls.vvp", files["sdf"], "+test=words", SPEC_PERIOD, tmp_path / "raw.log")
    assert not result.passed
    assert any("COND not supported" in problem for problem in result.problems)
    assert any("TIMINGCHECK not supported" in problem for problem in result.problems)


def test_sdf_without_typical_values_is_caught_by_the_timed_edges(tmp_path):
    """Triples with no typical value annotate nothing in Icarus and raise no message; the timed edges see it."""
    files = copy_build(tmp_path)
    work = tmp_path / "work"
    gls.simulate(work, files["netlist"], files["sdf"], files["report"], DESIGN, spec=SPEC, jobs=1)
    text = (work / "dds_front_icarus.sdf").read_text()
    plain = re.sub(r"\((-?[\d.]+):-?[\d.]+:(-?[\d.]+)\)", r"(\1::\2)", text)
    assert plain != text
    (tmp_path / "plain.sdf").write_text(plain)
    result = gls.run_one(work / "dds_front_gls.vvp", tmp_path / "plain.sdf", "+test=words", SPEC_PERIOD,
                         tmp_path / "plain.log")
    assert not result.passed
    assert not any(problem.startswith("unexpected line: SDF") for problem in result.problems)
    assert all(result.timed[arc][2] > 0 for arc in (0, 1, 2, 3)), result.timed
    with pytest.raises(gls.GlsError):
        gls.simulate(tmp_path / "again", files["netlist"], tmp_path / "plain.sdf", files["report"], DESIGN, spec=SPEC)


@pytest.mark.parametrize("shift, passes", [(0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)])
def test_timed_edge_tolerance_is_one_picosecond(tmp_path, shift, passes):
    """Icarus rounds the SDF's value to 1 ps, so the expected CLK to Q is moved from the rounded value."""
    files = copy_build(tmp_path)
    work = tmp_path / "work"
    gls.simulate(work, files["netlist"], files["sdf"], files["report"], DESIGN, spec=SPEC, jobs=1)
    include = work / gls.INCLUDE
    text = include.read_text()
    rise = float(re.search(r"`define FLOP_RISE (\S+)", text)[1])
    fall = float(re.search(r"`define FLOP_FALL (\S+)", text)[1])
    text = re.sub(r"`define FLOP_RISE \S+", f"`define FLOP_RISE {round(rise, 3) + shift:.4f}", text)
    text = re.sub(r"`define FLOP_FALL \S+", f"`define FLOP_FALL {round(fall, 3) + shift:.4f}", text)
    include.write_text(text)
    _, bench_top, bench_files, _ = gls.bench_settings(DESIGN)
    sim = gls.compile_bench(work, files["netlist"], sorted((ROOT / "verilog").glob("*.v")), bench_files, bench_top,
                            ROOT / "block/tb/dds_front_sdf.sv")
    result = gls.run_one(sim, work / "dds_front_icarus.sdf", "+test=words", SPEC_PERIOD, tmp_path / "words.log")
    edges, off = result.timed[0][1:]
    assert edges > 0
    assert result.passed is passes and (off == 0) is passes, result.problems
