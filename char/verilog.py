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
SEQUENTIAL_GROUPS = ("ff", "ff_bank", "latch", "latch_bank", "statetable")
DECIMALS = 3                        # ns, specify path delays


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
    def __init__(self, function, inputs):
        self.function = function
        self.inputs = inputs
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
            if token not in self.inputs:
                self.fail(f"names {token}, which is not an input pin")
            return token, True
        self.fail("ends early" if token is None else f"cannot translate {token!r} where an operand belongs")


def translate(function, inputs):
    return Expression(function, inputs).translate()


# LIBERTY READING

class Cell:
    def __init__(self, group):
        self.name = plain(group.args[0]) if group.args else ""
        if not NAME.match(self.name):
            raise VerilogError(f"cell {self.name!r} is not a Verilog name")
        self.group = group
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


def path_delays(cell, pin):
    """Largest cell_rise and cell_fall at the middle point per related pin, over all its timing groups."""
    pin_name = plain(pin.args[0])
    delays = {}
    for timing in pin.get_groups("timing"):
        timing_type = plain(cell.attribute(timing, "timing_type", pin_name, "combinational"))
        if timing_type not in COMBINATIONAL:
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
                if len(tables) != 1:
                    cell.fail(pin_name, f"timing group from {related} has {len(tables)} {key} tables")
                values.append(middle_point(tables[0], cell, pin_name, related))
            rise, fall = delays.get(related, values)
            delays[related] = (max(rise, values[0]), max(fall, values[1]))
    return delays


# VERILOG

def combinational_body(cell):
    inputs = cell.names("input")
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
            expression = translate(plain(function), inputs)
        except VerilogError as error:
            cell.fail(pin_name, str(error))
        assigns.append(f"  assign {pin_name} = {expression};")
        delays = path_delays(cell, pin)
        for related in inputs:
            if related in delays:
                rise, fall = delays[related]
                paths.append(f"    ({related} => {pin_name}) = ({rise:.{DECIMALS}f}, {fall:.{DECIMALS}f});")
    return assigns, paths


def module_text(cell, liberty_path):
    for kind in SEQUENTIAL_GROUPS:
        if cell.group.get_groups(kind):
            raise VerilogError(f"cell {cell.name}: sequential cells ({kind} group) are not supported yet")
    assigns, paths = combinational_body(cell)

    lines = [
        f"// Generated by char/verilog.py from {source_name(liberty_path)}; do not edit",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(cell.directions)});",
    ]
    lines += [f"  {direction} {name};" for name, direction in cell.directions.items()]
    lines += ["", *assigns]
    # Verilator stops at a specify block unless SPECIFYIGN is off around it
    if paths:
        lines += ["", "  /* verilator lint_off SPECIFYIGN */", "  specify", *paths, "  endspecify",
                  "  /* verilator lint_on SPECIFYIGN */"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def read_cells(liberty_path):
    """Cell groups of a Liberty file by name."""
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
    return groups


def generate(liberty_path, cell_names=()):
    """Verilog text per cell name, for the named cells or all cells of the library."""
    groups = read_cells(liberty_path)
    for cell_name in cell_names:
        if cell_name not in groups:
            raise VerilogError(f"cell {cell_name}: not in the library")
    chosen = cell_names or list(groups)
    return {cell_name: module_text(Cell(groups[cell_name]), liberty_path) for cell_name in chosen}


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
