import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "pin_access.tcl"
RUNS = ROOT / "build" / "pin_access"

ORIENTATIONS = ("N", "FS", "FN", "S")
ODB_ORIENTATIONS = {"R0": "N", "MX": "FS", "MY": "FN", "R180": "S"}
WEAK = 2  # fewer access points than this is reported, not failed
TIMEOUT = 600  # seconds per openroad run
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)")
SUMMARY = re.compile(r"#(stdCellPinNoAp|stdCellPinCnt)\s*=\s*(\S+)\s*$")


class PinAccessError(Exception):
    pass


@dataclass
class Macro:
    name: str
    cell_class: str
    signal_pins: list = field(default_factory=list)


@dataclass
class Outcome:
    orientation: str
    failures: list = field(default_factory=list)
    points: dict = field(default_factory=dict)


# LEF

def read_site(path):
    try:
        words = [line.split() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise PinAccessError(f"cannot read site LEF {path}: {error.strerror}") from None
    names = [line[1] for line in words if len(line) == 2 and line[0] == "SITE"]
    if len(names) != 1:
        raise PinAccessError(f"{path}: want one SITE, found {len(names)}")
    return names[0]


def read_macros(path):
    """Macros of one LEF file with their class and signal pins."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PinAccessError(f"cannot read LEF {path}: {error.strerror}") from None

    macros = []
    macro = pin = None
    use = "SIGNAL"
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "MACRO":
            if macro is not None or len(words) != 2:
                raise PinAccessError(f"{path}:{number}: MACRO inside {macro.name}" if macro
                                     else f"{path}:{number}: cannot read '{line.strip()}'")
            macro = Macro(words[1], "")
        elif macro is None:
            continue
        elif words[0] == "CLASS" and pin is None:
            macro.cell_class = " ".join(words[1:]).rstrip(" ;")
        elif words[0] == "PIN" and pin is None and len(words) == 2:
            pin, use = words[1], "SIGNAL"
        elif words[0] == "USE" and pin is not None:
            use = words[1].rstrip(";")
        elif words[0] == "END" and len(words) == 2 and pin is not None and words[1] == pin:
            if use in ("SIGNAL", "CLOCK"):
                macro.signal_pins.append(pin)
            pin = None
        elif words[0] == "END" and len(words) == 2 and pin is None and words[1] == macro.name:
            macros.append(macro)
            macro = None
    if macro is not None:
        raise PinAccessError(f"{path}: MACRO {macro.name} has no END")
    if not macros:
        raise PinAccessError(f"{path}: no MACRO")
    return macros


def row_cells(lefs):
    cells = {}
    for path in lefs:
        for macro in read_macros(path):
            if macro.name in cells:
                raise PinAccessError(f"MACRO {macro.name} is defined twice")
            for name in (macro.name, *macro.signal_pins):
                if not IDENTIFIER.match(name):
                    raise PinAccessError(f"{path}: name {name} of {macro.name} is no plain Verilog identifier")
            if macro.cell_class.split()[:1] == ["CORE"]:
                cells[macro.name] = macro
    if not cells:
        raise PinAccessError("no CORE macro in the LEF files")
    return cells


# RUN

def netlist(cells):
    """One instance of each cell, every signal pin on a net of its own."""
    lines = ["module pin_access ();"]
    for name, macro in sorted(cells.items()):
        nets = [f"n_{name}_{pin}" for pin in macro.signal_pins]
        if nets:
            lines.append(f"  wire {', '.join(nets)};")
        connections = ", ".join(f".{pin}({net})" for pin, net in zip(macro.signal_pins, nets))
        lines.append(f"  {name} u_{name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run(orientation, cells, setup, folder, openroad, timeout):
    """One openroad run with every cell in one orientation; returns its exit status and output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pin_access.v").write_text(netlist(cells))
    environment = dict(os.environ, PIN_ACCESS_ORIENTATION=orientation,
                       PIN_ACCESS_NETLIST=str(folder / "pin_access.v"), **setup)
    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                cwd=folder, env=environment)
    except subprocess.TimeoutExpired:
        return None, f"openroad took longer than {timeout} s"
    except OSError as error:
        return None, f"cannot start {openroad}: {error.strerror}"
    output = result.stdout + result.stderr
    (folder / "pin_access.log").write_text(output)
    return result.returncode, output


# JUDGEMENT

def judge(orientation, cells, status, output):
    """Failures and access points per (cell, pin) of one run's exit status and output."""
    outcome = Outcome(orientation)
    if status is None:
        outcome.failures.append(output)
        return outcome

    summary = {}
    listed = set()
    done = False
    for line in output.splitlines():
        missing = NO_ACCESS.search(line)
        if missing:
            instance, pin, cell = missing.groups()
            outcome.failures.append(f"{cell}/{pin}: no access point (DRT-0073 on {instance})")
            continue
        found = SUMMARY.match(line.strip())
        if found:
            key, value = found.groups()
            if key in summary or not value.isdigit():
                outcome.failures.append(f"cannot read summary line '{line.strip()}'")
            summary[key] = value
            continue
        if not line.startswith("pa:"):
            continue
        words = line.split()
        if words[1:2] == ["pin"] and len(words) == 5 and ODB_ORIENTATIONS.get(words[4]) == orientation:
            listed.add((words[2], words[3]))
        elif words[1:2] == ["point"] and len(words) == 4:
            key = (words[2], words[3])
            outcome.points[key] = outcome.points.get(key, 0) + 1
        elif words[1:2] == ["failed"]:
            outcome.failures.append(f"pin_access stopped: {' '.join(words[2:]) or 'no message'}")
        elif words == ["pa:", "done"]:
            done = True
        else:
            outcome.failures.append(f"cannot read line '{line.strip()}'")

    if status != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        outcome.failures.append(f"openroad exited with {status}: {last[0][:160]}")
        return outcome
    if not done:
        outcome.failures.append("openroad ended before listing the access points")

    expected = {(name, pin) for name, macro in cells.items() for pin in macro.signal_pins}
    for key in ("stdCellPinNoAp", "stdCellPinCnt"):
        if key not in summary:
            outcome.failures.append(f"summary line #{key} is missing")
    if summary.get("stdCellPinNoAp", "0").isdigit() and int(summary.get("stdCellPinNoAp", "0")) != 0:
        outcome.failures.append(f"#stdCellPinNoAp = {summary['stdCellPinNoAp']}")
    if summary.get("stdCellPinCnt", "").isdigit() and int(summary["stdCellPinCnt"]) != len(expected):
        outcome.failures.append(f"#stdCellPinCnt = {summary['stdCellPinCnt']}, "
                                f"but the block has {len(expected)} signal pins")
    for cell, pin in sorted(expected - listed):
        outcome.failures.append(f"{cell}/{pin}: not placed in {orientation}")
    for cell, pin in sorted(expected):
        if not outcome.points.get((cell, pin)):
            outcome.failures.append(f"{cell}/{pin}: no access point")
    return outcome


def fewest(outcomes, cell, pin):
    """The least number of access points of a pin over the runs, with the orientation that gives it."""
    counts = [(outcome.points.get((cell, pin), 0), outcome.orientation) for outcome in outcomes]
    return min(counts, key=lambda count: count[0])


# REPORT

def result_lines(cells, outcomes):
    lines = [f"pin_access: FAIL {outcome.orientation} {failure}"
             for outcome in outcomes for failure in outcome.failures]
    for name, macro in sorted(cells.items()):
        if not macro.signal_pins:
            lines.append(f"pin_access: {name} has no signal pin")
            continue
        least = {pin: fewest(outcomes, name, pin) for pin in macro.signal_pins}
        lines.append(f"pin_access: {name} fewest access points " +
                     ", ".join(f"{pin} {count}" for pin, (count, _) in least.items()))
        for pin, (count, orientation) in least.items():
            if 0 < count < WEAK:
                lines.append(f"pin_access: note: {name}/{pin} has {count} access point in {orientation}")
    return lines


def report(cells, outcomes, layers):
    by_orientation = {outcome.orientation: outcome for outcome in outcomes}
    order = [o for o in ORIENTATIONS if o in by_orientation]
    rows = [["cell", "pin", *order, "fewest"]]
    for name, macro in sorted(cells.items()):
        if not macro.signal_pins:
            rows.append([name, "-", *("-" for _ in order), "no signal pin"])
            continue
        for pin in macro.signal_pins:
            counts = [str(by_orientation[o].points.get((name, pin), 0)) for o in order]
            rows.append([name, pin, *counts, str(fewest(outcomes, name, pin)[0])])
        totals = [str(sum(by_orientation[o].points.get((name, pin), 0) for pin in macro.signal_pins)) for o in order]
        rows.append([name, "all", *totals, ""])
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    lines = [f"# Access points per pin from rules/pin_access.py, one OpenROAD run per orientation, "
             f"signal layers {layers}"]
    lines += ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenROAD pin access of every row cell in all four orientations.")
    parser.add_argument("lefs", nargs="+", type=Path, help="cell LEF files")
    parser.add_argument("--tech", type=Path, required=True, help="technology LEF of the kit's platform")
    parser.add_argument("--site", type=Path, required=True, help="site LEF")
    parser.add_argument("--tracks", type=Path, required=True, help="make_tracks Tcl file")
    parser.add_argument("--layers", default="Metal2-Metal3", help="signal routing layers")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders and the report")
    parser.add_argument("--openroad", default="openroad", help="openroad executable")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds a run may take")
    args = parser.parse_args(argv)

    try:
        for path in (args.tech, args.tracks):
            if not path.is_file():
                raise PinAccessError(f"{path} does not exist")
        site = read_site(args.site)
        cells = row_cells(args.lefs)
    except PinAccessError as error:
        print(f"pin_access: FAIL {error}")
        return 1
    openroad = shutil.which(args.openroad)
    if openroad is None:
        print(f"pin_access: FAIL {args.openroad} not found")
        return 1

    # RUNS
    setup = {
        "PIN_ACCESS_TECH_LEF": str(args.tech.resolve()),
        "PIN_ACCESS_SITE_LEF": str(args.site.resolve()),
        "PIN_ACCESS_SITE": site,
        "PIN_ACCESS_CELL_LEFS": " ".join(str(path.resolve()) for path in args.lefs),
        "PIN_ACCESS_TRACKS": str(args.tracks.resolve()),
        "PIN_ACCESS_LAYERS": args.layers,
    }
    args.runs.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=min(len(ORIENTATIONS), os.cpu_count() or 1)) as pool:
        results = list(pool.map(
            lambda o: run(o, cells, setup, args.runs / o, openroad, args.timeout), ORIENTATIONS))
    outcomes = [judge(o, cells, *result) for o, result in zip(ORIENTATIONS, results)]
    (args.runs / "report.txt").write_text(report(cells, outcomes, args.layers))

    # LINES
    print("\n".join(result_lines(cells, outcomes)))
    failed = any(outcome.failures for outcome in outcomes)
    print(f"pin_access: {'FAIL' if failed else 'pass'}, report in {args.runs / 'report.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
