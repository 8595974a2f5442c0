import argparse
import math
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from layout.lef import source_name

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*+|^()]))")
COMBINATIONAL = ("combinational",)
EDGE_ARCS = ("rising_edge", "clear")
STATE_GROUPS = ("ff_bank", "latch", "latch_bank", "statetable")
FF_ATTRIBUTES = ("clocked_on", "next_state", "clear")
SETUP_HOLD = ("setup_rising", "hold_rising")
RECOVERY_REMOVAL = ("recovery_rising", "removal_rising")
PULSE_WIDTH = "min_pulse_width"
EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
DECIMALS = 3                        # ns, specify path delays and check limits
CONSTRAINT_POINTS = 4               # points along each axis of a constraint table
CONSTRAINT_SLEW = 0.3294            # ns, both axes; the middle slew of the delay tables


class VerilogError(Exception):
    pass


def plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


# FUNCTION TRANSLATION
#
# Liberty binds ' and ! first, then ^, then AND (&, * or juxtaposition), then
# OR (+ or |). Verilog binds & before ^, so every compound operand is written
# in parentheses.

class Expression:
    def __init__(self, function, inputs, states=None):
        self.function = function
        self.inputs = inputs
        self.states = states or {}
        self.tokens = []
        position = 0
        while position < len(function):
            match = TOKEN.match(function, position)
            if not match:
                if function[position:].strip():
                    raise VerilogError(f"function {function!r}: cannot translate "
                                       f"{function[position:].strip()[0]!r} at column {position + 1}")
                break
            self.tokens.append(match.group(1) or match.group(2) or match.group(3))
            position = match.end()
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, what):
        raise VerilogError(f"function {self.function!r}: {what}")

    def translate(self):
        if not self.tokens:
            self.fail("is empty")
        text, _ = self.or_term()
        if self.peek() is not None:
            self.fail(f"cannot translate {self.peek()!r} after a complete expression")
        return text

    def join(self, operands, operator):
        if len(operands) == 1:
            return operands[0]
        return f" {operator} ".join(text if simple else f"({text})" for text, simple in operands), False

    def or_term(self):
        operands = [self.and_term()]
        while self.peek() in ("+", "|"):
            self.take()
            operands.append(self.and_term())
        return self.join(operands, "|")

    def and_term(self):
        operands = [self.xor_term()]
        while True:
            if self.peek() in ("&", "*"):
                self.take()
            elif self.peek() is None or self.peek() in ("+", "|", ")", "^"):
                break
            operands.append(self.xor_term())
        return self.join(operands, "&")

    def xor_term(self):
        operands = [self.unary()]
        while self.peek() == "^":
            self.take()
            operands.append(self.unary())
        return self.join(operands, "^")

    def unary(self):
        if self.peek() == "!":
            self.take()
            return self.invert(self.unary())
        operand = self.primary()
        while self.peek() == "'":
            self.take()
            operand = self.invert(operand)
        return operand

    def invert(self, operand):
        text, simple = operand
        return (f"~{text}" if simple else f"~({text})"), True

    def primary(self):
        token = self.take()
        if token == "(":
            operand = self.or_term()
            if self.take() != ")":
                self.fail("has an unclosed parenthesis")
            return operand
        if token in ("0", "1"):
            return f"1'b{token}", True
        if token is not None and NAME.match(token):
            if token in self.states:
                return self.states[token], True
            if token not in self.inputs:
                self.fail(f"names {token}, which is not an input pin" + (" or state" if self.states else ""))
            return token, True
        self.fail("ends early" if token is None else f"cannot translate {token!r} where an operand belongs")


def translate(function, inputs, states=None):
    """Verilog expression of a Liberty function; states maps state names to their Verilog text."""
    return Expression(function, inputs, states).translate()


# LIBERTY READING

class Cell:
    def __init__(self, group, templates=None):
        self.name = plain(group.args[0]) if group.args else ""
        if not NAME.match(self.name):
            raise VerilogError(f"cell {self.name!r} is not a Verilog name")
        self.group = group
        self.templates = templates or {}
        self.pins = []
        self.directions = {}
        for pin in group.get_groups("pin"):
            pin_name = plain(pin.args[0]) if pin.args else ""
            if not NAME.match(pin_name):
                self.fail(pin_name, "is not a Verilog name")
            if pin_name in self.directions:
                self.fail(pin_name, "is defined twice")
            direction = plain(self.attribute(pin, "direction", pin_name, ""))
            if direction not in ("input", "output"):
                self.fail(pin_name, f"has direction {direction!r}, not input or output")
            self.pins.append(pin)
            self.directions[pin_name] = direction
        if not self.pins:
            raise VerilogError(f"cell {self.name}: has no pins")
        for kind in ("bus", "bundle"):
            if group.get_groups(kind):
                raise VerilogError(f"cell {self.name}: {kind} groups are not supported")

    def fail(self, pin, what):
        raise VerilogError(f"cell {self.name} pin {pin}: {what}")

    def attribute(self, group, key, pin, default=None):
        values = group.get_attributes(key)
        if len(values) > 1:
            self.fail(pin, f"{group.group_name} has {key} {len(values)} times")
        return values[0] if values else default

    def names(self, direction):
        return [name for name, pin_direction in self.directions.items() if pin_direction == direction]


def numbers(value):
    strings = value if isinstance(value, list) else [value]
    return [[float(word) for word in plain(string).replace("\\\n", "").split(",")] for string in strings]


def middle_point(table, cell, pin, related):
    """Value at the middle grid point of a table whose axes have an odd count."""
    where = f"{table.group_name} from {related}"
    try:
        rows = numbers(cell.attribute(table, "values", pin))
        indexes = [cell.attribute(table, key, pin) for key in ("index_1", "index_2")]
        indexes = [None if index is None else numbers(index)[0] for index in indexes]
    except (TypeError, ValueError):
        cell.fail(pin, f"{where} has a value or index point that is not a number")
    if not rows or not all(math.isfinite(value) for row in rows for value in row):
        cell.fail(pin, f"{where} has no values or a value that is not finite")
    columns = len(rows[0])
    if any(len(row) != columns for row in rows):
        cell.fail(pin, f"{where} has rows of unequal length")
    for key, index, count in zip(("index_1", "index_2"), indexes, (len(rows), columns)):
        if index is not None and len(index) != count:
            cell.fail(pin, f"{where} has {count} points along {key} but its index has {len(index)}")
    if len(rows) % 2 == 0 or columns % 2 == 0 or min(len(rows), columns) < 3:
        cell.fail(pin, f"{where} is {len(rows)}x{columns} and lacks a middle point")
    return rows[len(rows) // 2][columns // 2]


def larger(first, second):
    return second if first is None else first if second is None else max(first, second)


def path_delays(cell, pin, timing_types=COMBINATIONAL):
    """Largest cell_rise and cell_fall at the middle point per related pin and timing type.

    Combinational arcs need both tables. An edge or clear arc may carry one of them,
    and the other comes back as None.
    """
    pin_name = plain(pin.args[0])
    delays = {}
    for timing in pin.get_groups("timing"):
        timing_type = plain(cell.attribute(timing, "timing_type", pin_name, "combinational"))
        if timing_type not in timing_types:
            cell.fail(pin_name, f"timing_type {timing_type} is not supported")
        related_pins = plain(cell.attribute(timing, "related_pin", pin_name, "")).split()
        if not related_pins:
            cell.fail(pin_name, "has a timing group without related_pin")
        for related in related_pins:
            if cell.directions.get(related) != "input":
                cell.fail(pin_name, f"has timing from {related}, which is not an input pin")
            values = []
            for key in ("cell_rise", "cell_fall"):
                tables = timing.get_groups(key)
                if len(tables) > 1 or (not tables and timing_type in COMBINATIONAL):
                    cell.fail(pin_name, f"timing group from {related} has {len(tables)} {key} tables")
                values.append(middle_point(tables[0], cell, pin_name, related) if tables else None)
            if values == [None, None]:
                cell.fail(pin_name, f"{timing_type} timing group from {related} has neither cell_rise nor cell_fall")
            key = (related, timing_type)
            delays[key] = tuple(larger(old, new) for old, new in zip(delays.get(key, (None, None)), values))
    return delays


# FLIP-FLOPS

def group_label(group):
    return f"{group.group_name} ({', '.join(plain(arg) for arg in group.args)})"


class Registers:
    """The ff groups of a cell as state registers on one clock edge and one clear."""

    def __init__(self, cell):
        self.cell = cell
        for kind in STATE_GROUPS:
            for group in cell.group.get_groups(kind):
                raise VerilogError(f"cell {cell.name} {group_label(group)}: {kind} groups are not supported")
        self.groups = cell.group.get_groups("ff")
        self.flops = []                 # state, inverse, Verilog next state
        self.states = {}                # Liberty state name to its Verilog text
        self.clock = None
        self.clear = None               # pin and the level that clears
        if not self.groups:
            return

        inputs = cell.names("input")
        edges = set()
        for group in self.groups:
            if len(group.args) != 2 or not all(NAME.match(plain(arg)) for arg in group.args):
                self.fail(group, "needs a state and an inverse state, both Verilog names")
            for name in map(plain, group.args):
                if name in cell.directions or name in self.states:
                    self.fail(group, f"state {name} is already a pin or state name")
                self.states[name] = name if name == plain(group.args[0]) else f"~{plain(group.args[0])}"
            for child in group.groups:
                self.fail(group, f"{child.group_name} groups are not supported")
            for attribute in group.attributes:
                if attribute.name not in FF_ATTRIBUTES:
                    self.fail(group, f"{attribute.name} is not supported")
                if len(group.get_attributes(attribute.name)) > 1:
                    self.fail(group, f"has {attribute.name} more than once")
            edges.add((self.clock_pin(group, inputs), self.clear_pin(group, inputs)))
        if len(edges) > 1:
            raise VerilogError(f"cell {cell.name}: ff groups with different clocked_on or clear are not supported")
        self.clock, self.clear = edges.pop()

        for group in self.groups:
            next_state = group.get_attributes("next_state")
            if not next_state:
                self.fail(group, "has no next_state")
            self.flops.append((plain(group.args[0]), plain(group.args[1]),
                               self.expression(group, "next_state", plain(next_state[0]), inputs, self.states)))

    def fail(self, group, what):
        raise VerilogError(f"cell {self.cell.name} {group_label(group)}: {what}")

    def expression(self, group, key, function, inputs, states=None):
        try:
            return translate(function, inputs, states)
        except VerilogError as error:
            self.fail(group, f"{key}: {error}")

    def clock_pin(self, group, inputs):
        clocked_on = group.get_attributes("clocked_on")
        if not clocked_on:
            self.fail(group, "has no clocked_on")
        expression = self.expression(group, "clocked_on", plain(clocked_on[0]), inputs)
        if expression not in inputs:
            self.fail(group, f"clocked_on {plain(clocked_on[0])!r} is not supported, only the rising edge of one pin")
        return expression

    def clear_pin(self, group, inputs):
        clear = group.get_attributes("clear")
        if not clear:
            return None
        expression = self.expression(group, "clear", plain(clear[0]), inputs)
        pin = expression.removeprefix("~")
        if pin not in inputs:
            self.fail(group, f"clear {plain(clear[0])!r} is not supported, only !PIN or PIN")
        return pin, int(pin == expression)

    def always_block(self):
        loads = [f"{state} <= {next_state};" for state, _, next_state in self.flops]
        several = len(self.flops) > 1
        if self.clear is None:
            return [f"  always @(posedge {self.clock})",
                    *(["    begin", *(f"      {load}" for load in loads), "    end"] if several else [f"    {loads[0]}"])]

        pin, level = self.clear
        lines = [f"  always @(posedge {self.clock} or {'posedge' if level else 'negedge'} {pin})"]
        clears = [f"{state} <= 1'b0;" for state, _, _ in self.flops]
        condition = pin if level else f"!{pin}"
        if several:
            return lines + [f"    if ({condition}) begin", *(f"      {line}" for line in clears),
                            "    end else begin", *(f"      {line}" for line in loads), "    end"]
        return lines + [f"    if ({condition})", f"      {clears[0]}", "    else", f"      {loads[0]}"]

    def edge_path(self, pin_name, function, timing_type, related):
        """Edge-sensitive path head from the clock or the clear to an output that shows one state."""
        cell = self.cell
        flop = next((flop for flop in self.flops if function in flop[:2]), None)
        if flop is None:
            cell.fail(pin_name, f"{timing_type} timing needs a function that names one state, not {function!r}")
        inverted = function == flop[1]
        if timing_type == "rising_edge":
            if related != self.clock:
                cell.fail(pin_name, f"rising_edge timing from {related}, which is not the clocked_on pin {self.clock}")
            return f"(posedge {related} => ({pin_name} {'-' if inverted else '+'}: {flop[2]}))"
        if self.clear is None or related != self.clear[0]:
            cell.fail(pin_name, f"clear timing from {related}, which is not the clear pin of the ff groups")
        return f"({'posedge' if self.clear[1] else 'negedge'} {related} => ({pin_name} +: 1'b{int(inverted)}))"


# TIMING CHECKS

def ns(value):
    text = f"{value:.{DECIMALS}f}"
    return text.lstrip("-") if float(text) == 0 else text


def spans(index, point):
    """Lower grid index and weight of a point inside an increasing index."""
    for lower in range(len(index) - 1):
        if point <= index[lower + 1]:
            return lower, (point - index[lower]) / (index[lower + 1] - index[lower])


def constraint_value(cell, pin, timing, where, key, dimensions):
    """A constraint table interpolated at CONSTRAINT_SLEW on each of its axes."""
    where = f"{where} {key}"
    tables = timing.get_groups(key)
    if len(tables) != 1:
        cell.fail(pin, f"{where} is given {len(tables)} times" if tables else f"{where} is missing")
    table = tables[0]
    template = cell.templates.get(plain(table.args[0])) if table.args else None
    index_keys = ("index_1", "index_2")[:dimensions]
    values = cell.attribute(table, "values", pin)
    if values is None:
        cell.fail(pin, f"{where} has no values")
    try:
        rows = numbers(values)
        indexes = []
        for index_key in index_keys:
            index = cell.attribute(table, index_key, pin)
            if index is None and template is not None:
                index = cell.attribute(template, index_key, pin)
            if index is None:
                cell.fail(pin, f"{where} has no {index_key}, neither its own nor its template's")
            indexes.append(numbers(index)[0])
    except (TypeError, ValueError):
        cell.fail(pin, f"{where} has a value or index point that is not a number")

    size = CONSTRAINT_POINTS
    if dimensions == 1:
        if len(rows) != 1 or len(rows[0]) != size:
            cell.fail(pin, f"{where} has {sum(map(len, rows))} values in {len(rows)} rows, not {size} in one")
    elif len(rows) != size or any(len(row) != size for row in rows):
        columns = "/".join(sorted({str(len(row)) for row in rows}))
        cell.fail(pin, f"{where} is {len(rows)}x{columns}, not {size}x{size}")
    if not all(math.isfinite(value) for row in rows + indexes for value in row):
        cell.fail(pin, f"{where} has a value or index point that is not finite")
    for index_key, index in zip(index_keys, indexes):
        if len(index) != size:
            cell.fail(pin, f"{where} has {len(index)} points along {index_key}, not {size}")
        if any(upper <= lower for lower, upper in zip(index, index[1:])):
            cell.fail(pin, f"{where} has {index_key} points that do not increase")
        if not index[0] <= CONSTRAINT_SLEW <= index[-1]:
            cell.fail(pin, f"{where} has {index_key} from {index[0]} to {index[-1]} ns, "
                           f"which leaves out {CONSTRAINT_SLEW} ns")

    row, row_weight = spans(indexes[0], CONSTRAINT_SLEW)
    if dimensions == 1:
        return (1 - row_weight) * rows[0][row] + row_weight * rows[0][row + 1]
    column, column_weight = spans(indexes[1], CONSTRAINT_SLEW)
    return sum(row_part * column_part * rows[row + i][column + j]
               for i, row_part in ((0, 1 - row_weight), (1, row_weight))
               for j, column_part in ((0, 1 - column_weight), (1, column_weight)))


def constraint_groups(cell, pin):
    """Timing groups of an input pin by timing type and related pin."""
    pin_name = plain(pin.args[0])
    groups = {}
    for timing in pin.get_groups("timing"):
        timing_type = cell.attribute(timing, "timing_type", pin_name)
        if timing_type is None:
            cell.fail(pin_name, "has a timing group without timing_type")
        timing_type = plain(timing_type)
        if timing_type not in SETUP_HOLD + RECOVERY_REMOVAL + (PULSE_WIDTH,):
            cell.fail(pin_name, f"timing_type {timing_type} is not supported")
        related_pins = plain(cell.attribute(timing, "related_pin", pin_name, "")).split()
        if len(related_pins) != 1:
            cell.fail(pin_name, f"{timing_type} timing group needs one related_pin")
        related = related_pins[0]
        if cell.directions.get(related) != "input":
            cell.fail(pin_name, f"has {timing_type} from {related}, which is not an input pin")
        if (timing_type, related) in groups:
            cell.fail(pin_name, f"has {timing_type} from {related} twice")
        groups[timing_type, related] = timing
    return groups


def timing_checks(cell, registers):
    """$setuphold and $recrem lines, then $width lines, from the constraint groups of the input pins."""
    checks = []
    widths = []
    for pin in cell.pins:
        pin_name = plain(pin.args[0])
        if cell.directions[pin_name] != "input":
            continue
        groups = constraint_groups(cell, pin)
        for related in cell.names("input"):
            for pair in (SETUP_HOLD, RECOVERY_REMOVAL):
                present = [timing_type for timing_type in pair if (timing_type, related) in groups]
                if not present:
                    continue
                if len(present) == 1:
                    absent = pair[1 - pair.index(present[0])]
                    cell.fail(pin_name, f"has {present[0]} from {related} but no {absent}")
                if related != registers.clock:
                    cell.fail(pin_name, f"has {pair[0]} from {related}, which is not the clocked_on pin of an ff group")
                timings = [groups[timing_type, related] for timing_type in pair]
                wheres = [f"{timing_type} from {related}" for timing_type in pair]
                if pair == SETUP_HOLD:
                    for key, edge in EDGES.items():
                        limits = [constraint_value(cell, pin_name, timing, where, key, 2)
                                  for timing, where in zip(timings, wheres)]
                        checks.append(f"    $setuphold(posedge {related}, {edge} {pin_name}, "
                                      f"{ns(limits[0])}, {ns(limits[1])});")
                    continue

                # Recovery and removal are measured from the edge that releases the clear
                if registers.clear is None or registers.clear[0] != pin_name:
                    cell.fail(pin_name, f"has {pair[0]} from {related}, but {pin_name} is not the clear pin "
                                        f"of the ff groups")
                release, other = list(EDGES)[::-1] if registers.clear[1] else list(EDGES)
                for timing, where in zip(timings, wheres):
                    if timing.get_groups(other):
                        cell.fail(pin_name, f"{where} has {other}, but {pin_name} releases the clear on its "
                                            f"{'rising' if release == 'rise_constraint' else 'falling'} edge")
                limits = [constraint_value(cell, pin_name, timing, where, release, 2)
                          for timing, where in zip(timings, wheres)]
                checks.append(f"    $recrem({EDGES[release]} {pin_name}, posedge {related}, "
                              f"{ns(limits[0])}, {ns(limits[1])});")

        for (timing_type, related), timing in groups.items():
            if timing_type != PULSE_WIDTH:
                continue
            if related != pin_name:
                cell.fail(pin_name, f"has {PULSE_WIDTH} from {related}, not from the pin itself")
            keys = [key for key in EDGES if timing.get_groups(key)]
            if not keys:
                cell.fail(pin_name, f"{PULSE_WIDTH} has neither rise_constraint nor fall_constraint")
            for key in keys:
                width = constraint_value(cell, pin_name, timing, PULSE_WIDTH, key, 1)
                if width < 0:
                    cell.fail(pin_name, f"{PULSE_WIDTH} {key} is {width:g} ns, below zero")
                widths.append(f"    $width({EDGES[key]} {pin_name}, {ns(width)});")
    return checks, widths


# VERILOG

def output_body(cell, registers):
    inputs = cell.names("input")
    timing_types = COMBINATIONAL + EDGE_ARCS if registers.groups else COMBINATIONAL
    assigns = []
    paths = []
    for pin in cell.pins:
        pin_name = plain(pin.args[0])
        if cell.directions[pin_name] != "output":
            continue
        function = cell.attribute(pin, "function", pin_name)
        if function is None:
            cell.fail(pin_name, "output has no function")
        try:
            expression = translate(plain(function), inputs, registers.states)
        except VerilogError as error:
            cell.fail(pin_name, str(error))
        assigns.append(f"  assign {pin_name} = {expression};")
        delays = path_delays(cell, pin, timing_types)
        for related in inputs:
            for timing_type in timing_types:
                if (related, timing_type) not in delays:
                    continue
                rise, fall = delays[related, timing_type]
                if timing_type in COMBINATIONAL:
                    head = f"({related} => {pin_name})"
                else:
                    head = registers.edge_path(pin_name, plain(function).strip(), timing_type, related)
                # An edge or clear arc with one table gives that value to both transitions
                rise = fall if rise is None else rise
                fall = rise if fall is None else fall
                paths.append(f"    {head} = ({ns(rise)}, {ns(fall)});")
    return assigns, paths


def module_text(cell, liberty_path):
    registers = Registers(cell)
    assigns, paths = output_body(cell, registers)
    checks, widths = timing_checks(cell, registers)

    lines = [
        f"// Generated by char/verilog.py from {source_name(liberty_path)}; do not edit",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(cell.directions)});",
    ]
    lines += [f"  {direction} {name};" for name, direction in cell.directions.items()]
    lines += [f"  reg {state};" for state, _, _ in registers.flops]
    if registers.flops:
        lines += ["", *registers.always_block()]
    lines += ["", *assigns]

    # Verilator stops at a specify block unless SPECIFYIGN is off around it.
    # Icarus warns on every timing check and acts on none, and Yosys refuses
    # $width, so each skips the checks it cannot take.
    if paths or checks or widths:
        lines += ["", "  /* verilator lint_off SPECIFYIGN */", "  specify", *paths]
        if checks or widths:
            lines += ["`ifndef __ICARUS__", *checks]
            if widths:
                lines += ["`ifndef YOSYS", *widths, "`endif"]
            lines += ["`endif"]
        lines += ["  endspecify", "  /* verilator lint_on SPECIFYIGN */"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def read_library(liberty_path):
    """Cell groups and table templates of a Liberty file, by name."""
    liberty_path = Path(liberty_path)
    try:
        text = liberty_path.read_text()
    except OSError as error:
        raise VerilogError(f"cannot read the Liberty file ({error.strerror})") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise VerilogError(f"not a readable Liberty file ({type(error).__name__}: {error})") from None
    if library.group_name != "library":
        raise VerilogError(f"top group is {library.group_name}, not library")
    groups = {}
    for group in library.get_groups("cell"):
        cell_name = plain(group.args[0]) if group.args else ""
        if cell_name in groups:
            raise VerilogError(f"cell {cell_name}: defined twice")
        groups[cell_name] = group
    if not groups:
        raise VerilogError("the library holds no cells")
    templates = {}
    for group in library.get_groups("lu_table_template"):
        template_name = plain(group.args[0]) if group.args else ""
        if template_name in templates:
            raise VerilogError(f"lu_table_template {template_name}: defined twice")
        templates[template_name] = group
    return groups, templates


def generate(liberty_path, cell_names=()):
    """Verilog text per cell name, for the named cells or all cells of the library."""
    groups, templates = read_library(liberty_path)
    for cell_name in cell_names:
        if cell_name not in groups:
            raise VerilogError(f"cell {cell_name}: not in the library")
    chosen = cell_names or list(groups)
    return {cell_name: module_text(Cell(groups[cell_name], templates), liberty_path) for cell_name in chosen}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write behavioural Verilog models of Liberty cells.")
    parser.add_argument("--lib", required=True, help="Liberty file to read")
    parser.add_argument("--out", required=True, help="directory for the NAME.v files")
    parser.add_argument("cells", nargs="*", help="cells to write; all cells of the library if left out")
    args = parser.parse_args(argv)

    try:
        modules = generate(args.lib, args.cells)
    except VerilogError as error:
        print(f"verilog: {args.lib}: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell_name, text in modules.items():
        (out / f"{cell_name}.v").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
