import itertools
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty

from char.liberty import write_library
from char.verilog import VerilogError, translate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RESULTS = CASES / "liberty_made_up_xor2_fa.json"
EDGE_CELLS = CASES / "verilog_made_up_edge_cells.lib"
GARBLED = CASES / "verilog_made_up_garbled.lib"
TESTBENCH = CASES / "verilog_truth_tb.v"
TIE_RESULTS = CASES / "liberty_made_up_tie.json"
TIE_BENCH = CASES / "verilog_made_up_tie_tb.v"
SEQUENTIAL = CASES / "verilog_made_up_seq_cells.lib"
BENCHES = {
    "DFFRN_X1": CASES / "verilog_made_up_seq_dffrn_tb.v",
    "SYNC2RN_X1": CASES / "verilog_made_up_seq_sync2rn_tb.v",
    "RSTSYNC_X1": CASES / "verilog_made_up_seq_rstsync_tb.v",
}
MIDDLE = 3
SLEW = 0.3294                       # ns, where the constraint tables are read
PATH = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);$", re.M)
EDGE_PATH = re.compile(r"^\s*\((posedge|negedge) (\w+) => \((\w+) \+: ([\w']+)\)\) = \(([-\d.]+), ([-\d.]+)\);$", re.M)
CHECK = re.compile(r"^\s*\$(setuphold|recrem|width)\((.*)\);$", re.M)


# HELPERS

def results():
    return json.loads(RESULTS.read_text())


def generator(*args):
    return subprocess.run([sys.executable, "-m", "char.verilog", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def generate(tmp_path, case, *cells):
    liberty = tmp_path / "case.lib"
    write_library(case, liberty)
    out = tmp_path / "verilog"
    result = generator("--lib", liberty, "--out", out, *cells)
    assert result.returncode == 0, result.stderr
    return out


def paths(text):
    return {(source, sink): (float(rise), float(fall)) for source, sink, rise, fall in PATH.findall(text)}


def run_tool(command, cwd):
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)


def edge_paths(text):
    return {(edge, source, sink, data): (float(rise), float(fall))
            for edge, source, sink, data, rise, fall in EDGE_PATH.findall(text)}


def checks(text):
    """Timing check arguments by check and signals, with the limits as numbers."""
    found = {}
    for kind, arguments in CHECK.findall(text):
        words = [word.strip() for word in arguments.split(",")]
        signals = 1 if kind == "width" else 2
        found[(kind, *words[:signals])] = tuple(float(word) for word in words[signals:])
    return found


def liberty_table(name, pin, timing_type, related, key):
    """Values and indexes of one table of the made-up sequential Liberty, read apart from char/verilog.py."""
    library = parse_liberty(SEQUENTIAL.read_text())
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    timing = next(timing for timing in library.get_group("cell", name).get_group("pin", pin).get_groups("timing")
                  if timing["timing_type"] == timing_type and timing["related_pin"] == related)
    table = timing.get_group(key)
    dimensions = 1 if timing_type == "min_pulse_width" else 2
    indexes = [(table if index in table else templates[table.args[0]]).get_array(index)[0]
               for index in ("index_1", "index_2")[:dimensions]]
    return table.get_array("values"), indexes


def interpolated(name, pin, timing_type, related, key):
    values, indexes = liberty_table(name, pin, timing_type, related, key)
    if len(indexes) == 1:
        return float(numpy.interp(SLEW, indexes[0], values[0]))
    along_rows = [numpy.interp(SLEW, indexes[1], row) for row in values]
    return float(numpy.interp(SLEW, indexes[0], along_rows))


def section(text, cell):
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    return start, len(text) if end < 0 else end


def edited(cell, old, new, after="", text=None):
    """Made-up sequential Liberty with the first old after the anchor in one cell replaced, or dropped with new None."""
    text = SEQUENTIAL.read_text() if text is None else text
    start, end = section(text, cell)
    body = text[start:end]
    at = body.index(old, body.index(after))
    if new is None:
        line = body.rfind("\n", 0, at) + 1
        depth = 0
        for close in range(body.index("{", at), len(body)):
            depth += {"{": 1, "}": -1}.get(body[close], 0)
            if depth == 0:
                break
        return text[:start] + body[:line] + body[body.index("\n", close) + 1:] + text[end:]
    return text[:start] + body[:at] + new + body[at + len(old):] + text[end:]


def compile_bench(cell, modules, tmp_path, specify):
    compiled = tmp_path / f"{cell}.vvp"
    build = run_tool(["iverilog", "-g2012", "-gspecify" if specify else "-gno-specify", "-Wall", "-I", str(CASES),
                      "-o", str(compiled), str(BENCHES[cell]), str(modules / f"{cell}.v")], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    assert not (build.stdout + build.stderr).strip(), build.stdout + build.stderr
    return run_tool(["vvp", "-n", str(compiled)], tmp_path)


@pytest.fixture(scope="module")
def modules(tmp_path_factory):
    return generate(tmp_path_factory.mktemp("verilog"), results())


@pytest.fixture(scope="module")
def flops(tmp_path_factory):
    out = tmp_path_factory.mktemp("flops")
    result = generator("--lib", SEQUENTIAL, "--out", out)
    assert result.returncode == 0, result.stderr
    return out


# MODULE TEXT

def test_one_file_per_cell(modules):
    assert sorted(path.name for path in modules.iterdir()) == ["FA_X1.v", "XOR2_X1.v"]


def test_fa_module(modules):
    lines = (modules / "FA_X1.v").read_text().splitlines()
    assert lines[0].startswith("// Generated by char/verilog.py from case.lib")
    assert "do not edit" in lines[0]
    assert lines[1:4] == ["`timescale 1ns/1ps", "`celldefine", "module FA_X1 (A, B, CI, S, CO);"]
    assert lines[4:9] == ["  input A;", "  input B;", "  input CI;", "  output S;", "  output CO;"]
    assert "  assign S = A ^ B ^ CI;" in lines
    assert "  assign CO = (A & B) | (CI & (A | B));" in lines
    assert lines[-3:] == ["  /* verilator lint_on SPECIFYIGN */", "endmodule", "`endcelldefine"]
    assert not any(re.search(r"\b(primitive|table|VDD|VSS)\b", line) for line in lines)


def test_specify_path_per_timed_pair(modules):
    found = paths((modules / "FA_X1.v").read_text())
    assert sorted(found) == sorted((source, sink) for sink in ("S", "CO") for source in ("A", "B", "CI"))
    case = next(cell for cell in results()["cells"] if cell["name"] == "FA_X1")
    arc = next(arc for arc in case["arcs"] if (arc["input"], arc["output"]) == ("B", "CO"))
    expected = (round(arc["cell_rise"][MIDDLE][MIDDLE], 3), round(arc["cell_fall"][MIDDLE][MIDDLE], 3))
    assert found[("B", "CO")] == expected


def test_named_cells_only(tmp_path):
    out = generate(tmp_path, results(), "XOR2_X1")
    assert [path.name for path in out.iterdir()] == ["XOR2_X1.v"]


def test_two_runs_give_the_same_bytes(tmp_path):
    first = generate(tmp_path / "first", results())
    second = generate(tmp_path / "second", results())
    for name in ("XOR2_X1.v", "FA_X1.v"):
        assert (first / name).read_bytes() == (second / name).read_bytes()


# WORST WHEN GROUP

@pytest.mark.parametrize("order", ["B low first", "B high first"])
def test_largest_when_group_is_taken(tmp_path, order):
    case = results()
    cell = next(cell for cell in case["cells"] if cell["name"] == "XOR2_X1")
    groups = [arc for arc in cell["arcs"] if arc["input"] == "A"]
    assert [arc["when"] for arc in groups] == ["!B", "B"]
    rise = [arc["cell_rise"][MIDDLE][MIDDLE] for arc in groups]
    fall = [arc["cell_fall"][MIDDLE][MIDDLE] for arc in groups]
    assert rise[0] > rise[1] and fall[1] > fall[0], "the case must put the two maxima in different groups"

    if order == "B high first":
        others = [arc for arc in cell["arcs"] if arc["input"] != "A"]
        cell["arcs"] = groups[::-1] + others
    out = generate(tmp_path, case, "XOR2_X1")
    assert paths((out / "XOR2_X1.v").read_text())[("A", "Y")] == (round(rise[0], 3), round(fall[1], 3))


# FUNCTION TRANSLATION

@pytest.mark.parametrize("function, expected", [
    ("(A^B)", "A ^ B"),
    ("(A&B)|(A&CI)|(B&CI)", "(A & B) | (A & CI) | (B & CI)"),
    ("((A*B)+(CI*(A+B)))", "(A & B) | (CI & (A | B))"),
    ("A^B^CI", "A ^ B ^ CI"),
    ("!(A^B^CI)", "~(A ^ B ^ CI)"),
    ("A B + CI'", "(A & B) | ~CI"),
])
def test_translation(function, expected):
    assert translate(function, ["A", "B", "CI"]) == expected


@pytest.mark.parametrize("function", [
    "(A^B)", "(A&B)|(A&CI)|(B&CI)", "A^B^CI", "A & B ^ CI", "A | B & CI", "A B + CI'", "(A+B)'",
    "A' ^ B", "!A ^ B", "!!A", "1 ^ A", "A * 0 + B", "A*B*CI+!A*!B*!CI", "(A B)' CI",
])
def test_translation_keeps_the_truth_table(function):
    """Liberty binds ^ before AND, Verilog the other way round, so compare every vector."""
    reference = parse_boolean_function(function)
    python = translate(function, ["A", "B", "CI"]).replace("1'b0", "0").replace("1'b1", "1")
    for levels in itertools.product((0, 1), repeat=3):
        values = dict(zip(("A", "B", "CI"), levels))
        expected = bool(reference.subs({name: bool(level) for name, level in values.items()}))
        assert bool(eval(python, {}, values) & 1) == expected, (function, python, values)


@pytest.mark.parametrize("function", ["", "A +", "(A&B", "A&B)", "A && B", "A & D", "A[0]", "A ? B : CI", "'A"])
def test_untranslatable_function_fails(function):
    with pytest.raises(VerilogError):
        translate(function, ["A", "B", "CI"])


def test_translation_with_states():
    states = {"IQ": "IQ", "IQN": "~IQ"}
    assert translate("IQ", ["D"], states) == "IQ"
    assert translate("IQN", ["D"], states) == "~IQ"
    assert translate("D & !IQN", ["D"], states) == "D & ~~IQ"
    with pytest.raises(VerilogError, match="names IQ2, which is not an input pin or state"):
        translate("IQ2", ["D"], states)


def test_untranslatable_function_names_file_cell_and_pin(tmp_path):
    liberty = tmp_path / "case.lib"
    write_library(results(), liberty)
    liberty.write_text(liberty.read_text().replace('function : "(A^B^CI)";', 'function : "(A^B^CI[1])";'))
    result = generator("--lib", liberty, "--out", tmp_path / "verilog")
    assert result.returncode != 0
    assert str(liberty) in result.stderr and "cell FA_X1 pin S" in result.stderr
    assert not (tmp_path / "verilog").exists()


# BAD LIBERTY

def test_missing_liberty_fails(tmp_path):
    missing = tmp_path / "none.lib"
    result = generator("--lib", missing, "--out", tmp_path / "verilog")
    assert result.returncode != 0
    assert str(missing) in result.stderr


def test_garbled_liberty_fails(tmp_path):
    result = generator("--lib", GARBLED, "--out", tmp_path / "verilog")
    assert result.returncode != 0
    assert str(GARBLED.relative_to(ROOT)) in result.stderr or str(GARBLED) in result.stderr
    assert "not a readable Liberty file" in result.stderr


def test_unknown_cell_fails(tmp_path):
    liberty = tmp_path / "case.lib"
    write_library(results(), liberty)
    result = generator("--lib", liberty, "--out", tmp_path / "verilog", "NOCELL")
    assert result.returncode != 0
    assert "cell NOCELL" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : combinational;", "timing_type : rising_edge;",
     "cell XOR2_X1 pin Y: timing_type rising_edge is not supported"),
    ('related_pin : "A";', 'related_pin : "Y";', "cell XOR2_X1 pin Y: has timing from Y, which is not an input pin"),
    ("direction : input;", "direction : inout;", "cell XOR2_X1 pin A: has direction 'inout'"),
    ('"0.067948, ', '"nan, ', "cell XOR2_X1 pin Y: cell_rise from A has no values or a value that is not finite"),
    ('"0.067948, ', '"0.067948 0.1, ', "cell XOR2_X1 pin Y: cell_rise from A has a value or index point that is not"),
])
def test_bad_timing_data_fails(tmp_path, old, new, message):
    liberty = tmp_path / "case.lib"
    write_library(results(), liberty)
    text = liberty.read_text()
    assert old in text
    liberty.write_text(text.replace(old, new, 1))
    result = generator("--lib", liberty, "--out", tmp_path / "verilog", "XOR2_X1")
    assert result.returncode != 0
    assert str(liberty) in result.stderr and message in result.stderr


def test_three_point_tables_take_the_middle(tmp_path):
    result = generator("--lib", EDGE_CELLS, "--out", tmp_path, "BUF_X1")
    assert result.returncode == 0, result.stderr
    assert paths((tmp_path / "BUF_X1.v").read_text()) == {("A", "Y"): (0.111, 0.099)}


@pytest.mark.parametrize("cell, message", [
    ("INV_EVEN", "cell INV_EVEN pin Y: cell_rise from A is 4x4 and lacks a middle point"),
    ("INV_SHORT_INDEX", "cell INV_SHORT_INDEX pin Y: cell_rise from A has 3 points along index_1"),
])
def test_edge_cell_fails(tmp_path, cell, message):
    result = generator("--lib", EDGE_CELLS, "--out", tmp_path / "verilog", cell)
    assert result.returncode != 0
    assert str(EDGE_CELLS.relative_to(ROOT)) in result.stderr or str(EDGE_CELLS) in result.stderr
    assert message in result.stderr


# TOOLS

def test_icarus_compiles_with_specify(modules, tmp_path):
    result = run_tool(["iverilog", "-g2012", "-gspecify", "-Wall", "-o", str(tmp_path / "cells.vvp"),
                       *sorted(map(str, modules.glob("*.v")))], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not (result.stdout + result.stderr).strip()


def test_yosys_reads_without_specify(modules, tmp_path):
    files = " ".join(sorted(map(str, modules.glob("*.v"))))
    result = run_tool(["yosys", "-p", f"read_verilog {files}; hierarchy -check; stat"], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    assert "=== FA_X1 ===" in output and "=== XOR2_X1 ===" in output


def test_yosys_reads_specify_paths(modules, tmp_path):
    """Yosys keeps real path delays as string parameters and warns about each one."""
    files = " ".join(sorted(map(str, modules.glob("*.v"))))
    result = run_tool(["yosys", "-p", f"read_verilog -specify {files}; stat"], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    for line in output.splitlines():
        if re.search(r"warning|error", line, re.I) and not line.startswith("Warnings:"):
            assert "Replacing floating point parameter $specify$" in line, line
    counts = [int(count) for count in re.findall(r"^\s*(\d+)\s+\$specify2$", output, re.M)]
    assert sorted(counts) == [2, 6]


def test_verilator_lints(modules, tmp_path):
    for module in sorted(modules.glob("*.v")):
        result = run_tool(["verilator", "--lint-only", "-Wall", str(module)], tmp_path)
        assert result.returncode == 0, result.stdout + result.stderr


def test_truth_tables_in_icarus(modules, tmp_path):
    compiled = tmp_path / "truth.vvp"
    build = run_tool(["iverilog", "-g2012", "-gspecify", "-o", str(compiled), str(TESTBENCH),
                      *sorted(map(str, modules.glob("*.v")))], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    run = run_tool(["vvp", "-n", str(compiled)], tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr

    rows = re.findall(r"^vector ([01])([01])([01]) (\S) (\S) (\S)$", run.stdout, re.M)
    assert len(rows) == 8, run.stdout
    for row in rows:
        a, b, ci, y, s, co = row
        a, b, ci = int(a), int(b), int(ci)
        assert (y, s, co) == (str(a ^ b), str(a ^ b ^ ci), str(int(a + b + ci >= 2))), row

    rise = paths((modules / "XOR2_X1.v").read_text())[("A", "Y")][0]
    timed = re.findall(r"^rise ([\d.]+)$", run.stdout, re.M)
    assert timed and float(timed[0]) == pytest.approx(rise, abs=0.001), run.stdout


# SEQUENTIAL MODULES

def test_one_file_per_sequential_cell(flops):
    assert sorted(path.name for path in flops.iterdir()) == ["DFFRN_X1.v", "RSTSYNC_X1.v", "SYNC2RN_X1.v"]


def test_flop_module(flops):
    lines = (flops / "DFFRN_X1.v").read_text().splitlines()
    assert lines[3:19] == [
        "module DFFRN_X1 (D, CLK, RN, Q);",
        "  input D;",
        "  input CLK;",
        "  input RN;",
        "  output Q;",
        "  reg IQ;",
        "",
        "  always @(posedge CLK or negedge RN)",
        "    if (!RN)",
        "      IQ <= 1'b0;",
        "    else",
        "      IQ <= D;",
        "",
        "  assign Q = IQ;",
        "",
        "  /* verilator lint_off SPECIFYIGN */",
    ]
    assert lines[-3:] == ["  /* verilator lint_on SPECIFYIGN */", "endmodule", "`endcelldefine"]
    assert not any(re.search(r"\b(primitive|table|initial|VDD|VSS)\b", line) for line in lines)


@pytest.mark.parametrize("cell, first_stage", [("SYNC2RN_X1", "D"), ("RSTSYNC_X1", "RN")])
def test_two_stages_share_one_always_block(flops, cell, first_stage):
    text = (flops / f"{cell}.v").read_text()
    assert text.count("always @") == 1
    assert "  always @(posedge CLK or negedge RN)\n" \
           "    if (!RN) begin\n      IQ1 <= 1'b0;\n      IQ <= 1'b0;\n" \
           f"    end else begin\n      IQ1 <= {first_stage};\n      IQ <= IQ1;\n    end\n" in text
    assert "  assign Q = IQ;" in text


@pytest.mark.parametrize("cell, data", [("DFFRN_X1", "D"), ("SYNC2RN_X1", "IQ1"), ("RSTSYNC_X1", "IQ1")])
def test_edge_paths_take_the_middle_point(flops, cell, data):
    found = edge_paths((flops / f"{cell}.v").read_text())
    assert sorted(found) == [("negedge", "RN", "Q", "1'b0"), ("posedge", "CLK", "Q", data)]
    middle = {key: round(float(liberty_table(cell, "Q", timing_type, related, key)[0][MIDDLE][MIDDLE]), 3)
              for key, timing_type, related in (("cell_rise", "rising_edge", "CLK"), ("cell_fall", "clear", "RN"))}
    assert found[("negedge", "RN", "Q", "1'b0")] == (middle["cell_fall"], middle["cell_fall"])
    if cell == "RSTSYNC_X1":
        assert found[("posedge", "CLK", "Q", data)] == (middle["cell_rise"], middle["cell_rise"])
    else:
        fall = round(float(liberty_table(cell, "Q", "rising_edge", "CLK", "cell_fall")[0][MIDDLE][MIDDLE]), 3)
        assert found[("posedge", "CLK", "Q", data)] == (middle["cell_rise"], fall)


@pytest.mark.parametrize("cell", ["DFFRN_X1", "SYNC2RN_X1"])
def test_check_limits_are_interpolated(flops, cell):
    """DFFRN_X1 tables carry their own index, SYNC2RN_X1 tables take their template's."""
    found = checks((flops / f"{cell}.v").read_text())
    expected = {
        ("setuphold", "posedge CLK", "posedge D"): ("setup_rising", "hold_rising", "D", "rise_constraint"),
        ("setuphold", "posedge CLK", "negedge D"): ("setup_rising", "hold_rising", "D", "fall_constraint"),
        ("recrem", "posedge RN", "posedge CLK"): ("recovery_rising", "removal_rising", "RN", "rise_constraint"),
    }
    for check, (first, second, pin, key) in expected.items():
        assert found[check] == (round(interpolated(cell, pin, first, "CLK", key), 3),
                                round(interpolated(cell, pin, second, "CLK", key), 3)), check
    widths = {("width", "posedge CLK"): ("CLK", "rise_constraint"), ("width", "negedge CLK"): ("CLK", "fall_constraint"),
              ("width", "negedge RN"): ("RN", "fall_constraint")}
    for check, (pin, key) in widths.items():
        assert found[check] == (round(interpolated(cell, pin, "min_pulse_width", pin, key), 3),), check
    assert len(found) == 6


def test_negative_limits_are_written_as_they_are(flops):
    found = checks((flops / "DFFRN_X1.v").read_text())
    assert found[("setuphold", "posedge CLK", "posedge D")][1] < 0
    assert found[("recrem", "posedge RN", "posedge CLK")][1] < 0


def test_reset_synchroniser_checks(flops):
    text = (flops / "RSTSYNC_X1.v").read_text()
    assert sorted(checks(text)) == [("recrem", "posedge RN", "posedge CLK"), ("width", "negedge CLK"),
                                    ("width", "negedge RN"), ("width", "posedge CLK")]


def test_checks_are_kept_from_icarus_and_widths_from_yosys(flops):
    lines = (flops / "DFFRN_X1.v").read_text().splitlines()
    body = lines[lines.index("  specify") + 1:lines.index("  endspecify")]
    assert [line for line in body if line.startswith("`")] == ["`ifndef __ICARUS__", "`ifndef YOSYS", "`endif", "`endif"]
    assert body.index("`ifndef __ICARUS__") == 2
    assert all(line.strip().startswith("$width") for line in body[body.index("`ifndef YOSYS") + 1:-2])


@pytest.mark.parametrize("first, message", [
    ("0.3294", None),
    ("0.3295", "cell SYNC2RN_X1 pin D: setup_rising from CLK rise_constraint has index_1 from 0.3295 to 2.5074 ns, "
               "which leaves out 0.3294 ns"),
])
def test_index_that_starts_at_the_slew(tmp_path, first, message):
    liberty = tmp_path / "case.lib"
    liberty.write_text(edited("SYNC2RN_X1", "rise_constraint (CONSTRAINT_4x4) {",
                              'rise_constraint (CONSTRAINT_4x4) {\n          index_1 ("'
                              f'{first}, 0.51636, 1.263, 2.5074");', after="timing_type : setup_rising;"))
    result = generator("--lib", liberty, "--out", tmp_path / "verilog", "SYNC2RN_X1")
    if message is None:
        assert result.returncode == 0, result.stderr
        values, indexes = liberty_table("SYNC2RN_X1", "D", "setup_rising", "CLK", "rise_constraint")
        setup = float(numpy.interp(SLEW, indexes[1], values[0]))
        text = (tmp_path / "verilog" / "SYNC2RN_X1.v").read_text()
        assert checks(text)[("setuphold", "posedge CLK", "posedge D")][0] == round(setup, 3)
    else:
        assert result.returncode != 0
        assert message in result.stderr


def test_zero_pulse_width_is_kept(tmp_path):
    liberty = tmp_path / "case.lib"
    liberty.write_text(edited("DFFRN_X1", '"0.16368, 0.21141, 0.29322, 0.45682"', '"0, 0, 0, 0"'))
    result = generator("--lib", liberty, "--out", tmp_path / "verilog", "DFFRN_X1")
    assert result.returncode == 0, result.stderr
    assert "    $width(posedge CLK, 0.000);" in (tmp_path / "verilog" / "DFFRN_X1.v").read_text()


def tools_accept(module, tmp_path):
    icarus = run_tool(["iverilog", "-g2012", "-gspecify", "-Wall", "-o", str(tmp_path / "module.vvp"), str(module)],
                      tmp_path)
    assert icarus.returncode == 0 and not (icarus.stdout + icarus.stderr).strip(), icarus.stdout + icarus.stderr
    lint = run_tool(["verilator", "--lint-only", "-Wall", str(module)], tmp_path)
    assert lint.returncode == 0 and "%Warning" not in lint.stdout + lint.stderr, lint.stdout + lint.stderr
    yosys = run_tool(["yosys", "-p", f"read_verilog -specify {module}; proc; stat"], tmp_path)
    assert yosys.returncode == 0, yosys.stdout + yosys.stderr
    assert not re.search(r"error|warning: (?!Replacing floating point)", yosys.stdout + yosys.stderr, re.I)


def test_output_of_the_inverse_state(tmp_path):
    liberty = tmp_path / "case.lib"
    liberty.write_text(edited("DFFRN_X1", 'function : "IQ";', 'function : "IQN";'))
    result = generator("--lib", liberty, "--out", tmp_path / "verilog", "DFFRN_X1")
    assert result.returncode == 0, result.stderr
    module = tmp_path / "verilog" / "DFFRN_X1.v"
    text = module.read_text()
    assert "  assign Q = ~IQ;" in text
    assert re.search(r"^    \(posedge CLK => \(Q -: D\)\) = ", text, re.M)
    assert re.search(r"^    \(negedge RN => \(Q \+: 1'b1\)\) = ", text, re.M)
    tools_accept(module, tmp_path)


def test_clear_active_high(tmp_path):
    text = edited("DFFRN_X1", 'clear : "!RN";', 'clear : "RN";')
    for timing_type in ("recovery_rising", "removal_rising"):
        text = edited("DFFRN_X1", "rise_constraint (", "fall_constraint (", f"timing_type : {timing_type};", text)
    liberty = tmp_path / "case.lib"
    liberty.write_text(text)
    result = generator("--lib", liberty, "--out", tmp_path / "verilog", "DFFRN_X1")
    assert result.returncode == 0, result.stderr
    module = tmp_path / "verilog" / "DFFRN_X1.v"
    lines = module.read_text().splitlines()
    assert "  always @(posedge CLK or posedge RN)" in lines and "    if (RN)" in lines
    assert any(line.startswith("    (posedge RN => (Q +: 1'b0)) = ") for line in lines)
    assert any(line.startswith("    $recrem(negedge RN, posedge CLK, ") for line in lines)
    tools_accept(module, tmp_path)


def test_flop_without_clear(tmp_path):
    result = generator("--lib", EDGE_CELLS, "--out", tmp_path, "DFF_SKETCH")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "DFF_SKETCH.v").read_text()
    assert "  reg IQ;\n\n  always @(posedge CLK)\n    IQ <= D;\n\n  assign Q = IQ;\nendmodule\n" in text
    build = run_tool(["iverilog", "-g2012", "-gspecify", "-Wall", "-o", str(tmp_path / "sketch.vvp"),
                      str(tmp_path / "DFF_SKETCH.v")], tmp_path)
    assert build.returncode == 0 and not (build.stdout + build.stderr).strip(), build.stdout + build.stderr
    lint = run_tool(["verilator", "--lint-only", "-Wall", str(tmp_path / "DFF_SKETCH.v")], tmp_path)
    assert lint.returncode == 0, lint.stdout + lint.stderr


# SEQUENTIAL REFUSALS

@pytest.mark.parametrize("cell, old, new, after, message", [
    ("DFFRN_X1", 'clocked_on : "CLK";', 'clocked_on : "CLK";\n      clocked_on_also : "!CLK";', "",
     "cell DFFRN_X1 ff (IQ, IQN): clocked_on_also is not supported"),
    ("DFFRN_X1", 'clear : "!RN";', 'clear : "!RN";\n      preset : "!D";', "",
     "cell DFFRN_X1 ff (IQ, IQN): preset is not supported"),
    ("DFFRN_X1", 'clear : "!RN";', 'clear : "!RN & D";', "",
     "cell DFFRN_X1 ff (IQ, IQN): clear '!RN & D' is not supported, only !PIN or PIN"),
    ("DFFRN_X1", 'clear : "!RN";', 'clear : "!RN &";', "",
     "cell DFFRN_X1 ff (IQ, IQN): clear: function '!RN &': ends early"),
    ("DFFRN_X1", 'clocked_on : "CLK";', 'clocked_on : "!CLK";', "",
     "cell DFFRN_X1 ff (IQ, IQN): clocked_on '!CLK' is not supported, only the rising edge of one pin"),
    ("DFFRN_X1", 'next_state : "D";', 'next_state : "D2";', "",
     "cell DFFRN_X1 ff (IQ, IQN): next_state: function 'D2': names D2, which is not an input pin or state"),
    ("DFFRN_X1", "ff (IQ,IQN) {", "latch (IQ,IQN) {", "",
     "cell DFFRN_X1 latch (IQ, IQN): latch groups are not supported"),
    ("DFFRN_X1", "ff (IQ,IQN) {", "ff (IQ,D) {", "",
     "cell DFFRN_X1 ff (IQ, D): state D is already a pin or state name"),
    ("SYNC2RN_X1", 'clear : "!RN";\n', "", "ff (IQ,IQN)",
     "cell SYNC2RN_X1: ff groups with different clocked_on or clear are not supported"),
    ("DFFRN_X1", "fall_constraint (CONSTRAINT_4x4) {", None, "timing_type : hold_rising;",
     "cell DFFRN_X1 pin D: hold_rising from CLK fall_constraint is missing"),
    ("DFFRN_X1", '"0.053401, 0.036091, 0.010125, -0.033151", \\\n', "", "",
     "cell DFFRN_X1 pin D: setup_rising from CLK rise_constraint is 3x4, not 4x4"),
    ("DFFRN_X1", '"0.053401, 0.036091, 0.010125, -0.033151", \\\n',
     '"0.053401, 0.036091, 0.010125, -0.033151", \\\n' * 2, "",
     "cell DFFRN_X1 pin D: setup_rising from CLK rise_constraint is 5x4, not 4x4"),
    ("DFFRN_X1", '"0.053401, 0.036091, 0.010125, -0.033151"', '"0.053401, 0.036091, 0.010125"', "",
     "cell DFFRN_X1 pin D: setup_rising from CLK rise_constraint is 4x3/4, not 4x4"),
    ("DFFRN_X1", "0.053401", "0.05x3401", "",
     "cell DFFRN_X1 pin D: setup_rising from CLK rise_constraint has a value or index point that is not a number"),
    ("DFFRN_X1", '"0.16368, 0.21141, 0.29322, 0.45682"', '"0.16368, 0.21141, 0.29322"', "",
     "cell DFFRN_X1 pin CLK: min_pulse_width rise_constraint has 3 values in 1 rows, not 4 in one"),
    ("DFFRN_X1", '"0.16368, 0.21141, 0.29322, 0.45682"', '"0.16368, 0.21141, 0.29322, 0.45682, 0.6"', "",
     "cell DFFRN_X1 pin CLK: min_pulse_width rise_constraint has 5 values in 1 rows, not 4 in one"),
    ("DFFRN_X1", '"0.16368, 0.21141, 0.29322, 0.45682"', '"-0.001, -0.001, -0.001, -0.001"', "",
     "cell DFFRN_X1 pin CLK: min_pulse_width rise_constraint is -0.001 ns, below zero"),
    ("DFFRN_X1", 'index_1 ("0.0186, 0.51636, 1.263, 2.5074");', 'index_1 ("0.0186, 1.263, 0.51636, 2.5074");', "",
     "cell DFFRN_X1 pin D: setup_rising from CLK rise_constraint has index_1 points that do not increase"),
    ("SYNC2RN_X1", "rise_constraint (CONSTRAINT_4x4)", "rise_constraint (NOTEMPLATE)", "",
     "cell SYNC2RN_X1 pin D: setup_rising from CLK rise_constraint has no index_1, neither its own nor its template's"),
    ("DFFRN_X1", 'related_pin : "CLK";', 'related_pin : "RN";', "timing_type : setup_rising;",
     "cell DFFRN_X1 pin D: has setup_rising from CLK but no hold_rising"),
    ("DFFRN_X1", "timing_type : setup_rising;", "timing_type : setup_falling;", "",
     "cell DFFRN_X1 pin D: timing_type setup_falling is not supported"),
    ("DFFRN_X1", "rise_constraint (CONSTRAINT_4x4) {", "fall_constraint (CONSTRAINT_4x4) {",
     "timing_type : recovery_rising;",
     "cell DFFRN_X1 pin RN: recovery_rising from CLK has fall_constraint, but RN releases the clear on its rising edge"),
    ("DFFRN_X1", 'related_pin : "RN";', 'related_pin : "CLK";', "pin (RN)",
     "cell DFFRN_X1 pin RN: has min_pulse_width from CLK, not from the pin itself"),
    ("DFFRN_X1", "timing_type : rising_edge;", "timing_type : falling_edge;", "",
     "cell DFFRN_X1 pin Q: timing_type falling_edge is not supported"),
    ("DFFRN_X1", "timing_type : clear;", "timing_type : preset;", "",
     "cell DFFRN_X1 pin Q: timing_type preset is not supported"),
    ("DFFRN_X1", 'related_pin : "CLK";', 'related_pin : "D";', "pin (Q)",
     "cell DFFRN_X1 pin Q: rising_edge timing from D, which is not the clocked_on pin CLK"),
    ("DFFRN_X1", 'function : "IQ";', 'function : "IQ & D";', "",
     "cell DFFRN_X1 pin Q: rising_edge timing needs a function that names one state, not 'IQ & D'"),
    ("RSTSYNC_X1", "cell_rise (TIMING_DELAY_7x7)", "rise_transition (TIMING_DELAY_7x7)", "pin (Q)",
     "cell RSTSYNC_X1 pin Q: rising_edge timing group from CLK has neither cell_rise nor cell_fall"),
])
def test_sequential_refusal(tmp_path, cell, old, new, after, message):
    liberty = tmp_path / "case.lib"
    liberty.write_text(edited(cell, old, new, after))
    result = generator("--lib", liberty, "--out", tmp_path / "verilog", cell)
    assert result.returncode != 0
    assert str(liberty) in result.stderr and message in result.stderr
    assert not (tmp_path / "verilog").exists()


# SEQUENTIAL TOOLS

def test_icarus_compiles_flops(flops, tmp_path):
    for specify in ("-gspecify", "-gno-specify"):
        result = run_tool(["iverilog", "-g2012", specify, "-Wall", "-o", str(tmp_path / "flops.vvp"),
                           *sorted(map(str, flops.glob("*.v")))], tmp_path)
        assert result.returncode == 0, result.stdout + result.stderr
        assert not (result.stdout + result.stderr).strip(), result.stdout + result.stderr


def test_verilator_lints_flops(flops, tmp_path):
    for module in sorted(flops.glob("*.v")):
        result = run_tool(["verilator", "--lint-only", "-Wall", str(module)], tmp_path)
        assert result.returncode == 0, result.stdout + result.stderr
        assert "%Warning" not in result.stdout + result.stderr


def test_yosys_reads_flops_without_specify(flops, tmp_path):
    files = " ".join(sorted(map(str, flops.glob("*.v"))))
    result = run_tool(["yosys", "-p", f"read_verilog {files}; hierarchy -check; proc; stat"], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    counts = dict(re.findall(r"^=== (\w+) ===$.*?^\s*(\d+)\s+\$adff$", output, re.M | re.S))
    assert counts == {"DFFRN_X1": "1", "SYNC2RN_X1": "2", "RSTSYNC_X1": "2"}, output


def test_yosys_reads_flop_specify(flops, tmp_path):
    """Yosys keeps edge paths as $specify3 and $setuphold and $recrem as $specrule cells."""
    files = " ".join(sorted(map(str, flops.glob("*.v"))))
    result = run_tool(["yosys", "-p", f"read_verilog -specify {files}; stat"], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    for line in output.splitlines():
        if re.search(r"warning|error", line, re.I) and not line.startswith("Warnings:"):
            assert "Replacing floating point parameter $specify$" in line, line
    for cell, rules in (("DFFRN_X1", 3), ("SYNC2RN_X1", 3), ("RSTSYNC_X1", 1)):
        stat = output[output.index(f"=== {cell} ==="):]
        assert re.search(r"^\s*2\s+\$specify3$", stat, re.M), stat
        assert int(re.search(r"^\s*(\d+)\s+\$specrule$", stat, re.M).group(1)) == rules, stat


def test_icarus_warns_on_every_check_it_would_see(flops, tmp_path):
    """Without the guard Icarus takes the negative limits but warns on each check, which it does not act on."""
    text = (flops / "DFFRN_X1.v").read_text()
    bare = tmp_path / "DFFRN_X1.v"
    bare.write_text(text.replace("`ifndef __ICARUS__\n", "").replace("`endif\n`endif\n", "`endif\n"))
    result = run_tool(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "bare.vvp"), str(bare)], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = (result.stdout + result.stderr).strip().splitlines()
    assert len(lines) == 6 and all("warning: Timing checks are not supported" in line for line in lines), lines


def test_yosys_refuses_width_checks(flops, tmp_path):
    """Yosys -specify reads only checks between two signals, so it stops at the first $width."""
    text = (flops / "DFFRN_X1.v").read_text()
    bare = tmp_path / "DFFRN_X1.v"
    bare.write_text(text.replace("`ifndef YOSYS\n", "").replace("`endif\n`endif\n", "`endif\n"))
    result = run_tool(["yosys", "-p", f"read_verilog -specify {bare}"], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    line = re.search(r"DFFRN_X1\.v:(\d+): ERROR: syntax error", output)
    assert line, output
    assert bare.read_text().splitlines()[int(line.group(1)) - 1].strip().startswith("$width(posedge CLK")


@pytest.mark.parametrize("specify", [True, False], ids=["specify", "no specify"])
@pytest.mark.parametrize("cell", list(BENCHES))
def test_flop_benches_in_icarus(flops, tmp_path, cell, specify):
    run = compile_bench(cell, flops, tmp_path, specify)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAIL" not in run.stdout, run.stdout
    summary = re.search(r"^checks (\d+) errors (\d+)$", run.stdout, re.M)
    assert summary, run.stdout
    assert int(summary.group(2)) == 0
    assert int(summary.group(1)) == BENCHES[cell].read_text().count("expect_q(1'b"), run.stdout

    found = edge_paths((flops / f"{cell}.v").read_text())
    clock = next(delays for key, delays in found.items() if key[1] == "CLK")
    clear = next(delays for key, delays in found.items() if key[1] == "RN")
    expected = {"clock_to_q_rise": clock[0], "clock_to_q_fall": clock[1], "clear_to_q": clear[1]}
    measured = dict(re.findall(r"^(clock_to_q_rise|clock_to_q_fall|clear_to_q) ([\d.]+)$", run.stdout, re.M))
    assert set(measured) == set(expected) - ({"clock_to_q_fall"} if cell == "RSTSYNC_X1" else set()), run.stdout
    for key, value in measured.items():
        assert float(value) == pytest.approx(expected[key] if specify else 0, abs=0.001), key


# TIE CELL

@pytest.fixture(scope="module")
def tie(tmp_path_factory):
    return generate(tmp_path_factory.mktemp("tie"), json.loads(TIE_RESULTS.read_text())) / "TIEHILO.v"


def test_tie_module(tie):
    assert tie.read_text().splitlines()[1:] == [
        "`timescale 1ns/1ps",
        "`celldefine",
        "module TIEHILO (HI, LO);",
        "  output HI;",
        "  output LO;",
        "",
        "  assign HI = 1'b1;",
        "  assign LO = 1'b0;",
        "endmodule",
        "`endcelldefine",
    ]


def test_gates_keep_their_modules_beside_the_tie(modules, tmp_path):
    case = results()
    case["cells"] += json.loads(TIE_RESULTS.read_text())["cells"]
    out = generate(tmp_path, case)
    assert sorted(path.name for path in out.iterdir()) == ["FA_X1.v", "TIEHILO.v", "XOR2_X1.v"]
    for name in ("FA_X1.v", "XOR2_X1.v"):
        assert (out / name).read_bytes() == (modules / name).read_bytes()


def test_tools_accept_the_tie(tie, tmp_path):
    tools_accept(tie, tmp_path)
    result = run_tool(["yosys", "-p", f"read_verilog {tie}; hierarchy -check -top TIEHILO; proc; "
                                      "sat -verify -prove HI 1 -prove LO 0"], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    assert "SAT proof finished - no model found: SUCCESS!" in output


@pytest.mark.parametrize("specify", ["-gspecify", "-gno-specify"])
def test_tie_bench_in_icarus(tie, tmp_path, specify):
    compiled = tmp_path / "tie.vvp"
    build = run_tool(["iverilog", "-g2012", specify, "-Wall", "-o", str(compiled), str(TIE_BENCH), str(tie)],
                     tmp_path)
    assert build.returncode == 0 and not (build.stdout + build.stderr).strip(), build.stdout + build.stderr
    run = run_tool(["vvp", "-n", str(compiled)], tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert re.findall(r"^outputs (\S) (\S)$", run.stdout, re.M) == [("1", "0")] * 2, run.stdout
