#!/usr/bin/env python3
import argparse
import fnmatch
import math
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF_SDC = "/opt/signoff/sdc.tcl"
WIDTH = 110                         # of a comment line in the SDC
LEAST_DESIGN_DERATE_PCT = 5         # signoff's sdc check, on every cell and net
LEAST_TYPICAL_ONLY_DERATE_PCT = 10  # signoff's sdc check, on cells with only a typical view
SPEC_KEYS = {"library", "corner", "limits", "max_fanout", "clock", "drive", "port", "derate", "crossing",
             "reset"}
CLOCK_KEYS = {"name", "period_ns", "uncertainty_ns", "asynchronous_to"}
DRIVE_KEYS = {"driver", "load_ff"}
PORT_KEYS = {"clock", "inputs", "outputs", "input_ns", "output_ns"}
DERATE_KEYS = {"design_pct", "typical_only_pct"}
CROSSING_KEYS = {"from_clock", "to_clock", "flag", "synchroniser", "flag_bound_periods", "held", "loaded",
                 "word_bound_periods", "skew_ns", "load_wait_periods"}
RESET_KEYS = {"port", "bound_periods"}


class SpecError(Exception):
    pass


# READING
def table(parent, key, where, keys):
    value = parent.get(key)
    if not isinstance(value, dict):
        raise SpecError(f"{where}: [{key}] is missing or not a table")
    unknown = sorted(set(value) - keys)
    if unknown:
        raise SpecError(f"{where}: [{key}] has unknown keys {', '.join(unknown)}")
    return value


def tables(parent, key, where, keys):
    value = parent.get(key)
    if not isinstance(value, list) or not value or not all(isinstance(entry, dict) for entry in value):
        raise SpecError(f"{where}: [[{key}]] is missing or not a list of tables")
    for entry in value:
        unknown = sorted(set(entry) - keys)
        if unknown:
            raise SpecError(f"{where}: [[{key}]] has unknown keys {', '.join(unknown)}")
    return value


def require(mapping, key, where):
    if key not in mapping:
        raise SpecError(f"{where}: {key} is missing")
    return mapping[key]


def number(mapping, key, where, least=None, above=None):
    value = require(mapping, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: {key} = {value!r} is not a number")
    if least is not None and value < least:
        raise SpecError(f"{where}: {key} = {value} is below {least}")
    if above is not None and value <= above:
        raise SpecError(f"{where}: {key} = {value} must be above {above}")
    return value


def whole(mapping, key, where):
    value = require(mapping, key, where)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SpecError(f"{where}: {key} = {value!r} is not a whole number of at least 1")
    return value


def word(mapping, key, where):
    value = require(mapping, key, where)
    if not isinstance(value, str) or not value or any(character.isspace() for character in value):
        raise SpecError(f"{where}: {key} = {value!r} is not a name")
    return value


def words(mapping, key, where):
    value = require(mapping, key, where)
    if not isinstance(value, list) or not value:
        raise SpecError(f"{where}: {key} = {value!r} is not a list of names")
    return [word({key: item}, key, where) for item in value]


def pair(mapping, key, where):
    value = require(mapping, key, where)
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"{where}: {key} = {value!r} is not a pair of numbers")
    return tuple(number({key: item}, key, where, least=0) for item in value)


def window(mapping, key, where):
    low, high = pair(mapping, key, where)
    if low > high:
        value = mapping[key]
        raise SpecError(f"{where}: {key} = {value!r} has its min above its max")
    return low, high


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{what} {path}: {error}") from None


def read_spec(path):
    raw = read_toml(path, "spec")
    where = str(path)
    unknown = sorted(set(raw) - SPEC_KEYS)
    if unknown:
        raise SpecError(f"{where}: unknown keys {', '.join(unknown)}")
    spec = {key: word(raw, key, where) for key in ("library", "corner", "limits")}
    spec["max_fanout"] = whole(raw, "max_fanout", where)

    clocks = {}
    for entry in tables(raw, "clock", where, CLOCK_KEYS):
        name = word(entry, "name", f"{where} clock")
        here = f"{where} clock {name}"
        if name in clocks:
            raise SpecError(f"{here}: named twice")
        clocks[name] = {
            "period_ns": number(entry, "period_ns", here, above=0),
            "uncertainty_ns": pair(entry, "uncertainty_ns", here),
            "asynchronous_to": word(entry, "asynchronous_to", here) if "asynchronous_to" in entry else None,
        }
    for name, clock in clocks.items():
        other = clock["asynchronous_to"]
        if other is not None and (other not in clocks or other == name):
            raise SpecError(f"{where} clock {name}: asynchronous_to names no other clock: {other}")
    spec["clocks"] = clocks

    drive = table(raw, "drive", where, DRIVE_KEYS)
    spec["driver"] = word(drive, "driver", f"{where} drive")
    spec["load_ff"] = number(drive, "load_ff", f"{where} drive", above=0)

    ports, seen = [], set()
    for entry in tables(raw, "port", where, PORT_KEYS):
        clock = word(entry, "clock", f"{where} port")
        here = f"{where} port on {clock}"
        if clock not in clocks:
            raise SpecError(f"{here}: no such clock")
        group = {"clock": clock}
        for side in ("input", "output"):
            names = words(entry, f"{side}s", here) if f"{side}s" in entry else []
            if names:
                group[side] = (names, window(entry, f"{side}_ns", here))
            elif f"{side}_ns" in entry:
                raise SpecError(f"{here}: {side}_ns without {side}s")
            for name in names:
                if name in seen or name in clocks:
                    raise SpecError(f"{here}: port {name} is named twice or is a clock")
                seen.add(name)
        if len(group) == 1:
            raise SpecError(f"{here}: names no inputs or outputs")
        ports.append(group)
    spec["ports"] = ports

    derate = table(raw, "derate", where, DERATE_KEYS)
    spec["design_pct"] = number(derate, "design_pct", f"{where} derate", least=LEAST_DESIGN_DERATE_PCT)
    spec["typical_only_pct"] = number(derate, "typical_only_pct", f"{where} derate",
                                      least=LEAST_TYPICAL_ONLY_DERATE_PCT)
    for key in ("design_pct", "typical_only_pct"):
        if spec[key] >= 100:
            raise SpecError(f"{where} derate: {key} = {spec[key]} leaves no early delay")
    if spec["design_pct"] > spec["typical_only_pct"]:
        raise SpecError(f"{where} derate: design_pct {spec['design_pct']} is above typical_only_pct "
                        f"{spec['typical_only_pct']}")

    spec["crossing"] = read_crossing(raw, where, clocks)
    spec["reset"] = read_reset(raw, where, clocks, ports)
    return spec


def read_crossing(raw, where, clocks):
    entry = table(raw, "crossing", where, CROSSING_KEYS)
    here = f"{where} crossing"
    crossing = {key: word(entry, key, here) for key in ("from_clock", "to_clock", "flag", "synchroniser")}
    source, destination = crossing["from_clock"], crossing["to_clock"]
    for clock in (source, destination):
        if clock not in clocks:
            raise SpecError(f"{here}: no such clock {clock}")
    if clocks[source]["asynchronous_to"] != destination and clocks[destination]["asynchronous_to"] != source:
        raise SpecError(f"{here}: {source} and {destination} are not declared asynchronous")
    crossing["held"] = words(entry, "held", here)
    crossing["loaded"] = words(entry, "loaded", here)
    for key in ("flag_bound_periods", "word_bound_periods", "load_wait_periods"):
        crossing[key] = whole(entry, key, here)
    crossing["skew_ns"] = number(entry, "skew_ns", here, least=0)

    period = clocks[destination]["period_ns"]
    crossing["flag_bound_ns"] = rounded(crossing["flag_bound_periods"] * period)
    crossing["word_bound_ns"] = rounded(crossing["word_bound_periods"] * period - crossing["skew_ns"])
    if crossing["word_bound_ns"] <= 0:
        raise SpecError(f"{here}: skew_ns {crossing['skew_ns']} leaves no word bound")

    # The flag is sampled within its bound, the load takes the word the bounded number of edges later, and a
    # first stage that resolves late adds one period. The next cfg_load may not come sooner.
    taken = crossing["flag_bound_periods"] + crossing["word_bound_periods"] + 1
    if crossing["load_wait_periods"] < taken:
        raise SpecError(f"{here}: load_wait_periods {crossing['load_wait_periods']} is shorter than the {taken} "
                        f"{destination} periods within which the load takes the word")
    return crossing


def read_reset(raw, where, clocks, ports):
    entry = table(raw, "reset", where, RESET_KEYS)
    here = f"{where} reset"
    port = word(entry, "port", here)
    clock = next((group["clock"] for group in ports if port in group.get("input", ([], None))[0]), None)
    if clock is None:
        raise SpecError(f"{here}: {port} is not an input of any [[port]]")
    periods = whole(entry, "bound_periods", here)
    return {"port": port, "clock": clock, "bound_periods": periods,
            "bound_ns": rounded(periods * clocks[clock]["period_ns"])}


def rounded(value):
    return round(value, 9)


# LIMITS
def binding(entries, name, key, where):
    """The first entry whose name pattern matches and which sets the key, as signoff binds them."""
    for entry in entries:
        if isinstance(entry, dict) and fnmatch.fnmatchcase(name, str(entry.get("name"))) and key in entry:
            return entry
    raise SpecError(f"{where}: no {key} for {name}")


def check_limits(spec):
    path = ROOT / spec["limits"]
    where = f"limits {spec['limits']}"
    limits = read_toml(path, "limits")
    corners = [entry.get("name") for entry in limits.get("corner", []) if isinstance(entry, dict)]
    if spec["corner"] not in corners:
        raise SpecError(f"corner {spec['corner']} is not one of the corners {corners} of {where}")
    timing = limits.get("timing")
    if not isinstance(timing, dict):
        raise SpecError(f"{where}: no [timing]")
    clocks = timing.get("clock", [])
    ports = timing.get("port", [])

    for name, clock in spec["clocks"].items():
        here = f"{where} clock {name}"
        longest = number(binding(clocks, name, "period_ns", where), "period_ns", here, above=0)
        if clock["period_ns"] > longest:
            raise SpecError(f"clock {name}: period_ns {clock['period_ns']} is above the limit {longest}")
        least = pair(binding(clocks, name, "uncertainty_ns", where), "uncertainty_ns", here)
        for side, figure, bound in zip(("hold", "setup"), clock["uncertainty_ns"], least):
            if figure < bound:
                raise SpecError(f"clock {name}: {side} uncertainty {figure} ns is below the limit {bound}")

    driven = list(spec["clocks"])
    for group in spec["ports"]:
        for side in ("input", "output"):
            names, (low, high) = group.get(side, ([], (0, 0)))
            driven += names if side == "input" else []
            for name in names:
                here = f"{where} port {name}"
                least, most = window(binding(ports, name, f"{side}_ns", where), f"{side}_ns", here)
                if low > least or high < most:
                    raise SpecError(f"port {name}: {side}_ns [{low}, {high}] is narrower than the limit "
                                    f"[{least}, {most}]")
                if side == "output":
                    load = number(binding(ports, name, "load_ff", where), "load_ff", here)
                    if spec["load_ff"] < load:
                        raise SpecError(f"port {name}: load_ff {spec['load_ff']} is below the limit {load}")
    for name in driven:
        driver = word(binding(ports, name, "driver", where), "driver", f"{where} port {name}")
        if spec["driver"] != driver:
            raise SpecError(f"port {name}: driver {spec['driver']} is not the limit's {driver}")

    fanout = number(timing, "max_fanout", where)
    if spec["max_fanout"] > fanout:
        raise SpecError(f"max_fanout {spec['max_fanout']} is above the limit {fanout}")
    longest = number(timing, "max_delay_ns", where, above=0)
    crossing, reset = spec["crossing"], spec["reset"]
    for what, bound in (("flag bound", crossing["flag_bound_ns"]), ("word bound", crossing["word_bound_ns"]),
                        (f"{reset['port']} bound", reset["bound_ns"])):
        if bound > longest:
            raise SpecError(f"the {what} of {bound} ns is above max_delay_ns {longest} of {where}")


# WRITING
def value(figure):
    return f"{rounded(figure):g}"


def comment(text):
    return textwrap.wrap(text, WIDTH, initial_indent="# ", subsequent_indent="# ")


def periods(count, clock):
    return f"{count} {clock} period{'' if count == 1 else 's'}"


def ports(names):
    return f"[get_ports {{{' '.join(names)}}}]"


# Yosys names a register's cell after its output net, with $ and the cell type after it
def registers(names):
    return f"[get_cells {{{' '.join(name + '$*' for name in names)}}}]"


def sdc_text(spec, source):
    clocks, crossing, reset = spec["clocks"], spec["crossing"], spec["reset"]
    library = f"{spec['library']}_{spec['corner']}"
    lines = [f"# Generated by block/sdc.py from {source}. Do not edit, change the spec and generate it again.", "",
             "# CLOCKS"]
    for name, clock in clocks.items():
        lines.append(f"create_clock -name {name} -period {value(clock['period_ns'])} [get_ports {name}]")
    for name, clock in clocks.items():
        hold, setup = clock["uncertainty_ns"]
        lines.append(f"set_clock_uncertainty -hold {value(hold)} [get_clocks {name}]")
        lines.append(f"set_clock_uncertainty -setup {value(setup)} [get_clocks {name}]")
    for name, clock in clocks.items():
        if clock["asynchronous_to"]:
            lines += comment(f"{name} is asynchronous to {clock['asynchronous_to']} but has no clock group with it, "
                             "since a group would drop the crossing bounds below, which cover every path "
                             "between the two.")

    design, ours = spec["design_pct"] / 100, spec["typical_only_pct"] / 100
    lines += [
        "",
        "# DRIVERS AND LOADS",
        f"set_driving_cell -lib_cell {spec['driver']} [all_inputs]",
        f"set_load {value(spec['load_ff'] / 1000)} [all_outputs]",
        f"set_max_fanout {spec['max_fanout']} [current_design]",
        "",
        "# DERATES",
        f"set_timing_derate -early -cell_delay -net_delay {value(1 - design)}",
        f"set_timing_derate -late -cell_delay -net_delay {value(1 + design)}",
        *comment(f"The {spec['library']} cells have only a typical view, so they take "
                 f"{value(spec['typical_only_pct'])}% in place of {value(spec['design_pct'])}%."),
        f"set_timing_derate -early -cell_delay {value(1 - ours)} [get_lib_cells {library}/*]",
        f"set_timing_derate -late -cell_delay {value(1 + ours)} [get_lib_cells {library}/*]",
        "",
        "# PORT DELAYS",
        f"source {SIGNOFF_SDC}",
    ]
    for name in clocks:
        groups = [group for group in spec["ports"] if group["clock"] == name]
        if not groups:
            continue
        lines += ["", f"set outside [at_mean_arrival {name}]"]
        for group in groups:
            for side in ("input", "output"):
                if side in group:
                    names, (low, high) = group[side]
                    lines.append(f"set_{side}_delay {{*}}$outside -max {value(high)} {ports(names)}")
                    lines.append(f"set_{side}_delay {{*}}$outside -min {value(low)} {ports(names)}")

    flag, held, loaded = registers([crossing["flag"]]), registers(crossing["held"]), registers(crossing["loaded"])
    synchroniser = f"[get_pins {crossing['synchroniser']}/D]"
    source_clock, destination = crossing["from_clock"], crossing["to_clock"]
    lines += [
        "",
        "# CROSSING",
        *comment(f"{crossing['flag']} enters {destination} only through the synchroniser "
                 f"{crossing['synchroniser']}, and its path is bounded by "
                 f"{periods(crossing['flag_bound_periods'], destination)}."),
        f"set_max_delay {value(crossing['flag_bound_ns'])} -ignore_clock_latency -from {flag} -to {synchroniser}",
        *comment("The synchroniser samples the flag at any phase, so its hold is not checked."),
        f"set_false_path -hold -from {flag} -to {synchroniser}",
        *comment(f"The load takes the held word {crossing['word_bound_periods']} {destination} edges after the "
                 f"flag's first sample, and the word left {source_clock} with the flag. Its bound is "
                 f"{periods(crossing['word_bound_periods'], destination)} less {value(crossing['skew_ns'])} ns "
                 "for the clock skew between the flag's registers and the word's, which -ignore_clock_latency "
                 "leaves out."),
        f"set_max_delay {value(crossing['word_bound_ns'])} -ignore_clock_latency -from {held} -to {loaded}",
        *comment(f"The word changes only at the next load, "
                 f"{periods(crossing['load_wait_periods'], destination)} later at the earliest, so its hold is "
                 "not checked."),
        f"set_false_path -hold -from {held} -to {loaded}",
        "",
        "# RESET",
        *comment(f"{reset['port']} asserts asynchronously and each domain's reset synchroniser releases it, so "
                 f"its paths are bounded by {periods(reset['bound_periods'], reset['clock'])}."),
        f"set_max_delay {value(reset['bound_ns'])} -ignore_clock_latency -from [get_ports {reset['port']}]",
        *comment("The reset synchronisers take the release at any phase, so it has no removal check."),
        f"set_false_path -hold -from [get_ports {reset['port']}]",
        "",
    ]
    return "\n".join(lines)


# MAIN
def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/sdc.py")
    parser.add_argument("--spec", type=Path, required=True)
    parser.add_argument("-o", "--out", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        spec = read_spec(options.spec)
        check_limits(spec)
        text = sdc_text(spec, shown(options.spec))
    except SpecError as error:
        print(f"sdc: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
