import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from char import characterise, cost, sequential
from char.spice import PDK, CharError, counted, pdk_root, ramp, read_counts, spiceinit, transistors

TRIALS = 40
REPEATS = 3                        # sessions of each kind, of which the least CPU counts
SLEW = 0.3294                      # ns, of the clock-arc deck
SPLIT = ("Subckt and Param expansion time", "Netlist parsing time", "Transient analysis time")
MARK = "dds11t split"
TABLES = {"DFFRN_X1": "setup_rising", "SYNC2RN_X1": "setup_rising", "RSTSYNC_X1": "recovery_rising"}


def split(text):
    """ngspice's time split of each `rusage all` between split marks, in order, and the text without them."""
    blocks = re.findall(rf"^{MARK}\n(.*?)^{MARK} end\n", text, re.M | re.S)
    found = []
    for block in blocks:
        values = {}
        for name in SPLIT:
            value = re.findall(rf"^{re.escape(name)} = ([-+.\deE]+)\s*$", block, re.M)
            if len(value) != 1:
                raise CharError(f"ngspice's time split has no single {name}")
            values[name] = float(value[0])
        found.append(values)
    if not found:
        raise CharError("ngspice printed no time split")
    return found, re.sub(rf"^{MARK}\n.*?^{MARK} end\n", "", text, flags=re.M | re.S)


def session(folder, deck, runs, reset):
    """CPU seconds and output of the runs in one ngspice, with or without a reset before each. Each
    run prints ngspice's time split after it."""
    commands = ["set num_threads=1"]
    for before, analysis, after in runs:
        commands += (["reset"] if reset else []) + before + counted(analysis) + after
        commands += [f"echo {MARK}", "rusage all", f"echo {MARK} end", "destroy all"]
    commands.append("quit")
    environment = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run([shutil.which("ngspice"), "-p", f"{deck.name}.sp"], input="\n".join(commands) + "\n",
                         cwd=folder, env=environment, capture_output=True, text=True)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode:
        raise CharError(f"{deck.label}: ngspice exited with {run.returncode}")
    return end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime, run.stdout


def measure(folder, deck, runs, devices, reset):
    """One row: the least CPU of REPEATS sessions, loads, iterations, count and ngspice's split. After a
    reset ngspice's times start again, and without one the transient time adds up over the runs, so the
    sum of the first and the last value of the second are the runs' transient time. The expansion and
    parsing printed after a run is that of the last load."""
    seconds, text = min(session(folder, deck, runs, reset) for _ in range(REPEATS))
    times, rest = split(text)
    counts = read_counts(rest, deck.label)
    if len(counts) != len(runs) or len(times) != len(runs):
        raise CharError(f"{deck.label}: {len(counts)} counted runs and {len(times)} time splits for {len(runs)} runs")
    transient = sum(entry[SPLIT[2]] for entry in times) if reset else times[-1][SPLIT[2]]
    loads = times if reset else times[:1]
    expansion = sum(entry[SPLIT[0]] + entry[SPLIT[1]] for entry in loads)
    iterations = sum(run[0] for run in counts)
    load_count = 1 + (len(runs) if reset else 0)
    return {"seconds": seconds, "loads": load_count, "iterations": iterations, "transient": transient,
            "expansion": expansion, "cost": devices * (iterations + cost.LOAD_COST * load_count), "runs": len(runs)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.split")
    parser.add_argument("--netlists", type=Path, default=characterise.NETLIST_DIR)
    options = parser.parse_args(argv)
    table = characterise.load_cells_table(characterise.CELLS_FILE)
    corner = characterise.CORNERS["typ_1p20V_25C"]
    print("| runs of | runs | reset | CPU (s) | expansion and parsing (s) | transient (s) | iterations | count |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    try:
        for name, kind in TABLES.items():
            cell, text = characterise.load_cell(name, table, options.netlists, characterise.LEF_DIR)
            devices = transistors(text, name)
            folder = Path(tempfile.mkdtemp())
            shutil.copy(spiceinit(), folder / ".spiceinit")
            (folder / f"{name}.spice").write_text(text)
            arc = sequential.clock_arc_deck(cell, corner, SLEW, characterise.LOADS)
            check = next(check for check in sequential.checks(cell) if check.type == kind)
            trial = sequential.trial_deck(cell, corner, check)
            cases = [(arc, [arc.sweep(load, 1, None)[:3] for load in arc.loads] * (TRIALS // len(arc.loads))),
                     (trial, [trial.sweep({"offset": 0.05 + 0.001 * index, "rc": ramp(0.51636),
                                           "rr": ramp(0.51636), "window": 0.5})
                              for index in range(TRIALS)])]
            for deck, runs in cases:
                (folder / f"{deck.name}.sp").write_text(deck.text)
                rows = [measure(folder, deck, runs, devices, reset) for reset in (True, False)]
                for row, reset in zip(rows, (True, False)):
                    print(f"| {deck.label} | {row['runs']} | {'each run' if reset else 'none'} | "
                          f"{row['seconds']:.2f} | {row['expansion']:.3f} | {row['transient']:.3f} | "
                          f"{row['iterations']} | {row['cost']} |")
                moves = (rows[1]["cost"] / rows[0]["cost"], rows[1]["seconds"] / rows[0]["seconds"])
                print(f"| {deck.label} | | count and CPU without resets | {moves[1]:.3f} of CPU | | | | "
                      f"{moves[0]:.3f} of count, {moves[0] / moves[1]:.3f} of the CPU's factor |")
    except CharError as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
