import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from block.netlist import NetlistError, yosys_json  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REQUIRED = ["FA_X1", "XOR2_X1", "MUX2_X1", "DFFRN_X1", "TIEHILO"]


def count_cells(netlist, liberty, top):
    """Cell counts by type."""
    data = yosys_json(netlist, liberty, top, "tee -q -o {out} stat -json")
    try:
        counts = data["modules"][f"\\{top}"]["num_cells_by_type"]
    except (KeyError, TypeError) as error:
        raise NetlistError(f"no cell counts for {top} in yosys's stat: {error}")
    if not isinstance(counts, dict) or not all(isinstance(n, int) for n in counts.values()):
        raise NetlistError("yosys's stat gave no whole cell counts")
    return counts


def missing_cells(counts, required):
    return [cell for cell in required if counts.get(cell, 0) < 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the cells of a synthesised netlist and require those that synthesis must produce.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/block/dds_front_synth.v")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib/dds11t_typ_1p20V_25C.lib")
    parser.add_argument("--top", default="dds_front")
    parser.add_argument("--require", nargs="+", default=REQUIRED)
    args = parser.parse_args(argv)
    try:
        counts = count_cells(args.netlist, args.lib, args.top)
    except NetlistError as error:
        print(f"synth_cells: {error}", file=sys.stderr)
        return 1
    for cell in sorted(counts):
        print(f"{cell} {counts[cell]}")
    missing = missing_cells(counts, args.require)
    if missing:
        print(f"synth_cells: FAIL, no {', '.join(missing)} in {args.netlist}", file=sys.stderr)
        return 1
    print(f"synth_cells: PASS, {', '.join(args.require)} present")
    return 0


if __name__ == "__main__":
    sys.exit(main())
