#!/usr/bin/env python3
"""Writes doc/datasheet.md from the build's results: the gate bench, the flop energy bench, the
committed Liberty and LEF and the kit's own. rules/datasheet.py holds the page to the same results."""
import argparse
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flop_figures  # noqa: E402

PAGE = ROOT / "doc/datasheet.md"
GATE_RESULTS = "build/gatebench/gatebench.json"
FLOP_RESULTS = "build/energy/energy.json"
OUR_LIBERTY = "lib/dds11t_typ_1p20V_25C.lib"
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_LIBERTY = f"{KIT}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = f"{KIT}/lef/sg13g2_stdcell.lef"
CONFIG = "signoff/dds11t.toml"
PENDING = "signoff/pending"
TEMPLATE = "tech/template.toml"
KIT_FLOP = "sg13g2_dfrbpq_1"
VDD = 1.2
NONE = "\u2014"
PICTURE_HEIGHT = 80                # pixels, the same scale for every cell

# FLOPS: our cell, the energy bench's configurations, the kit flops that stand beside it
FLOPS = {
    "DFFRN_X1": ("dffrn", "kit_x1", 1),
    "SYNC2RN_X1": ("sync2rn", "kit_x2", 2),
    "RSTSYNC_X1": ("rstsync", "kit_x2_tied", 2),
}
RISING_ONLY = {"RSTSYNC_X1"}      # Q falls only when RN clears it
FILLS = {"FILL1": "sg13g2_fill_1", "FILL2": "sg13g2_fill_2"}
SYNCHRONISERS = (("SYNC2RN_X1", "SYNC2RN_X1, first stage"), (KIT_FLOP, KIT_FLOP))
STUDY_ROWS = {"tau": "request:figure:tau", "t_w": "request:figure:t_w"}

# COLUMNS: key, header
COLUMNS = (("area", "area (um2)"), ("input", "input (fF)"), ("delay_rise", "delay, rise (ps)"),
           ("delay_fall", "delay, fall (ps)"), ("energy_rise", "energy, rise (fJ)"),
           ("energy_fall", "energy, fall (fJ)"), ("energy_cycle", "energy, cycle (fJ)"),
           ("leakage", "leakage, mean (pW)"), ("setup", "setup (ps)"), ("hold", "hold (ps)"))


class SheetError(Exception):
    pass


@dataclass
class Row:
    cell: str
    kit: str                       # the kit neighbour, or none
    arc: str
    figures: dict = field(default_factory=dict)     # column to (ours, kit), either None where it has none


@dataclass
class Sheet:
    rows: list
    states: list                   # (cell, state, ours, kit)
    ring: dict
    runs: dict
    pending: set


# READING
def read_json(root, name, command):
    path = Path(root) / name
    if not path.is_file():
        raise SheetError(f"missing {name}, which `{command}` writes")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SheetError(f"{name} is not JSON ({error.msg}, line {error.lineno})") from None


def lef_sizes(text, source):
    """(width, height) in um of each MACRO's SIZE."""
    sizes = {}
    for name, body in re.findall(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        found = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        if len(found) != 1:
            raise SheetError(f"{source}: MACRO {name} has {len(found)} SIZE lines")
        try:
            sizes[name] = (float(found[0][0]), float(found[0][1]))
        except ValueError:
            raise SheetError(f"{source}: MACRO {name} has SIZE {found[0][0]} BY {found[0][1]}") from None
    return sizes


def our_size(root, cell):
    path = Path(root) / "lef" / f"{cell}.lef"
    if not path.is_file():
        raise SheetError(f"missing lef/{cell}.lef")
    sizes = lef_sizes(path.read_text(), f"lef/{cell}.lef")
    if cell not in sizes:
        raise SheetError(f"lef/{cell}.lef has no MACRO {cell}")
    return sizes[cell]


def kit_sizes(pdk_root):
    path = Path(pdk_root) / KIT_LEF
    if not path.is_file():
        raise SheetError(f"missing the kit's LEF {path}")
    return lef_sizes(path.read_text(), path.name)


def area(size):
    return size[0] * size[1]


def library_cells(root):
    try:
        return list(tomllib.loads((Path(root) / CONFIG).read_text())["library"]["cells"])
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"cannot read the library's cells from {CONFIG} ({error})") from None


def pending_rows(root):
    path = Path(root) / PENDING
    if not path.is_file():
        raise SheetError(f"missing {PENDING}")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def liberty_flop(library, cell, source):
    """Clock-to-Q of each Q edge at 0.0966 ns and 0.0234 pF, and the larger setup and hold of D's two
    edges at 0.0966 ns on both pins, in ps. A cell without D has no setup or hold, and one whose Q only
    rises at CLK no falling clock-to-Q."""
    try:
        group = flop_figures.cell_group(library, cell)
        found = {}
        for edge in ("rise", "fall"):
            if edge == "fall" and cell in RISING_ONLY:
                found["delay_fall"] = None
                continue
            table = flop_figures.timing_table(library, group, "Q", "CLK", "rising_edge", f"cell_{edge}")
            found[f"delay_{edge}"] = flop_figures.lookup(*table, flop_figures.SLEW, flop_figures.LOAD) * 1e3
        pins = [flop_figures.plain(pin.args[0]) for pin in group.get_groups("pin")]
        for kind in ("setup", "hold"):
            if "D" not in pins:
                found[kind] = None
                continue
            values = [flop_figures.lookup(*flop_figures.timing_table(library, group, "D", "CLK", f"{kind}_rising",
                                                                     f"{edge}_constraint"),
                                          flop_figures.SLEW, flop_figures.SLEW) * 1e3 for edge in ("rise", "fall")]
            found[kind] = worst(values)
    except (flop_figures.FigureError, IndexError, ValueError) as error:
        raise SheetError(f"{source}: {cell}: {error}") from None
    return found


def worst(values):
    """The larger of a constraint's values: the one a user must meet."""
    return max(values)


# COLLECTING
def gate_row(cell, entry, our_area, kit_area):
    row = Row(cell, entry["kit_label"], f"{entry['pin']} to {entry['output']}" if entry["pin"] else NONE)
    row.figures["area"] = (our_area, kit_area)
    sides = entry["ours"], entry["kit"]
    if entry["pin"]:
        row.figures["input"] = tuple(side["input_ff"] for side in sides)
        for edge in ("rise", "fall"):
            row.figures[f"delay_{edge}"] = tuple(side["delay_ps"][edge] for side in sides)
        for edge in ("rise", "fall", "cycle"):
            row.figures[f"energy_{edge}"] = tuple(side["energy_fj"][edge] for side in sides)
    row.figures["leakage"] = tuple(side["leakage_mean_pw"] for side in sides)
    return row


def flop_row(cell, flops, ours, kit, our_area, kit_area):
    tag, kit_tag, count = FLOPS[cell]
    mine, theirs = flops["configs"][tag], flops["configs"][kit_tag]
    label = KIT_FLOP if count == 1 else f"{count} x {KIT_FLOP}"
    row = Row(cell, label, "CLK to Q")
    row.figures["area"] = (our_area, kit_area)
    row.figures["input"] = tuple(side["edges"]["clock_rise"] / VDD ** 2 for side in (mine, theirs))
    for edge in ("rise", "fall"):
        row.figures[f"delay_{edge}"] = (ours[f"delay_{edge}"], kit[f"delay_{edge}"] if ours[f"delay_{edge}"] else None)
        row.figures[f"energy_{edge}"] = (mine["edges"][edge], theirs["edges"][edge])
    row.figures["energy_cycle"] = (mine["cycle"]["cycle"], theirs["cycle"]["cycle"])
    row.figures["leakage"] = (mine["leakage_mean_pw"], theirs["leakage_mean_pw"])
    for kind in ("setup", "hold"):
        row.figures[kind] = (ours[kind], kit[kind] if ours[kind] is not None else None)
    return row


def collect(root=ROOT, pdk_root=None):
    root = Path(root)
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    gates = read_json(root, GATE_RESULTS, "make gatebench")
    flops = read_json(root, FLOP_RESULTS, "make energy")
    kit_lef = kit_sizes(pdk_root)
    our_library = flop_figures_library(root / OUR_LIBERTY)
    kit_library = flop_figures_library(pdk_root / KIT_LIBERTY)
    kit_flop = liberty_flop(kit_library, KIT_FLOP, "the kit Liberty")

    def kit_area(cells):
        missing = [cell for cell in cells if cell not in kit_lef]
        if missing:
            raise SheetError(f"the kit's LEF has no MACRO {missing[0]}")
        return sum(area(kit_lef[cell]) for cell in cells)

    rows, states = [], []
    try:
        for cell in library_cells(root):
            our_area = area(our_size(root, cell))
            if cell in gates["cells"]:
                entry = gates["cells"][cell]
                kit_cells = gates["adder_instances"] if cell == "FA_X1" else entry["kit_label"].split(" + ")
                row = gate_row(cell, entry, our_area, kit_area(kit_cells))
                if cell == "FA_X1":
                    row.kit = f"the kit's adder bit ({', '.join(kit_cells)})"
                states += [(cell, state, value, entry["kit"]["leakage_pw"][state])
                           for state, value in entry["ours"]["leakage_pw"].items()]
            elif cell in FLOPS:
                tag, kit_tag, count = FLOPS[cell]
                ours = liberty_flop(our_library, cell, OUR_LIBERTY)
                row = flop_row(cell, flops, ours, kit_flop, our_area, count * kit_area([KIT_FLOP]))
                mine, theirs = flops["configs"][tag]["leakage_pw"], flops["configs"][kit_tag]["leakage_pw"]
                states += [(cell, state, value, theirs[state]) for state, value in mine.items()]
            elif cell in FILLS:
                row = Row(cell, FILLS[cell], NONE, {"area": (our_area, kit_area([FILLS[cell]]))})
            else:
                row = Row(cell, "none", NONE, {"area": (our_area, None)})
            rows.append(row)
        runs = {"gate bench": gates["run"], "flop energy bench": flops["run"]}
    except (KeyError, TypeError) as error:
        raise SheetError(f"the results lack {error} ({GATE_RESULTS}, {FLOP_RESULTS})") from None
    return Sheet(rows, states, ring_figures(root, rows, kit_lef), runs, pending_rows(root))


def flop_figures_library(path):
    try:
        return flop_figures.read_library(path)
    except flop_figures.FigureError as error:
        raise SheetError(str(error)) from None


def ring_figures(root, rows, kit_lef):
    try:
        template = tomllib.loads((Path(root) / TEMPLATE).read_text())
        height = template["site"]["height"]
        clearance = template["devices"]["activ_x_min"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"cannot read the site height and device clearance from {TEMPLATE} ({error})") from None
    kit_height = kit_lef["sg13g2_inv_1"][1]
    paired = [row for row in rows if row.figures["area"][1]]
    ours = sum(row.figures["area"][0] for row in paired)
    kit = sum(row.figures["area"][1] for row in paired)
    return {"height": height, "kit_height": kit_height, "clearance": clearance, "cells": len(paired),
            "ours": ours, "kit": kit}


# WRITING
def figure(value):
    if value is None:
        return NONE
    if not math.isfinite(value):
        raise SheetError(f"{value} is not a finite figure")
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


def ratio(ours, kit):
    if ours is None or kit is None or ours <= 0 or kit <= 0:
        return None
    return ours / kit


def triple(pair):
    ours, kit = pair
    if kit is None:
        return figure(ours)
    return f"{figure(ours)} / {figure(kit)} / {figure(ratio(ours, kit))}"


def table(headers, rows):
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def run_line(run):
    count = run["count"]
    return f"{run['decks']} decks, {count['runs']} runs, {count['iterations']} iterations, {run['ngspice']}"


def render(sheet):
    ring = sheet.ring
    height_ratio = ring["height"] / ring["kit_height"]
    area_ratio = ring["ours"] / ring["kit"]
    gates = sheet.runs["gate bench"]
    lines = [
        "# dds11t datasheet",
        "",
        "<!-- Generated by doc/datasheet_page.py (make datasheet) from the build's results. Do not edit. -->",
        "",
        f"dds11t is an 11-track library for IHP SG13G2 at {VDD:g} V. Every figure below is at typ_1p20V_25C, "
        "and each cell stands beside its nearest cell of sg13g2_stdcell, extracted by `signoff extract` and "
        "driven by the same deck. Each figure cell reads ours / kit / ratio of ours to the kit's. A figure "
        f"without a kit figure stands alone, and {NONE} marks a figure that the cell does not have.",
        "",
        "## Cells beside the kit",
        "",
    ]
    headers = ["picture", "cell", "kit neighbour", "arc"] + [header for _, header in COLUMNS]
    body = []
    for row in sheet.rows:
        cells = [f'<img src="cells/{row.cell}.svg" alt="{row.cell}" height="{PICTURE_HEIGHT}">', row.cell, row.kit,
                 row.arc]
        cells += [triple(row.figures[key]) if key in row.figures else NONE for key, _ in COLUMNS]
        body.append(cells)
    lines += table(headers, body)
    lines += [
        "",
        "The columns and the runs that made them:",
        "",
        "- **area** is the SIZE of each cell's LEF, lef/CELL.lef and the kit's sg13g2_stdcell.lef, summed over "
        "the kit cells that stand together (run: LEF).",
        f"- **input** is the capacitance of the arc's input. For a gate it is the charge that the pin's source "
        f"gives on its rising edge and takes back on its falling edge over VDD, the mean of the two, at "
        f"{gates['slew_ns']} ns and {gates['load_pf']} pF (run: gate bench). For a flop it is CLK's, the CLK "
        "source's charge on a rising edge over VDD with D held high (run: flop energy bench).",
        f"- **delay** runs from 50% of the input to 50% of the output for each output edge. For a gate it is "
        f"simulated at {gates['slew_ns']} ns input slew (20% to 80%) and {gates['load_pf']} pF (run: gate bench). "
        "For a flop it is clock-to-Q from the Liberty at the same point, ours from "
        f"{OUR_LIBERTY} and the kit's from its typical Liberty (run: Liberty).",
        "- **energy** of a gate is Liberty's for each output edge at the same point: the supply's, less the "
        "load's C V^2 where the output rises, less leakage over the window, with no source charge (run: gate "
        "bench). Only the arc's output is loaded, so FA_X1's S and the adder bit's s are open. A falling edge alone can return charge, so the cycle is the figure to compare. Energy of a flop "
        "is the flop energy bench's at 500 MHz with 5 fF on Q: each CLK edge with D held high, the rising one "
        "with the CLK source's charge, and the cycle with D changing every other cycle and the CLK and D "
        "sources' charge on their rising edges (run: flop energy bench).",
        "- **leakage** is the mean over the input states of the power that the supply and the inputs held high "
        "deliver, at the operating point for a gate (run: gate bench) and with CLK low for a flop (run: flop "
        "energy bench). The states follow below.",
        "- **setup** and **hold** of D at CLK's rising edge are the larger of D's two edges, from the Liberty "
        f"at {flop_figures.SLEW} ns on both pins (run: Liberty).",
        "",
        "## Runs",
        "",
    ]
    lines += table(["run", "command", "what it read or ran"], [
        ["gate bench", "`make gatebench`", f"benches/gate_bench.py, {run_line(gates)}"],
        ["flop energy bench", "`make energy`",
         f"benches/energy.py, {run_line(sheet.runs['flop energy bench'])}"],
        ["Liberty", "`make lib`", f"{OUR_LIBERTY} and the kit's sg13g2_stdcell_typ_1p20V_25C.lib"],
        ["LEF", "`make lef`", "lef/CELL.lef and the kit's sg13g2_stdcell.lef"],
    ])
    lines += [
        "",
        "## What the ring costs",
        "",
        f"Every cell carries its substrate-tap ring, which sets the row at 11 tracks, {figure(ring['height'])} um "
        f"against the kit's {figure(ring['kit_height'])} um, {figure(height_ratio)} times as high. Device Activ "
        f"keeps {figure(ring['clearance'])} um from each side of the cell, clear of the ring's legs, so the "
        f"smallest cells are one site wider than the kit's. Over the {ring['cells']} cells with a kit "
        f"neighbour, ours take {figure(ring['ours'])} um2 against the kit's {figure(ring['kit'])} um2, "
        f"{figure(area_ratio)} times as much, of which the height gives {figure(height_ratio)} and the width "
        f"{figure(area_ratio / height_ratio)}.",
        "",
        "## Synchronisers",
        "",
        "tau is the regeneration time constant of the first stage and T_W its metastability window, both from "
        "the synchroniser study. The study does not exist yet, so neither figure is measured.",
        "",
    ]
    study = []
    for cell, label in SYNCHRONISERS:
        study.append([label] + [f"not measured yet, {row}" for row in STUDY_ROWS.values()])
    lines += table(["cell", "tau (ps)", "T_W (s)"], study)
    lines += [
        "",
        "## Leakage by state",
        "",
        "Leakage in pW in each input state, gates at the operating point (run: gate bench), flops with CLK low "
        "and the state of D, Q and RN (run: flop energy bench).",
        "",
    ]
    lines += table(["cell", "state", "ours (pW)", "kit (pW)", "ratio"],
                   [[cell, f"`{state}`", figure(ours), figure(kit), figure(ratio(ours, kit))]
                    for cell, state, ours, kit in sheet.states])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.md from the build's results.")
    parser.add_argument("-o", "--out", default=str(PAGE))
    options = parser.parse_args(argv)
    try:
        text = render(collect())
    except SheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"datasheet: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
