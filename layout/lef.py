import argparse
import math
import sys
import tomllib
from pathlib import Path

import gdstk

from layout.layers import (ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN,
                           METAL2_TEXT, NSD, NWELL, PR_BOUNDARY, PSD, VIA1)

REPOSITORY = Path(__file__).resolve().parents[1]
TEMPLATE = REPOSITORY / "tech" / "template.toml"

GRID = 5  # nm, the kit's manufacturing grid

# Routing layers: LEF name, drawing, pin and text layer
PIN_LAYERS = (
    ("Metal1", METAL1, METAL1_PIN, METAL1_TEXT),
    ("Metal2", METAL2, METAL2_PIN, METAL2_TEXT),
)
OBS_LAYERS = (
    ("Metal1", METAL1),
    ("Via1", VIA1),
    ("Metal2", METAL2),
)

# Layers below Metal1 need no abstract; anything else stops the writer
KNOWN_LAYERS = {ACTIV, GATPOLY, CONT, NSD, PSD, NWELL, PR_BOUNDARY, METAL1, METAL1_PIN, METAL1_TEXT,
                VIA1, METAL2, METAL2_PIN, METAL2_TEXT}

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
CLASSES = (
    "CORE",
    "CORE FEEDTHRU",
    "CORE TIEHIGH",
    "CORE TIELOW",
    "CORE SPACER",
    "CORE ANTENNACELL",
    "CORE WELLTAP",
)

HEADER = ('VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;')


class LefError(Exception):
    pass


# NUMBERS

def to_grid(value, what):
    """Return a length in um as an integer number of nm, on the 5 nm grid."""
    nm = value * 1000.0
    steps = round(nm / GRID)
    if not math.isclose(nm, steps * GRID, abs_tol=1e-3):
        raise LefError(f"{what} is off the {GRID} nm grid")
    return steps * GRID


def um(nm):
    sign = "-" if nm < 0 else ""
    return f"{sign}{abs(nm) // 1000}.{abs(nm) % 1000:03d}"


# RECTILINEAR GEOMETRY
#
# Polygons are lists of integer nm vertices. An area is cut into horizontal
# slabs at every vertex y, and equal x intervals of consecutive slabs are joined,
# so the rectangles never overlap and their areas add up to the polygons' area.

def polygon_points(polygon, what):
    points = []
    for x, y in polygon.points:
        where = f"{what}: vertex {x:.6g} {y:.6g}"
        points.append((to_grid(x, where), to_grid(y, where)))
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        if x0 != x1 and y0 != y1:
            raise LefError(f"{what}: polygon edge ({um(x0)}, {um(y0)}) to ({um(x1)}, {um(y1)}) "
                           "is not horizontal or vertical")
    return points


def union_intervals(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(interval) for interval in merged]


def subtract_intervals(intervals, holes):
    result = []
    for low, high in intervals:
        for hole_low, hole_high in holes:
            if hole_high <= low or hole_low >= high:
                continue
            if hole_low > low:
                result.append((low, hole_low))
            low = max(low, hole_high)
            if low >= high:
                break
        if low < high:
            result.append((low, high))
    return result


def slab_intervals(polygons, y0, y1):
    """Union of the polygons' x intervals between y0 and y1, even-odd within a polygon."""
    intervals = []
    for points in polygons:
        crossings = sorted(
            xa for (xa, ya), (xb, yb) in zip(points, points[1:] + points[:1])
            if xa == xb and min(ya, yb) <= y0 and max(ya, yb) >= y1
        )
        intervals.extend(zip(crossings[0::2], crossings[1::2]))
    return union_intervals(interval for interval in intervals if interval[0] < interval[1])


def rectangles(polygons, holes=()):
    """Disjoint rectangles (x0, y0, x1, y1) covering the polygons less the holes."""
    ys = sorted({y for points in list(polygons) + list(holes) for _, y in points})
    found = []
    open_since = {}
    for y0, y1 in zip(ys, ys[1:]):
        current = subtract_intervals(slab_intervals(polygons, y0, y1), slab_intervals(holes, y0, y1))
        for interval in list(open_since):
            if interval not in current:
                found.append((interval[0], open_since.pop(interval), interval[1], y0))
        for interval in current:
            open_since.setdefault(interval, y0)
    if ys:
        for interval, start in open_since.items():
            found.append((interval[0], start, interval[1], ys[-1]))
    return sorted(found, key=lambda r: (r[1], r[0], r[3], r[2]))


def touching(a, b):
    x_overlap = min(a[2], b[2]) - max(a[0], b[0])
    y_overlap = min(a[3], b[3]) - max(a[1], b[1])
    return (x_overlap > 0 and y_overlap >= 0) or (y_overlap > 0 and x_overlap >= 0)


class Nets:
    """Union-find over rectangles, kept by conductor; rectangles of one conductor
    that touch are joined as they are added."""

    def __init__(self):
        self.parent = []
        self.nodes = {}

    def add(self, conductor, rects):
        first = len(self.parent)
        self.parent.extend(range(first, first + len(rects)))
        nodes = list(zip(rects, range(first, first + len(rects))))
        self.nodes[conductor] = nodes
        for n, (a, i) in enumerate(nodes):
            for b, j in nodes[n + 1:]:
                if touching(a, b):
                    self.join(i, j)

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, i, j):
        self.parent[self.root(i)] = self.root(j)

    def joined_by(self, cuts, lower, upper):
        """Join each cut's conductor below to its conductor above, where it has both."""
        for cut in cuts:
            below = [index for rect, index in self.nodes[lower] if overlap_area(rect, cut)]
            above = [index for rect, index in self.nodes[upper] if overlap_area(rect, cut)]
            for index in below[1:] + above:
                self.join(below[0] if below else above[0], index)


def connected_groups(rects):
    nets = Nets()
    nets.add("rects", rects)
    groups = {}
    for rect, index in nets.nodes["rects"]:
        groups.setdefault(nets.root(index), []).append(rect)
    return list(groups.values())


def contains(rect, point):
    return rect[0] <= point[0] <= rect[2] and rect[1] <= point[1] <= rect[3]


def overlap_area(a, b):
    """Area that two rectangles share; zero for rectangles that only touch."""
    width = min(a[2], b[2]) - max(a[0], b[0])
    height = min(a[3], b[3]) - max(a[1], b[1])
    return width * height if width > 0 and height > 0 else 0


def rect_area(rect):
    return (rect[2] - rect[0]) * (rect[3] - rect[1])


# INPUTS

def read_template(path):
    try:
        with open(path, "rb") as stream:
            template = tomllib.load(stream)
        site = template["site"]
        return {
            "name": site["name"],
            "width": to_grid(site["width"], f"{path}: site width"),
            "height": to_grid(site["height"], f"{path}: site height"),
            "symmetry": site["symmetry"].split(),
        }
    except OSError as error:
        raise LefError(f"cannot read template {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, AttributeError) as error:
        raise LefError(f"{path}: no usable [site] table ({error})") from None


def read_cdl(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LefError(f"cannot read CDL {path}: {error.strerror}") from None

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = None
    directions = {}
    pininfo_seen = False
    names = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT" and len(words) > 1:
            names.append(words[1])
            if words[1] == cell:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if ports is None or keyword == ".ENDS":
            if keyword == ".ENDS" and ports is not None:
                break
            continue
        if keyword == "*.PININFO":
            pininfo_seen = True
            for entry in words[1:]:
                net, _, letter = entry.rpartition(":")
                if not net or letter.upper() not in DIRECTIONS:
                    raise LefError(f"{path}: cannot read PININFO entry '{entry}' (want NET:I, NET:O or NET:B)")
                directions[net] = DIRECTIONS[letter.upper()]

    if ports is None:
        found = ", ".join(names) or "none"
        raise LefError(f"{path}: no .SUBCKT {cell} (subcircuits found: {found})")
    if not pininfo_seen:
        raise LefError(f"{path}: .SUBCKT {cell} has no *.PININFO line")
    if len(set(ports)) != len(ports):
        raise LefError(f"{path}: .SUBCKT {cell} lists a port twice")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"{path}: no PININFO direction for port(s) {', '.join(missing)}")
    extra = sorted(set(directions) - set(ports))
    if extra:
        raise LefError(f"{path}: PININFO names {', '.join(extra)}, not ports of {cell}")
    return ports, directions


def read_gds(path):
    if not Path(path).is_file():
        raise LefError(f"GDS {path} does not exist")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise LefError(f"cannot read GDS {path}: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        found = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LefError(f"{path}: want one top cell, found {found}")
    return tops[0]


def shapes(cell, layer, what):
    return [polygon_points(polygon, what)
            for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def boundary(cell, path):
    polygons = shapes(cell, PR_BOUNDARY, f"{path}: prBoundary")
    if not polygons:
        raise LefError(f"{path}: cell {cell.name} has no prBoundary ({PR_BOUNDARY[0]}/{PR_BOUNDARY[1]})")
    if len(polygons) > 1:
        raise LefError(f"{path}: cell {cell.name} has {len(polygons)} prBoundary shapes, want one")
    rects = rectangles(polygons)
    if len(rects) != 1 or rects[0][:2] != (0, 0):
        raise LefError(f"{path}: prBoundary of {cell.name} must be a rectangle with its lower left corner at 0 0")
    return rects[0][2], rects[0][3]


def pin_shapes(cell, layer, path):
    """Rectangles of every labelled pin net on one routing layer, by net."""
    layer_name, drawing, pin, text = layer
    what = f"{path}: {layer_name}"
    pin_polygons = shapes(cell, pin, what)
    if rectangles(pin_polygons, shapes(cell, drawing, what)):
        raise LefError(f"{what}: pin shapes ({pin[0]}/{pin[1]}) reach outside "
                       f"the drawn metal ({drawing[0]}/{drawing[1]})")

    groups = connected_groups(rectangles(pin_polygons))
    nets = [set() for _ in groups]
    for label in cell.get_labels(depth=0):
        if (label.layer, label.texttype) != text:
            continue
        where = f"{what}: label {label.text}"
        point = (to_grid(label.origin[0], where), to_grid(label.origin[1], where))
        inside = [index for index, group in enumerate(groups) if any(contains(r, point) for r in group)]
        if not inside:
            raise LefError(f"{what}: label {label.text} at {um(point[0])} {um(point[1])} "
                           f"is outside every pin shape ({pin[0]}/{pin[1]})")
        for index in inside:
            nets[index].add(label.text)

    pins = {}
    for group, names in zip(groups, nets):
        where = "pin shape {} {} {} {}".format(*map(um, bounding_box(group)))
        if not names:
            raise LefError(f"{what}: {where} has no label ({text[0]}/{text[1]})")
        if len(names) > 1:
            raise LefError(f"{what}: {where} carries labels {', '.join(sorted(names))}")
        pins.setdefault(names.pop(), []).extend(group)
    return pins


def rect_points(rect):
    x0, y0, x1, y1 = rect
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def bounding_box(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def pins_and_obstructions(cell, path):
    """Each pin's port holds all metal joined to its pin shapes on that layer, as
    Magic's lef write gives it; OBS keeps the metal of no pin and every via."""
    pins, found = {}, {}
    for layer in PIN_LAYERS:
        layer_name, drawing = layer[0], layer[1]
        pin_rects = pin_shapes(cell, layer, path)
        for piece in connected_groups(rectangles(shapes(cell, drawing, f"{path}: {layer_name}"))):
            names = sorted(name for name, rects in pin_rects.items()
                           if any(touching(a, b) for a in rects for b in piece))
            if len(names) > 1:
                where = "{} {} {} {}".format(*map(um, bounding_box(piece)))
                raise LefError(f"{path}: {layer_name} at {where} joins pins {' and '.join(names)}")
            rects = rectangles([rect_points(rect) for rect in piece])
            if names:
                pins.setdefault(names[0], {}).setdefault(layer_name, []).extend(rects)
            else:
                found.setdefault(layer_name, []).extend(rects)

    routing = {layer[0] for layer in PIN_LAYERS}
    for layer_name, drawing in OBS_LAYERS:
        if layer_name not in routing:
            rects = rectangles(shapes(cell, drawing, f"{path}: {layer_name}"))
            if rects:
                found[layer_name] = rects
    return pins, found


# ANTENNA AREAS
#
# The conductors of the drawn layout are Metal1, Metal2, GatPoly and the
# diffusion (Activ less GatPoly). Cont joins Metal1 to the GatPoly or the
# diffusion under it, Via1 joins Metal1 to Metal2, and shapes of one conductor
# that touch are joined. A gate is GatPoly over Activ; its area counts for the
# net of its GatPoly.

def antenna_areas(cell, path, pins, ports):
    """Gate and diffusion area in nm2 on the net of each signal pin, keyed by port."""
    def rects_of(layer, name):
        return rectangles(shapes(cell, layer, f"{path}: {name}"))

    activ = shapes(cell, ACTIV, f"{path}: Activ")
    poly = shapes(cell, GATPOLY, f"{path}: GatPoly")
    nets = Nets()
    nets.add("Metal1", rects_of(METAL1, "Metal1"))
    nets.add("Metal2", rects_of(METAL2, "Metal2"))
    nets.add("GatPoly", rectangles(poly))
    nets.add("diffusion", rectangles(activ, poly))
    contacts = rects_of(CONT, "Cont")
    nets.joined_by(contacts, "GatPoly", "Metal1")
    # A Cont that overlaps GatPoly is taken as a poly contact only
    beside_poly = [cut for cut in contacts
                   if not any(overlap_area(rect, cut) for rect, _ in nets.nodes["GatPoly"])]
    nets.joined_by(beside_poly, "diffusion", "Metal1")
    nets.joined_by(rects_of(VIA1, "Via1"), "Metal1", "Metal2")

    def roots(port):
        return {nets.root(index) for layer_name, pin_rects in pins[port].items()
                for rect, index in nets.nodes[layer_name]
                if any(overlap_area(rect, pin_rect) for pin_rect in pin_rects)}

    owner = {}
    for port in ports:
        found = roots(port)
        if port not in SUPPLY_USE and len(found) != 1:
            raise LefError(f"{path}: pin {port} of {cell.name} lies on {len(found)} unconnected pieces "
                           "of the drawn layout")
        for root in found:
            owner.setdefault(root, []).append(port)

    actives = rectangles(activ)
    areas = {}
    for root, names in owner.items():
        names = sorted(set(names))
        if len(names) > 1:
            raise LefError(f"{path}: the drawn layout of {cell.name} joins pins {' and '.join(names)} "
                           "through Cont, GatPoly, diffusion or Via1")
        if names[0] in SUPPLY_USE:
            continue
        gate = sum(overlap_area(poly_rect, active)
                   for poly_rect, index in nets.nodes["GatPoly"] if nets.root(index) == root
                   for active in actives)
        diffusion = sum(rect_area(rect) for rect, index in nets.nodes["diffusion"] if nets.root(index) == root)
        if not gate and not diffusion:
            raise LefError(f"{path}: pin {names[0]} of {cell.name} reaches neither a transistor gate "
                           "(GatPoly over Activ) nor diffusion (Activ less GatPoly, by Cont)")
        areas[names[0]] = {"gate": gate, "diffusion": diffusion}
    return areas


def area_um2(nm2):
    """An area in nm2 as um2, exact, with no trailing zeros beyond the first decimal."""
    whole, part = divmod(nm2, 1_000_000)
    return f"{whole}.{(f'{part:06d}'.rstrip('0') or '0')}"


def antenna_lines(area):
    """The kit LEF's form: diffusion first, then the model and the gate area under it."""
    lines = []
    if area["diffusion"]:
        lines.append(f"    ANTENNADIFFAREA {area_um2(area['diffusion'])} LAYER Metal1 ;")
    lines.append("    ANTENNAMODEL OXIDE1 ;")
    if area["gate"]:
        lines.append(f"      ANTENNAGATEAREA {area_um2(area['gate'])} LAYER Metal1 ;")
    return lines


# LEF TEXT

def source_name(path):
    """Path of an input for the header line, the same from any working directory."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(REPOSITORY))
    except ValueError:
        return path.name


def layer_lines(by_layer, indent):
    lines = []
    for layer_name, *_ in OBS_LAYERS:
        if layer_name not in by_layer:
            continue
        lines.append(f"{indent}LAYER {layer_name} ;")
        for x0, y0, x1, y1 in sorted(by_layer[layer_name], key=lambda r: (r[1], r[0], r[3], r[2])):
            lines.append(f"{indent}  RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;")
    return lines


def macro_lef(gds_path, cdl_path, cell_class, template):
    cell = read_gds(gds_path)
    name = cell.name
    unknown = sorted({(p.layer, p.datatype) for p in cell.get_polygons()} - KNOWN_LAYERS)
    if unknown:
        listed = ", ".join(f"{layer}/{datatype}" for layer, datatype in unknown)
        raise LefError(f"{gds_path}: shapes on layers the writer does not abstract: {listed}")
    ports, directions = read_cdl(cdl_path, name)
    width, height = boundary(cell, gds_path)
    if width % template["width"] or height != template["height"]:
        raise LefError(f"{gds_path}: cell {name} is {um(width)} by {um(height)}, not a whole number of "
                       f"{template['name']} sites of {um(template['width'])} by {um(template['height'])}")

    pins, obs = pins_and_obstructions(cell, gds_path)
    unknown = sorted(set(pins) - set(ports))
    if unknown:
        raise LefError(f"{gds_path}: labelled pin(s) {', '.join(unknown)} are not ports of {name} in {cdl_path}")
    missing = [port for port in ports if port not in pins]
    if missing:
        raise LefError(f"{gds_path}: port(s) {', '.join(missing)} of {cdl_path} have no pin in the layout")

    areas = antenna_areas(cell, gds_path, pins, ports)

    lines = [
        f"# Generated by layout/lef.py from {source_name(gds_path)} and {source_name(cdl_path)}; do not edit",
        *HEADER,
        "",
        f"MACRO {name}",
        f"  CLASS {cell_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template['name']} ;",
    ]
    for port in ports:
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {directions[port]} ;",
            f"    USE {SUPPLY_USE.get(port, 'SIGNAL')} ;",
        ]
        if port in SUPPLY_USE:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += antenna_lines(areas[port])
        lines += ["    PORT", *layer_lines(pins[port], "      "), "    END", f"  END {port}"]

    if obs:
        lines += ["  OBS", *layer_lines(obs, "    "), "  END"]
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def site_lef(template, template_path):
    for word in template["symmetry"]:
        if word not in ("X", "Y", "R90"):
            raise LefError(f"{template_path}: site symmetry '{word}' is not X, Y or R90")
    name = template["name"]
    lines = [
        f"# Generated by layout/lef.py from {source_name(template_path)}; do not edit",
        *HEADER,
        "",
        f"SITE {name}",
        "  CLASS CORE ;",
        f"  SYMMETRY {' '.join(template['symmetry'])} ;",
        f"  SIZE {um(template['width'])} BY {um(template['height'])} ;",
        f"END {name}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def write_output(text, path):
    """Write text to a file, making its folder, or to standard output when path is None."""
    if path:
        output = Path(path)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    else:
        sys.stdout.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF of one cell from its GDS and CDL, or the site LEF.")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--gds", help="GDS of the cell, one top cell")
    mode.add_argument("--site", action="store_true", help="write the site LEF instead of a cell")
    parser.add_argument("--cdl", help="CDL of the cell, with its *.PININFO line")
    parser.add_argument("--class", dest="cell_class", nargs="+", default=["CORE"], metavar="CLASS",
                        help="macro class, e.g. CORE, CORE WELLTAP, CORE SPACER")
    parser.add_argument("--template", default=str(TEMPLATE), help="template TOML with the [site] table")
    parser.add_argument("-o", "--output", help="LEF to write; standard output if left out")
    args = parser.parse_args(argv)

    cell_class = " ".join(" ".join(args.cell_class).split())
    if cell_class not in CLASSES:
        parser.error(f"--class {cell_class}: want one of {', '.join(CLASSES)}")
    if args.gds and not args.cdl:
        parser.error("--gds needs --cdl")

    try:
        template = read_template(args.template)
        if args.site:
            text = site_lef(template, args.template)
        else:
            text = macro_lef(args.gds, args.cdl, cell_class, template)
    except LefError as error:
        print(f"lef.py: error: {error}", file=sys.stderr)
        return 1

    write_output(text, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
