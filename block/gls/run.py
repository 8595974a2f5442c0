"""Run the front end's bench on the routed netlist in Icarus with the routed delays."""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sdf_icarus  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
WRAPPER_TOP = "dds_front_sdf"
INCLUDE = "timed_arcs.svh"
TIMEOUT = 600                      # s, a run that hangs is a failure
ARCS = 6

# Lines a run may print. Anything else, an SDF message above all, fails the run.
EXPECTED_LINES = (
    re.compile(r"BENCH PASS$"),
    re.compile(r"cfg_clk \d+\.\d+ clk periods after clk: latency \d+$"),
    re.compile(r"TIMED \d+ \S+ (CLK to Q|CI to CO|A to Y|B to Y|net): \d+ edges, \d+ off$"),
    re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)$"),
    # The bench reads each expected-word file into a deeper array and checks its length itself.
    re.compile(r"WARNING: \S+:\d+: \$readmemh\(tests/cases/dds_front/\w+\.hex\): Not enough words in the file "
               r"for the requested range \[0:\d+\]\.$"),
)
FAIL_LINES = (re.compile(r"BENCH FAIL"), re.compile(r"TIMED FAIL"))


class GlsError(Exception):
    pass


# TIMED ARCS

def verilog_name(name):
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
        return name
    return "\\" + name + " "


def pin_path(instance, pin):
    return f"dds_front_tb.dut.{verilog_name(instance)}.{pin}"


@dataclass
class Sdf:
    celltype: dict = field(default_factory=dict)       # instance: cell
    iopaths: dict = field(default_factory=dict)        # (instance, from, to): [rise, fall] of plain IOPATHs
    conds: set = field(default_factory=set)            # (instance, from, to) with COND entries
    cond_values: dict = field(default_factory=dict)    # instance: typical values of its COND entries
    nets: list = field(default_factory=list)           # (driver instance, pin, sink instance, pin, rise, fall)


def typical(value):
    if value is None:
        return None
    return value[1] if len(value) == 3 else value[0]


def split_pin(text):
    if "/" not in text:
        return None, text
    return tuple(text.rsplit("/", 1))


def read_sdf(text):
    """Cells, IOPATH values and INTERCONNECT entries of an SDF; COND pairs are marked."""
    sdf = Sdf()
    iopaths, interconnects = sdf_icarus.read_entries(text)
    for entry in iopaths:
        sdf.celltype[entry.instance] = entry.celltype
        key = (entry.instance, entry.source, entry.sink)
        values = [typical(value) for value in entry.edges]
        if entry.cond:
            sdf.conds.add(key)
            sdf.cond_values.setdefault(entry.instance, []).extend(value for value in values if value is not None)
        else:
            sdf.iopaths[key] = [values[0], values[-1]]
    for entry in interconnects:
        values = [typical(value) for value in entry.edges]
        sdf.nets.append((*split_pin(entry.source), *split_pin(entry.sink), values[0], values[-1]))
    return sdf


def launching_flop(report):
    try:
        check = json.loads(report.read_text())["checks"][0]
        start = check["startpoint"]
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        raise GlsError(f"{report}: no path: {error}")
    instance, pin = split_pin(start)
    if instance is None:
        raise GlsError(f"{report}: startpoint {start} is not an instance pin")
    return instance


def pick_arcs(raw, converted, report):
    """Instances whose edges the wrapper times, with their converted SDF values."""
    flop = launching_flop(report)
    if converted.celltype.get(flop) != "DFFRN_X1":
        raise GlsError(f"launching flop {flop} is no DFFRN_X1 in the SDF")

    adders = [(driver, sink) for driver, driver_pin, sink, sink_pin, *_ in converted.nets
              if driver_pin == "CO" and sink_pin == "CI"
              and converted.celltype.get(driver) == converted.celltype.get(sink) == "FA_X1"]
    if not adders:
        raise GlsError("no FA_X1 takes its CI from another FA_X1's CO")
    adder = sorted(adders)[0][1]

    # the XOR2_X1 whose COND values differ most, so that the collapse shows
    gates = sorted(instance for instance, cell in converted.celltype.items() if cell == "XOR2_X1"
                   and (instance, "A", "Y") in raw.conds and (instance, "B", "Y") in raw.conds)
    if not gates:
        raise GlsError("no XOR2_X1 with COND arcs in the SDF")
    gate = max(gates, key=lambda name: spread(raw.cond_values[name]))

    clock_nets = [net for net in converted.nets if net[2] == flop and net[3] == "CLK"]
    if len(clock_nets) != 1 or clock_nets[0][0] is None:
        raise GlsError(f"no single routed net into {flop}/CLK")
    instance_nets = [net for net in converted.nets if net[0] is not None and net[4] is not None]
    if not instance_nets:
        raise GlsError("no INTERCONNECT between two instances")
    long_net = max(instance_nets, key=lambda net: (net[4], net[5], net[2], net[3]))

    return {"flop": flop, "adder": adder, "gate": gate, "clock_net": clock_nets[0], "long_net": long_net}


def spread(values):
    return max(values) - min(values)


def arc_value(converted, instance, source, sink):
    values = converted.iopaths.get((instance, source, sink))
    if not values or values[0] is None or values[1] is None:
        raise GlsError(f"no IOPATH {source} {sink} with both edges at {instance}")
    return values


def settle(converted, instance, output):
    """The longest IOPATH delay into the output."""
    values = [value for (name, _, sink), edges in converted.iopaths.items() if name == instance and sink == output
              for value in edges if value is not None]
    if not values:
        raise GlsError(f"no IOPATH into {instance}/{output}")
    return max(values)


def timed_arcs_include(arcs, converted, sdf_name):
    flop, adder, gate = arcs["flop"], arcs["adder"], arcs["gate"]
    flop_rise, flop_fall = arc_value(converted, flop, "CLK", "Q")
    adder_rise, adder_fall = arc_value(converted, adder, "CI", "CO")
    gate_a = arc_value(converted, gate, "A", "Y")
    gate_b = arc_value(converted, gate, "B", "Y")
    lines = [f"// Generated by block/gls/run.py from {sdf_name}; do not edit", ""]

    def define(name, value):
        lines.append(f"`define {name} {value}")

    define("FLOP_NAME", f'"{flop}"')
    for pin in ("CLK", "Q", "RN"):
        define(f"FLOP_{pin}", pin_path(flop, pin))
    define("FLOP_RISE", flop_rise)
    define("FLOP_FALL", flop_fall)
    define("ADDER_NAME", f'"{adder}"')
    for pin in ("A", "B", "CI", "CO"):
        define(f"ADDER_{pin}", pin_path(adder, pin))
    define("ADDER_RISE", adder_rise)
    define("ADDER_FALL", adder_fall)
    define("ADDER_SETTLE", settle(converted, adder, "CO"))
    define("GATE_NAME", f'"{gate}"')
    for pin in ("A", "B", "Y"):
        define(f"GATE_{pin}", pin_path(gate, pin))
    define("GATE_A_RISE", gate_a[0])
    define("GATE_A_FALL", gate_a[1])
    define("GATE_B_RISE", gate_b[0])
    define("GATE_B_FALL", gate_b[1])
    define("GATE_SETTLE", settle(converted, gate, "Y"))
    for label, net in (("CLOCK_NET", arcs["clock_net"]), ("LONG_NET", arcs["long_net"])):
        driver, driver_pin, sink, sink_pin, rise, fall = net
        if rise is None or fall is None:
            raise GlsError(f"net {driver}/{driver_pin} to {sink}/{sink_pin} lacks an edge")
        define(f"{label}_NAME", f'"{driver}/{driver_pin}-{sink}/{sink_pin}"')
        define(f"{label}_DRIVER", pin_path(driver, driver_pin))
        define(f"{label}_SINK", pin_path(sink, sink_pin))
        define(f"{label}_RISE", rise)
        define(f"{label}_FALL", fall)
    return "\n".join(lines) + "\n"


# VERDICT

@dataclass
class RunResult:
    test: str
    passed: bool
    problems: list
    timed: dict                    # arc number: (name, edges, off)


def judge_log(test, text, returncode):
    problems = []
    timed = {}
    bench_pass = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if any(pattern.search(line) for pattern in FAIL_LINES):
            problems.append(line)
            continue
        if not any(pattern.match(line) for pattern in EXPECTED_LINES):
            problems.append(f"unexpected line: {line}")
            continue
        if line == "BENCH PASS":
            bench_pass += 1
        found = re.match(r"TIMED (\d+) (.*): (\d+) edges, (\d+) off$", line)
        if found:
            arc, name, edges, off = int(found[1]), found[2], int(found[3]), int(found[4])
            if arc in timed:
                problems.append(f"arc {arc} reported twice")
            timed[arc] = (name, edges, off)
            if off:
                problems.append(f"{name}: {off} of {edges} edges off the SDF")
    if returncode != 0:
        problems.append(f"vvp exit status {returncode}")
    if bench_pass != 1:
        problems.append(f"{bench_pass} BENCH PASS lines")
    if sorted(timed) != list(range(ARCS)):
        problems.append(f"timed arcs reported: {sorted(timed)} of {ARCS}")
    return RunResult(test, not problems, problems, timed)


def judge_runs(results):
    """Every run passes, and every timed arc saw at least one edge over all runs."""
    problems = [f"{result.test}: {problem}" for result in results for problem in result.problems]
    if not results:
        problems.append("no run")
    for arc in range(ARCS):
        edges = sum(result.timed[arc][1] for result in results if arc in result.timed)
        if results and edges == 0:
            problems.append(f"timed arc {arc} saw no edge in any run")
    return problems


# SIMULATION

def bench_settings(design_path):
    try:
        design = json.loads(Path(design_path).read_text())
        bench = design["bench"]
        return design["top"], bench["top"], bench["files"], bench["plusargs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GlsError(f"{design_path}: no bench: {error}")


def clock_period(spec_path):
    try:
        spec = tomllib.loads(Path(spec_path).read_text())
        periods = [clock["period_ns"] for clock in spec["clock"] if clock["name"] == "clk"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GlsError(f"{spec_path}: no clk period: {error}")
    if len(periods) != 1 or not isinstance(periods[0], (int, float)) or periods[0] <= 0:
        raise GlsError(f"{spec_path}: no single positive clk period")
    return float(periods[0])


def compile_bench(work, netlist, models, bench_files, bench_top, wrapper):
    sim = work / "dds_front_gls.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-I", str(work), "-o", str(sim),
               "-s", bench_top, "-s", WRAPPER_TOP, str(netlist), *map(str, models),
               *[str(ROOT / name) for name in bench_files], str(wrapper)]
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    output = (run.stdout + run.stderr).strip()
    if run.returncode != 0 or output:
        raise GlsError(f"iverilog failed: {output or run.returncode}")
    return sim


def run_one(sim, sdf, plusarg, period, log):
    test = plusarg.split("=", 1)[1]
    command = ["vvp", "-n", str(sim), "-sdf-warn", plusarg, f"+period_ns={period:.6g}", f"+sdf={sdf}"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        log.write_text("timed out\n")
        return RunResult(test, False, [f"vvp ran past {TIMEOUT} s"], {})
    text = run.stdout + run.stderr
    log.write_text(text)
    return judge_log(test, text, run.returncode)


def simulate(work, netlist, raw_sdf, report, design, period=None, spec=None, models=None, wrapper=None,
             jobs=None):
    """Convert the SDF, pick the timed arcs, compile and run every run of the bench. Returns the results."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for path in (netlist, raw_sdf, report):
        if not Path(path).is_file():
            raise GlsError(f"missing file: {path}")
    if period is None:
        period = clock_period(spec)
    _, bench_top, bench_files, plusargs = bench_settings(design)
    models = sorted(Path(ROOT / "verilog").glob("*.v")) if models is None else models
    if not models:
        raise GlsError("no cell models")
    wrapper = ROOT / "block/tb/dds_front_sdf.sv" if wrapper is None else wrapper

    raw_text = Path(raw_sdf).read_text()
    try:
        converted_text = sdf_icarus.convert_text(raw_text)
        raw, converted = read_sdf(raw_text), read_sdf(converted_text)
    except sdf_icarus.SdfError as error:
        raise GlsError(f"{raw_sdf}: {error}")
    sdf = work / "dds_front_icarus.sdf"
    sdf.write_text(converted_text)
    arcs = pick_arcs(raw, converted, Path(report))
    (work / INCLUDE).write_text(timed_arcs_include(arcs, converted, sdf.name))

    sim = compile_bench(work, netlist, models, bench_files, bench_top, wrapper)
    logs = work / "runs"
    logs.mkdir(exist_ok=True)
    jobs = jobs or min(len(plusargs), os.cpu_count() or 1)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, sim, sdf, plusarg, period, logs / f"{plusarg.split('=', 1)[1]}.log")
                   for plusarg in plusargs]
        return [future.result() for future in futures], arcs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--sdf", type=Path, required=True, help="OpenSTA's SDF, converted here")
    parser.add_argument("--report", type=Path, required=True, help="OpenSTA's worst clk path, JSON")
    parser.add_argument("--design", type=Path, default=ROOT / "block/design.json")
    parser.add_argument("--spec", type=Path, default=ROOT / "block/spec.toml")
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    try:
        results, arcs = simulate(args.work, args.netlist, args.sdf, args.report, args.design, spec=args.spec,
                                 jobs=args.jobs)
    except GlsError as error:
        print(f"GLS FAIL {error}")
        return 1
    for result in results:
        print(f"{result.test}: {'BENCH PASS' if result.passed else 'FAIL'}")
        for arc, (name, edges, off) in sorted(result.timed.items()):
            print(f"  {name}: {edges} edges, {off} off")
    problems = judge_runs(results)
    for problem in problems:
        print(f"GLS FAIL {problem}")
    if problems:
        return 1
    print(f"GLS PASS {len(results)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
