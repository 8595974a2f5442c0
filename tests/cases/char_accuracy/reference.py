import argparse
import importlib
import json
import os
import sys
from pathlib import Path

# SAMPLE
CELLS = ("XOR2_X1", "FA_X1", "DFFRN_X1", "SYNC2RN_X1", "RSTSYNC_X1", "NAND2_X1", "MUX2_X1", "INV_X1", "INV_X4",
         "BUF_X4")
TABLES = {"DFFRN_X1": ("setup_rising", "D", "rise"), "SYNC2RN_X1": ("hold_rising", "D", "fall"),
          "RSTSYNC_X1": ("recovery_rising", "RN", "rise")}
FINER = 4


def one_table(checks):
    """The sample's constraint table of each flop in place of all of them."""
    def chosen(cell):
        kind, pin, edge = TABLES[cell.name]
        return [check for check in checks(cell) if (check.type, check.pin, check.edge) == (kind, pin, edge)]
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[3],
                        help="tree whose characteriser runs the sample")
    parser.add_argument("--netlists", type=Path, required=True, help="folder of the extracted CELL.spice")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    options = parser.parse_args(argv)
    sys.path.insert(0, str(options.root.resolve()))
    characterise = importlib.import_module("char.characterise")
    sequential = importlib.import_module("char.sequential")

    # The step limit a quarter as long, and none taken from a measured edge where the tree has that.
    characterise.STEPS_PER_EDGE *= FINER
    sequential.STEPS_PER_EDGE *= FINER
    sequential.CONSTRAINT_STEP /= FINER
    for module in (characterise, sequential):
        if hasattr(module, "output_edge"):
            module.output_edge = lambda previous: 0.0
    sequential.checks = one_table(sequential.checks)

    results = characterise.characterise(CELLS, options.corner, options.jobs, options.run_dir,
                                        characterise.SLEWS[-3:], characterise.LOADS[-2:],
                                        netlist_dir=options.netlists, lef_dir=options.root / "lef")
    results["generated"] = f"by tests/cases/char_accuracy/reference.py with the characteriser of {options.root}"
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
