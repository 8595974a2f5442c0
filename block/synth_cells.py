#!/usr/bin/env python3
"""Count the cells of a synthesised netlist and require the ones that synthesis must produce."""
import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REQUIRED = ["FA_X1", "XOR2_X1", "MUX2_X1", "DFFRN_X1", "TIEHILO"]


class CountError(Exception):
    pass


def count_cells(netlist, liberty, top):
    """Cell counts by type. Yosys reads only our Liberty, so a cell from anywhere else stops hierarchy -check."""
    for path in (netlist, liberty):
        if not Path(path).is_file():
            raise CountError(f"missing file: {path}")
    with tempfile.TemporaryDirectory(prefix="synth_cells_") as work:
        stat = Path(work) / "stat.json"
        script = (f"read_liberty -lib {liberty}; read_verilog {netlist}; hierarchy -check -top {top}; "
                  f"tee -q -o {stat} stat -json")
        try:
            run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=120,
                                 env={**os.environ, "TMPDIR": "/tmp"})
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CountError(f"yosys did not run: {error}")
        if run.returncode != 0:
            lines = (run.stdout + run.stderr).strip().splitlines()
            raise CountError(f"yosys failed on {netlist}: {lines[-1] if lines else 'no output'}")
        try:
            module = json.loads(stat.read_text())["modules"][f"\\{top}"]
            counts = module["num_cells_by_type"]
        except (OSError, ValueError, KeyError) as error:
            raise CountError(f"no cell counts for {top} in yosys's stat: {error}")
    if not isinstance(counts, dict) or not all(isinstance(n, int) for n in counts.values()):
        raise CountError("yosys's stat gave no whole cell counts")
    return counts


def missing_cells(counts, required):
    return [cell for cell in required if counts.get(cell, 0) < 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/block/dds_front_synth.v")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib/dds11t_typ_1p20V_25C.lib")
    parser.add_argument("--top", default="dds_front")
    parser.add_argument("--require", nargs="+", default=REQUIRED)
    args = parser.parse_args(argv)
    try:
        counts = count_cells(args.netlist, args.lib, args.top)
    except CountError as error:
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
