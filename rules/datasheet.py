#!/usr/bin/env python3
"""Holds doc/datasheet.md to the build's results: every figure within 2% of the page that doc/datasheet_page.py
writes from them, every other word the same, every cell of the library with its row and picture, and
every pending row that the page names standing in signoff/pending. Reads nothing under build/signoff/."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_page as datasheet  # noqa: E402

TOLERANCE = 0.02
MAIN_TABLE = "Cells beside the kit"
NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?(?![\w.])")
KEY_COLUMNS = ("cell", "state", "run")


class CheckError(Exception):
    pass


# READING
def blocks(text):
    """{key: text} of a page: a table cell is keyed by its section, its row's key cells and its column,
    a line of prose by its section and its place there."""
    found, section, table, place = {}, "", None, 0
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("#"):
            section, table, place = stripped.lstrip("#").strip(), None, 0
            continue
        if stripped.startswith("|"):
            cells = [cell.strip() for cell in stripped.strip("|").split("|")]
            if table is None:
                table = cells
                continue
            if all(re.fullmatch(r":?-+:?", cell) for cell in cells):
                continue
            if len(cells) != len(table):
                key = (section, "row", stripped)
                found[key] = stripped
                continue
            row = tuple(cell for header, cell in zip(table, cells) if header in KEY_COLUMNS)
            if not row:
                raise CheckError(f"{section}: a table without a key column")
            for header, cell in zip(table, cells):
                key = (section, row, header)
                if key in found:
                    raise CheckError(f"{section}: row {' '.join(row)} stands twice")
                found[key] = cell
            continue
        table = None
        if stripped:
            place += 1
            found[(section, "line", place)] = stripped
    return found


def skeleton(text):
    return NUMBER.sub("#", text)


def numbers(text):
    return [float(value) for value in NUMBER.findall(text)]


def where(key):
    section, kind, detail = key
    if kind == "line":
        return f"{section}, line {detail}"
    if kind == "row":
        return f"{section}, row {detail!r}"
    return f"{section}, {' '.join(kind)}, {detail}"


def within(found, expected, tolerance=TOLERANCE):
    return abs(found - expected) <= tolerance * abs(expected)


# COMPARING
def compare(page, expected, tolerance=TOLERANCE):
    """Failures of the page against the page that the build's results give."""
    failures = []
    have, want = blocks(page), blocks(expected)
    rows_have = {(key[0], key[1]) for key in have if isinstance(key[1], tuple)}
    rows_want = {(key[0], key[1]) for key in want if isinstance(key[1], tuple)}
    for section, row in sorted(rows_want - rows_have):
        failures.append(f"{section}: row {' '.join(row)} is missing")
    for section, row in sorted(rows_have - rows_want):
        failures.append(f"{section}: row {' '.join(row)} is not in the build's results")
    for key, text in want.items():
        if isinstance(key[1], tuple) and (key[0], key[1]) not in rows_have:
            continue
        if key not in have:
            failures.append(f"{where(key)}: missing, the build gives {text!r}")
            continue
        found = have[key]
        if skeleton(found) != skeleton(text):
            failures.append(f"{where(key)}: the page has {found!r}, which does not parse as the build's {text!r}")
            continue
        for value, reference in zip(numbers(found), numbers(text)):
            if not within(value, reference, tolerance):
                share = abs(value - reference) / abs(reference) if reference else float("inf")
                failures.append(f"{where(key)}: the page gives {value:g}, the build {reference:g}, "
                                f"{share:.1%} off, more than {tolerance:.0%}")
    for key in have:
        if key not in want and not (isinstance(key[1], tuple) and (key[0], key[1]) not in rows_want):
            failures.append(f"{where(key)}: not in the page that the build's results give")
    return failures


def library_rows(page, cells, pictures):
    """Failures where a cell of the library has no row in the main table or no picture."""
    have = blocks(page)
    listed = {key[1][0] for key in have if key[0] == MAIN_TABLE and isinstance(key[1], tuple)}
    failures = [f"{MAIN_TABLE}: cell {cell} of the library has no row" for cell in cells if cell not in listed]
    failures += [f"{MAIN_TABLE}: cell {cell} has no picture {Path(pictures) / f'{cell}.svg'}"
                 for cell in cells if not (Path(pictures) / f"{cell}.svg").is_file()]
    return failures


def pending_named(page, pending):
    """Failures where the page names a pending row that signoff/pending does not hold."""
    named = sorted(set(re.findall(r"\brequest:[\w:]+", page)))
    return [f"the page names {row}, which signoff/pending does not hold" for row in named if row not in pending]


def check(page_path, root=ROOT, pdk_root=None):
    path = Path(page_path)
    if not path.is_file():
        raise CheckError(f"missing {path}")
    page = path.read_text()
    try:
        sheet = datasheet.collect(root, pdk_root)
        expected = datasheet.render(sheet)
        cells = datasheet.library_cells(root)
    except datasheet.SheetError as error:
        raise CheckError(str(error)) from None
    failures = compare(page, expected)
    failures += library_rows(page, cells, path.parent / "cells")
    failures += pending_named(page, sheet.pending)
    return failures, sum(len(numbers(text)) for text in blocks(expected).values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Holds doc/datasheet.md to the build's results.")
    parser.add_argument("page", nargs="?", default=str(datasheet.PAGE))
    options = parser.parse_args(argv)
    try:
        failures, count = check(options.page)
    except CheckError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        print("DATASHEET FAIL")
        return 1
    for failure in failures:
        print(f"datasheet: {failure}")
    if failures:
        print(f"DATASHEET FAIL: {len(failures)} figures or rows differ from the build's results")
        return 1
    print(f"DATASHEET PASS: {count} numbers within {TOLERANCE:.0%} of the build's results")
    return 0


if __name__ == "__main__":
    sys.exit(main())
