import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

SLEW = 0.0966                      # ns, the kit's grid point
LOAD = 0.0234                      # pF
KIT_FLOP = "sg13g2_dfrbpq_1"


class FigureError(Exception):
    pass


def plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def numbers(value):
    strings = value if isinstance(value, list) else [value]
    try:
        return [[float(word) for word in plain(string).split(",")] for string in strings]
    except ValueError:
        raise FigureError(f"not a list of numbers: {value!r}") from None


def read_library(path):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise FigureError(f"cannot read {path} ({error.strerror})") from None
    except Exception as error:
        raise FigureError(f"{path} is not a readable Liberty file ({type(error).__name__})") from None


def cell_group(library, name):
    found = [cell for cell in library.get_groups("cell") if plain(cell.args[0]) == name]
    if len(found) != 1:
        raise FigureError(f"the library has {len(found)} cells named {name}")
    return found[0]


def templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            found[plain(group.args[0])] = group
    return found


def axis(table, template, key):
    for group in (table, template):
        if group is not None and group.get_attributes(key):
            return numbers(group.get_attributes(key)[0])[0]
    raise FigureError(f"{table.group_name} has no {key}")


def interpolate(points, axis_values, value):
    """Linear interpolation along one axis, refusing to extrapolate."""
    if not axis_values[0] <= value <= axis_values[-1]:
        raise FigureError(f"{value} lies outside the index {axis_values[0]} to {axis_values[-1]}")
    for index in range(len(axis_values) - 1):
        low, high = axis_values[index], axis_values[index + 1]
        if low <= value <= high:
            share = (value - low) / (high - low)
            return points[index] + share * (points[index + 1] - points[index])
    raise FigureError(f"the index {axis_values} does not rise")


def lookup(table, template, first, second):
    rows = numbers(table.get_attributes("values")[0])
    index_1, index_2 = axis(table, template, "index_1"), axis(table, template, "index_2")
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise FigureError(f"{table.group_name} does not match its index")
    return interpolate([interpolate(row, index_2, second) for row in rows], index_1, first)


def timing_table(library, cell, pin, related, timing_type, key):
    pin_groups = [group for group in cell.get_groups("pin") if plain(group.args[0]) == pin]
    if len(pin_groups) != 1:
        raise FigureError(f"{plain(cell.args[0])} has {len(pin_groups)} pins named {pin}")
    for timing in pin_groups[0].get_groups("timing"):
        if plain(timing.get_attributes("related_pin")[0]) == related and \
                plain(timing.get_attributes("timing_type")[0]) == timing_type:
            tables = timing.get_groups(key)
            if len(tables) != 1:
                break
            table = tables[0]
            template = templates(library).get(plain(table.args[0])) if table.args else None
            return table, template
    raise FigureError(f"{plain(cell.args[0])} pin {pin} has no {timing_type} {key} from {related}")


def figures(library, name):
    cell = cell_group(library, name)
    found = {"area": float(cell.get_attributes("area")[0]),
             "leakage": float(cell.get_attributes("cell_leakage_power")[0])}
    for key in ("cell_rise", "cell_fall"):
        found[f"clock_to_q_{key.split('_')[1]}"] = lookup(*timing_table(library, cell, "Q", "CLK", "rising_edge", key),
                                                          SLEW, LOAD)
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            table, template = timing_table(library, cell, "D", "CLK", f"{kind}_rising", f"{edge}_constraint")
            found[f"{kind}_{edge}"] = lookup(table, template, SLEW, SLEW)
    return found


def report(ours, kit, cells):
    our_library, kit_library = read_library(ours), read_library(kit)
    flop = figures(our_library, "DFFRN_X1")
    reference = figures(kit_library, KIT_FLOP)
    lines = [f"DFFRN_X1 against {KIT_FLOP} at {SLEW} ns and {LOAD} pF (constraints at {SLEW} ns on both pins)",
             f"{'figure':<16} {'DFFRN_X1':>10} {KIT_FLOP:>16}"]
    for key, scale, unit in (("clock_to_q_rise", 1e3, "ps"), ("clock_to_q_fall", 1e3, "ps"),
                             ("setup_rise", 1e3, "ps"), ("setup_fall", 1e3, "ps"), ("hold_rise", 1e3, "ps"),
                             ("hold_fall", 1e3, "ps"), ("leakage", 1, "pW"), ("area", 1, "um2")):
        lines.append(f"{key + ' (' + unit + ')':<16} {flop[key] * scale:>10.1f} {reference[key] * scale:>16.1f}")
    kit_cell = cell_group(kit_library, KIT_FLOP)
    kit_area = float(kit_cell.get_attributes("area")[0])
    kit_leakage = float(kit_cell.get_attributes("cell_leakage_power")[0])
    for name in cells:
        cell = cell_group(our_library, name)
        lines.append(f"{name}: area {float(cell.get_attributes('area')[0]):.2f} um2 against {2 * kit_area:.2f}, "
                     f"leakage {float(cell.get_attributes('cell_leakage_power')[0]):.1f} pW against "
                     f"{2 * kit_leakage:.1f} (two {KIT_FLOP})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Flop figures beside the kit's flop.")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--kit", required=True)
    options = parser.parse_args(argv)
    try:
        print(report(options.lib, options.kit, ("SYNC2RN_X1", "RSTSYNC_X1")))
    except FigureError as error:
        print(f"flop_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
