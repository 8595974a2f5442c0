import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from flop_figures import LOAD, SLEW, FigureError, cell_group, lookup, plain, read_library, templates  # noqa: E402

import gate_bench  # noqa: E402


def neighbours():
    """Our cell to its kit neighbours and our output pins to theirs, as the gate bench pairs them. FA_X1
    stands beside the kit's adder bit, which `make adder` times."""
    found = {}
    for gate in gate_bench.GATES.values():
        if gate.cell == "FA_X1":
            continue
        outputs = {pin: theirs for _, pins in gate.kit for pin, theirs in pins.items() if pin in gate.outputs}
        found[gate.cell] = (gate.kit_cells, outputs)
    return found


NEIGHBOURS = neighbours()


def area(library, name):
    try:
        return float(plain(cell_group(library, name).get_attributes("area")[0]))
    except (IndexError, ValueError):
        raise FigureError(f"{name} has no readable area") from None


def output_pin(library, name, output):
    cell = cell_group(library, name)
    pins = [group for group in cell.get_groups("pin") if plain(group.args[0]) == output]
    if len(pins) != 1:
        raise FigureError(f"{name} has {len(pins)} pins named {output}")
    return pins[0]


def arc_delays(library, name, output, related, kind="cell_{edge}", load=LOAD):
    """cell_rise and cell_fall (or the transitions) of one pin pair at the input slew and load, the
    slowest over its timing groups (one a `when` state for a non-unate pair)."""
    found = {"rise": [], "fall": []}
    for timing in output_pin(library, name, output).get_groups("timing"):
        if [plain(value) for value in timing.get_attributes("related_pin")] != [related]:
            continue
        for edge in found:
            key = kind.format(edge=edge)
            tables = timing.get_groups(key)
            if len(tables) != 1:
                raise FigureError(f"{name} {related} to {output} has a timing group with {len(tables)} {key} tables")
            table = tables[0]
            template = templates(library).get(plain(table.args[0])) if table.args else None
            found[edge].append(lookup(table, template, SLEW, load))
    if not found["rise"]:
        raise FigureError(f"{name} has no timing from {related} to {output}")
    return {edge: max(values) for edge, values in found.items()}


def inputs(library, name, output):
    related = []
    for timing in output_pin(library, name, output).get_groups("timing"):
        for value in timing.get_attributes("related_pin"):
            if plain(value) not in related:
                related.append(plain(value))
    return related


def rows(ours, kit, names):
    found = []
    for name in names:
        if name not in NEIGHBOURS:
            raise FigureError(f"{name} has no kit neighbour in the table")
        neighbours, outputs = NEIGHBOURS[name]
        kit_area = sum(area(kit, neighbour) for neighbour in neighbours)
        row = {"cell": name, "kit": " + ".join(neighbours), "area": area(ours, name), "kit_area": kit_area,
               "arcs": []}
        for output, kit_output in outputs.items():
            for related in inputs(ours, name, output):
                row["arcs"].append((related, output, arc_delays(ours, name, output, related),
                                    arc_delays(kit, neighbours[0], kit_output, related)))
        found.append(row)
    return found


def drive(library, name, reference="INV_X1", factor=4):
    """Output transitions of a strong cell at factor times the load, over those of the reference
    cell at the load."""
    strong = arc_delays(library, name, "Y", "A", "{edge}_transition", factor * LOAD)
    weak = arc_delays(library, reference, "Y", "A", "{edge}_transition")
    return {edge: strong[edge] / weak[edge] for edge in strong}


def report(ours, kit, names):
    lines = [f"cells against their kit neighbours; delays at {SLEW} ns and {LOAD} pF, the slowest `when` state",
             f"{'cell':<10} {'area':>7} {'kit':>7}  arc        {'rise':>7} {'kit':>7} {'fall':>7} {'kit':>7}"]
    for row in rows(read_library(ours), read_library(kit), names):
        head = f"{row['cell']:<10} {row['area']:>7.2f} {row['kit_area']:>7.2f}"
        if not row["arcs"]:
            lines.append(f"{head}  ({row['kit']})")
        for index, (related, output, mine, theirs) in enumerate(row["arcs"]):
            lines.append(f"{head if index == 0 else ' ' * len(head)}  {related + ' to ' + output:<10} "
                         f"{mine['rise'] * 1e3:>7.1f} {theirs['rise'] * 1e3:>7.1f} "
                         f"{mine['fall'] * 1e3:>7.1f} {theirs['fall'] * 1e3:>7.1f}")
    lines.append("areas in um2, delays in ps")
    library = read_library(ours)
    for name in [name for name in ("INV_X4", "BUF_X4") if name in names]:
        ratio = drive(library, name)
        lines.append(f"{name} transitions at {4 * LOAD:g} pF over INV_X1's at {LOAD} pF: "
                     f"rise {ratio['rise']:.2f}, fall {ratio['fall']:.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cells beside their kit neighbours.")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    try:
        print(report(options.lib, options.kit, options.cells))
    except FigureError as error:
        print(f"cell_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
