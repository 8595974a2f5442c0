import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules" / "ring.drc"
TEMPLATE = ROOT / "tech" / "template.toml"
REPORTS = ROOT / "build" / "ring"

ORDER = ("ring.run", "ring.input", "ring.missing", "ring.opening", "ring.cont", "ring.ptap_implant",
         "ring.ntap_implant")
TIMEOUT = 600  # seconds per klayout run


class ReportError(Exception):
    pass


@dataclass
class Finding:
    category: str
    text: str
    value: float | None = None


def deck_values(template):
    values = tomllib.loads(template.read_text())
    return {
        "opening": values["ring"]["opening"],
        "interval": values["ring"]["cont_interval"],
        "site": values["site"]["width"],
        "ring_width": values["ring"]["activ_width"],
    }


# REPORT DATABASE

def unquote(text):
    if len(text) >= 2 and text[0] == text[-1] == "'":
        return re.sub(r"\\(.)", r"\1", text[1:-1])
    return text


def read_report(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"cannot parse {path}: {error}") from None
    cells = root.find("cells")
    items = root.find("items")
    if root.tag != "report-database" or cells is None or items is None:
        raise ReportError(f"{path} is no KLayout report database")

    results = {}
    for cell in cells.findall("cell"):
        name = cell.findtext("name")
        if not name:
            raise ReportError(f"{path}: cell without a name")
        results[name] = []
    if not results:
        raise ReportError(f"{path} names no cell")

    for item in items.findall("item"):
        category = unquote(item.findtext("category") or "")
        name = item.findtext("cell")
        if not category or name not in results:
            raise ReportError(f"{path}: item without category or known cell")
        text = None
        value = None
        for element in item.iter("value"):
            kind, _, raw = (element.text or "").partition(": ")
            if kind == "float":
                value = float(raw)
            elif kind == "text":
                text = unquote(raw)
        if text is None:
            raise ReportError(f"{path}: {category} item of {name} without text")
        results[name].append(Finding(category, text, value))
    return root.findtext("top-cell") or "", results


# DECK RUN

def check(gds, report, klayout, values, top):
    name = Path(gds).stem
    if klayout is None:
        return {name: [Finding("ring.run", "klayout not found")]}
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}"]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    if top:
        command += ["-rd", f"topcell={top}"]

    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return {name: [Finding("ring.run", f"klayout took longer than {TIMEOUT} s")]}
    except OSError as error:
        return {name: [Finding("ring.run", f"cannot start {klayout}: {error.strerror}")]}
    report.with_suffix(".log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        lines = (run.stderr or run.stdout).strip().splitlines()
        first = lines[0] if lines else "no output"
        return {name: [Finding("ring.run", f"klayout exited with {run.returncode}: {first}")]}

    try:
        top_name, results = read_report(report)
    except ReportError as error:
        return {name: [Finding("ring.run", str(error))]}
    return {cell if cell == top_name else f"{top_name}/{cell}": findings for cell, findings in results.items()}


def build_row(cells, output):
    command = [sys.executable, "-m", "layout.row", "-o", str(Path(output).resolve()),
               *(str(Path(cell).resolve()) for cell in cells)]
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if run.returncode != 0:
        lines = run.stderr.strip().splitlines()
        return lines[-1] if lines else f"row builder exited with {run.returncode}"
    return None


# OUTPUT

def line(name, findings):
    if not findings:
        return f"ring: {name} pass"
    groups = {}
    for finding in findings:
        groups.setdefault(finding.category, []).append(finding)
    rank = {category: index for index, category in enumerate(ORDER)}
    parts = []
    for category in sorted(groups, key=lambda category: (rank.get(category, len(ORDER)), category)):
        group = groups[category]
        worst = max(group, key=lambda finding: -1.0 if finding.value is None else finding.value)
        part = f"{category}: {worst.text}"
        if len(group) > 1:
            part += f" (+{len(group) - 1} more)"
        parts.append(part)
    return f"ring: {name} FAIL " + "; ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Substrate-tap ring check of dds11t cells.")
    parser.add_argument("gds", nargs="+", type=Path, help="cell GDS files, or an abutted row")
    parser.add_argument("--row", type=Path, metavar="GDS",
                        help="also build the abutted row of the cells into GDS and check it")
    parser.add_argument("--top", help="top cell, when a file holds several")
    parser.add_argument("--reports", type=Path, default=REPORTS, help="directory of the .lyrdb reports and logs")
    parser.add_argument("--klayout", default="klayout", help="klayout executable")
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    args = parser.parse_args(argv)

    try:
        values = deck_values(args.template)
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"ring: cannot take the ring values from {args.template}: {error}", file=sys.stderr)
        return 2
    klayout = shutil.which(args.klayout)
    args.reports.mkdir(parents=True, exist_ok=True)

    # RUNS
    runs = [(gds, args.top) for gds in args.gds]
    row_failure = None
    if args.row:
        row_failure = build_row(args.gds, args.row)
        if row_failure is None:
            runs.append((args.row, None))
    reports = []
    for gds, _ in runs:
        report = args.reports / f"{gds.stem}.lyrdb"
        while report in reports:
            report = report.with_name(f"{report.stem}_{len(reports)}.lyrdb")
        reports.append(report)
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        outcomes = list(pool.map(lambda run, report: check(run[0], report, klayout, values, run[1]), runs, reports))
    if row_failure is not None:
        outcomes.append({args.row.stem: [Finding("ring.run", f"row not built: {row_failure}")]})

    # LINES
    failed = False
    for outcome in outcomes:
        for name, findings in outcome.items():
            print(line(name, findings))
            failed = failed or bool(findings)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
