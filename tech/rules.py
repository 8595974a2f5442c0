#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

DRC_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
DEFAULT_JSON = DRC_DIR / "rule_decks/sg13g2_tech_default.json"
PYCELL_JSON = DRC_DIR.parent.parent / "python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
MAXIMAL = DRC_DIR / "rule_decks/sg13g2_maximal.drc"

GRID = 0.005

# RULES THE GENERATOR USES
# sense: min (larger is stricter), exact (sources must agree), area (um2, off grid)
RULES = {
    "NW.a": "min", "NW.b": "min", "NW.c": "min", "NW.d": "min", "NW.e": "min", "NW.f": "min",
    "Act.a": "min", "Act.b": "min", "Act.c": "min", "Act.d": "area",
    "Gat.a": "min", "Gat.b": "min", "Gat.c": "min", "Gat.d": "min", "Gat.e": "area",
    "pSD.a": "min", "pSD.b": "min", "pSD.c": "min", "pSD.c1": "min", "pSD.d": "min",
    "pSD.d1": "min", "pSD.i": "min", "pSD.j": "min", "pSD.k": "area",
    "Cnt.a": "exact", "Cnt.b": "min", "Cnt.c": "min", "Cnt.d": "min", "Cnt.e": "min",
    "Cnt.f": "min", "Cnt.g1": "min", "Cnt.g2": "min",
    "M1.a": "min", "M1.b": "min", "M1.c": "min", "M1.c1": "min", "M1.d": "area", "M1.e": "min",
    "V1.a": "exact", "V1.b": "min", "V1.c": "min", "V1.c1": "min",
    "M2.a": "min", "M2.b": "min", "M2.c": "min", "M2.c1": "min", "M2.d": "area",
}


class RuleError(Exception):
    pass


def json_key(rule):
    key = rule.replace(".", "_")
    return re.sub(r"^M2_", "Mn_", key)


def read_json(path):
    try:
        rules = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read rule table {path}: {error}")
    return rules


# EXTRA-RULES DECK
# Each check is a block '-> do ... end.().output("NAME", "text = VALUE")'; the
# value typed into the check (N.um) is what the deck enforces, the message only
# repeats it.
OUTPUT = re.compile(r'output\("([^"]+)",\s*"([^"]*)"\)')
LITERAL = re.compile(r"(?<![\w.])(\d+\.\d+)\.um\b")
SHAPE_FILTER = re.compile(r'"[<>=!]+"\s*,$')


def compared_literals(block):
    # Keep the values that a check compares against (after '<' or as a
    # measuring call's argument), not shape filters or sizing offsets.
    values = set()
    for match in LITERAL.finditer(block):
        prefix = block[:match.start()].rstrip()
        if prefix.endswith("<") or prefix.endswith("<="):
            values.add(float(match.group(1)))
        elif prefix.endswith(",") and not SHAPE_FILTER.search(prefix):
            values.add(float(match.group(1)))
    return values


def read_maximal(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read extra-rules deck {path}: {error}")
    values = {}
    start = 0
    for match in OUTPUT.finditer(text):
        block = text[start:match.start()]
        block = block[block.rfind("-> "):] if "-> " in block else block
        start = match.end()
        name, message = match.group(1), match.group(2)
        if name not in RULES:
            continue
        literals = compared_literals(block)
        stated = re.search(r"=\s*(-?\d+(?:\.\d+)?)\s*$", message)
        stated = float(stated.group(1)) if stated else None
        if stated is None and not literals:
            raise RuleError(f"{name}: no value in the extra-rules deck check ({message!r})")
        if len(literals) > 1:
            if stated not in literals:
                raise RuleError(f"{name}: extra-rules check compares {sorted(literals)}, message says {stated}")
            literals = {stated}
        values[name] = (literals, stated)
    return values


def parse_value(rule, raw, source):
    try:
        value = float(raw)
    except (TypeError, ValueError):
        raise RuleError(f"{rule}: value {raw!r} in {source} does not parse")
    if RULES[rule] != "area" and abs(value / GRID - round(value / GRID)) > 1e-6:
        raise RuleError(f"{rule}: value {value} in {source} is off the {GRID} um grid")
    return value


def resolve(default_json, pycell_json, maximal):
    tables = [("kit JSON", read_json(default_json))]
    if pycell_json is not None and Path(pycell_json).exists():
        tables.append(("pycell JSON", read_json(pycell_json)))
    deck = read_maximal(maximal)

    result = {}
    for rule, sense in RULES.items():
        found = []
        for source, table in tables:
            if json_key(rule) in table:
                found.append((source, parse_value(rule, table[json_key(rule)], source)))
        if rule in deck:
            literals, stated = deck[rule]
            for literal in sorted(literals):
                found.append(("extra-rules check", parse_value(rule, literal, "extra-rules deck")))
            if stated is not None:
                found.append(("extra-rules message", parse_value(rule, stated, "extra-rules deck")))
        if not found:
            raise RuleError(f"{rule}: missing from the kit's rule table and the extra-rules deck")

        values = sorted({value for _, value in found})
        if sense == "exact" and len(values) > 1:
            raise RuleError(f"{rule}: sources disagree on an exact value: {found}")
        value = values[-1]
        note = ""
        if len(values) > 1:
            note = "stricter of " + ", ".join(f"{source} {v:g}" for source, v in found)
        result[rule] = (value, sense, sorted({source for source, _ in found}), note)
    return result


def write(result, out, sources):
    lines = [
        "# Generated by tech/rules.py from the kit's DRC rule decks; do not edit.",
        "# Sources: " + ", ".join(sources),
    ]
    differing = [rule for rule, (_, _, _, note) in result.items() if note]
    if differing:
        lines.append("# Sources differ on " + ", ".join(differing) + "; the stricter value is taken")
    else:
        lines.append("# The sources agree on every rule listed here")
    lines += [
        "",
        "[rules]",
    ]
    for rule, (value, sense, found, note) in result.items():
        comment = f"{sense}; {' + '.join(found)}"
        if note:
            comment += f"; {note}"
        lines.append(f'"{rule}" = {value:g}'.ljust(22) + f"# {comment}")
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--json", default=str(DEFAULT_JSON))
    parser.add_argument("--pycell-json", default=str(PYCELL_JSON))
    parser.add_argument("--maximal", default=str(MAXIMAL))
    parser.add_argument("-o", "--out", default="tech/rules.toml")
    args = parser.parse_args(argv)

    try:
        result = resolve(args.json, args.pycell_json, args.maximal)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    pdk_root = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    shown = [p.replace(pdk_root, "$PDK_ROOT") for p in (args.json, args.pycell_json, args.maximal)]
    write(result, args.out, shown)
    return 0


if __name__ == "__main__":
    sys.exit(main())
