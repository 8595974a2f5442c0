"""Write the copy of an OpenSTA SDF that Icarus Verilog reads."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Icarus reports these header entries and has no use for TIMINGCHECK.
DROPPED_HEADER = ("VOLTAGE", "TEMPERATURE")
NUMBER = re.compile(r"-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SdfError(Exception):
    pass


# READING

def tokens(text):
    position = 0
    length = len(text)
    while position < length:
        char = text[position]
        if char.isspace():
            position += 1
        elif char in "()":
            yield char
            position += 1
        elif char == '"':
            end = text.find('"', position + 1)
            if end < 0:
                raise SdfError("unterminated string")
            yield text[position:end + 1]
            position = end + 1
        else:
            start = position
            while position < length and not text[position].isspace() and text[position] not in "()\"":
                position += 2 if text[position] == "\\" else 1
            yield text[start:position]


def parse(text):
    stack = [[]]
    for token in tokens(text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise SdfError("unbalanced ')'")
            group = stack.pop()
            stack[-1].append(group)
        else:
            stack[-1].append(token)
    if len(stack) != 1:
        raise SdfError(f"{len(stack) - 1} unclosed '('")
    top = stack[0]
    if len(top) != 1 or not isinstance(top[0], list) or not top[0] or top[0][0] != "DELAYFILE":
        raise SdfError("no single DELAYFILE")
    return top[0]


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def keyword(group):
    return group[0] if isinstance(group, list) and group and isinstance(group[0], str) else None


# DELAY VALUES

def triple(group, where):
    """A delay value (min:typ:max) or an empty (), as a list of floats or None."""
    if not isinstance(group, list):
        raise SdfError(f"{where}: delay value {group!r} is not in parentheses")
    if not group:
        return None
    if len(group) != 1 or not isinstance(group[0], str):
        raise SdfError(f"{where}: garbled delay value {group!r}")
    parts = group[0].split(":")
    if len(parts) not in (1, 3) or not all(NUMBER.match(part) for part in parts):
        raise SdfError(f"{where}: garbled delay value {group[0]!r}")
    return [float(part) for part in parts]


def worst(values, where):
    present = [value for value in values if value is not None]
    if not present:
        return None
    if len({len(value) for value in present}) != 1:
        raise SdfError(f"{where}: delay values of unequal form")
    return [max(column) for column in zip(*present)]


def iopath_parts(group, where):
    """Input port, output port and delay values of an IOPATH."""
    if len(group) < 4:
        raise SdfError(f"{where}: IOPATH needs two ports and a delay")
    source, sink = group[1], group[2]
    if not isinstance(sink, str):
        raise SdfError(f"{where}: garbled IOPATH output {sink!r}")
    return source, sink, [triple(value, where) for value in group[3:]]


def port_text(port):
    return port if isinstance(port, str) else "(" + " ".join(port_text(part) for part in port) + ")"


# ENTRIES

@dataclass(frozen=True)
class Iopath:
    instance: str
    celltype: str
    cond: tuple                    # words of the COND expression, empty for a plain IOPATH
    source: str                    # port text, (posedge CLK) for an edge
    sink: str
    edges: tuple                   # per edge a [min, typ, max] list, or None for ()


@dataclass(frozen=True)
class Interconnect:
    source: str                    # instance/pin or a port, unescaped
    sink: str
    edges: tuple


def read_entries(text):
    """Every IOPATH and INTERCONNECT of an SDF, with instance names unescaped."""
    iopaths, interconnects = [], []
    for cell in parse(text)[1:]:
        if keyword(cell) != "CELL":
            continue
        where = cell_name(cell)
        parts = {keyword(part): part for part in cell[1:]}
        celltype = parts["CELLTYPE"][1].strip('"')
        instance = unescape(parts["INSTANCE"][1]) if len(parts["INSTANCE"]) > 1 else ""
        for delay in (part for part in cell[1:] if keyword(part) == "DELAY"):
            for block in delay[1:]:
                if keyword(block) not in ("ABSOLUTE", "INCREMENT"):
                    raise SdfError(f"{where}: unexpected {keyword(block) or block!r} in DELAY")
                for entry in block[1:]:
                    kind = keyword(entry)
                    if kind == "INTERCONNECT":
                        if len(entry) < 4 or not all(isinstance(port, str) for port in entry[1:3]):
                            raise SdfError(f"{where}: garbled INTERCONNECT")
                        edges = tuple(triple(value, where) for value in entry[3:])
                        interconnects.append(Interconnect(unescape(entry[1]), unescape(entry[2]), edges))
                        continue
                    cond = ()
                    if kind == "COND":
                        cond = tuple(entry[1:-1])
                        if not cond or not all(isinstance(word, str) for word in cond):
                            raise SdfError(f"{where}: garbled COND")
                        entry = entry[-1]
                    if keyword(entry) != "IOPATH":
                        raise SdfError(f"{where}: unexpected {keyword(entry) or entry!r} in {keyword(block)}")
                    source, sink, edges = iopath_parts(entry, where)
                    iopaths.append(Iopath(instance, celltype, cond, port_text(source), sink, tuple(edges)))
    return iopaths, interconnects


# COLLAPSE

def collapse_absolute(entries, where):
    """Each COND group of a pin pair becomes one IOPATH with the worst value of each edge."""
    groups = {}
    order = []
    for entry in entries:
        kind = keyword(entry)
        if kind == "COND":
            inner = [part for part in entry[1:] if keyword(part) == "IOPATH"]
            if len(inner) != 1 or keyword(entry[-1]) != "IOPATH":
                raise SdfError(f"{where}: COND without one IOPATH")
            path = inner[0]
        elif kind == "IOPATH":
            path = entry
        else:
            order.append(("other", entry))
            continue
        source, sink, values = iopath_parts(path, where)
        key = (port_text(source), sink)
        if key not in groups:
            groups[key] = (source, sink, [])
            order.append(("path", key))
        groups[key][2].append(values)

    result = []
    for kind, item in order:
        if kind == "other":
            result.append(item)
            continue
        source, sink, value_sets = groups[item]
        edges = {len(values) for values in value_sets}
        if len(edges) != 1:
            raise SdfError(f"{where}: IOPATH {item[0]} {sink} with unequal edge counts")
        merged = [worst(column, f"{where} IOPATH {item[0]} {sink}") for column in zip(*value_sets)]
        result.append(["IOPATH", source, sink] + [merged_group(value) for value in merged])
    return result


def merged_group(value):
    return [] if value is None else [":".join(number(part) for part in value)]


def number(value):
    return f"{value:.6g}"


def convert(tree):
    cells = 0
    kept = ["DELAYFILE"]
    for entry in tree[1:]:
        kind = keyword(entry)
        if kind in DROPPED_HEADER:
            continue
        if kind != "CELL":
            kept.append(entry)
            continue
        cells += 1
        cell = [entry[0]]
        where = cell_name(entry)
        for part in entry[1:]:
            part_kind = keyword(part)
            if part_kind == "TIMINGCHECK":
                continue
            if part_kind == "DELAY":
                cell.append(convert_delay(part, where))
            else:
                cell.append(part)
        kept.append(cell)
    if not cells:
        raise SdfError("no CELL entry")
    return kept


def convert_delay(delay, where):
    result = ["DELAY"]
    for part in delay[1:]:
        if keyword(part) in ("ABSOLUTE", "INCREMENT"):
            result.append([part[0]] + collapse_absolute(part[1:], where))
        else:
            raise SdfError(f"{where}: unexpected {keyword(part) or part!r} in DELAY")
    return result


def cell_name(cell):
    names = {keyword(part): part for part in cell[1:] if keyword(part) in ("CELLTYPE", "INSTANCE")}
    if "CELLTYPE" not in names or "INSTANCE" not in names or len(names["CELLTYPE"]) != 2 \
            or len(names["INSTANCE"]) > 2:
        raise SdfError("CELL without one CELLTYPE and INSTANCE")
    instance = names["INSTANCE"][1] if len(names["INSTANCE"]) > 1 else "(top)"
    return f"{names['CELLTYPE'][1]} {instance}"


# WRITING

def write(group, indent=0):
    pad = " " * indent
    if all(isinstance(part, str) for part in group) or keyword(group) in ("IOPATH", "INTERCONNECT", "INSTANCE"):
        return pad + flat(group)
    lines = [pad + "(" + group[0]]
    for part in group[1:]:
        lines.append(write(part, indent + 1) if isinstance(part, list) else pad + " " + part)
    lines.append(pad + ")")
    return "\n".join(lines)


def flat(group):
    return "(" + " ".join(flat(part) if isinstance(part, list) else part for part in group) + ")"


def convert_text(text):
    converted = write(convert(parse(text))) + "\n"
    if re.search(r"\(\s*COND\b", converted):
        raise SdfError("a COND entry is left after the collapse")
    return converted


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sdf", type=Path)
    parser.add_argument("-o", "--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = args.sdf.read_text()
        converted = convert_text(text)
    except (OSError, SdfError) as error:
        print(f"sdf_icarus: {args.sdf}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(converted)
    return 0


if __name__ == "__main__":
    sys.exit(main())
