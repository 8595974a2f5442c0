import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk

from layout import layers

SCALE = 60  # pixels per um, about 300 px for the cell height
PAD = "5%"
OPACITY = "0.5"
HOLLOW = "I1"  # KLayout's dither pattern for an outline with no fill

# Wells and implants go under the devices. The kit's file lists them after Activ and GatPoly.
BENEATH = (layers.NWELL, layers.PSD, layers.NSD)

TEXT_LAYERS = {value for name, value in vars(layers).items() if name.endswith("_TEXT")}


class SvgError(Exception):
    pass


def source_name(layer):
    return f"{layer[0]}/{layer[1]}"


# KIT LAYER PROPERTIES

def read_lyp(path):
    """Styles by (layer, datatype) in the file's order, and the layers it names as text."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise SvgError(f"cannot read layer properties {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise SvgError(f"cannot parse layer properties {path}: {error}") from None
    if root.tag != "layer-properties":
        raise SvgError(f"{path} is not a KLayout layer properties file")

    styles, text_layers = {}, set()
    for entry in root.iter("properties"):
        source = entry.findtext("source", "")
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source)
        if not match:
            raise SvgError(f"{path}: layer source '{source}' is not layer/datatype")
        layer = (int(match[1]), int(match[2]))
        fill, frame = entry.findtext("fill-color", ""), entry.findtext("frame-color", "")
        for colour in (fill, frame):
            if not re.fullmatch(r"#[0-9a-fA-F]{6}", colour):
                raise SvgError(f"{path}: layer {source}: colour '{colour}' is not #rrggbb")

        if entry.findtext("name", "").endswith(".text"):
            text_layers.add(layer)
        if entry.findtext("dither-pattern") == HOLLOW:
            style = {"fill": "none", "stroke": frame}
        else:
            style = {"fill": fill, "fill-opacity": OPACITY, "stroke": frame}
        styles.setdefault(layer, style)

    if not styles:
        raise SvgError(f"{path} names no layers")
    return styles, text_layers


# CELL

def read_cell(path):
    if not path.is_file():
        raise SvgError(f"GDS {path} does not exist")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise SvgError(f"cannot read GDS {path}: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        found = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise SvgError(f"{path}: want one top cell, found {found}")
    return tops[0]


def picture(path, styles, text_layers, lyp):
    """The cell's own polygons, flattened, without text, lowest layer first."""
    cell = read_cell(path)
    text_layers = text_layers | TEXT_LAYERS
    polygons = [polygon for polygon in cell.get_polygons()
                if (polygon.layer, polygon.datatype) not in text_layers]
    if not polygons:
        raise SvgError(f"{path}: {cell.name} has no shapes to draw")

    missing = sorted({(polygon.layer, polygon.datatype) for polygon in polygons} - styles.keys())
    if missing:
        names = ", ".join(source_name(layer) for layer in missing)
        raise SvgError(f"{path}: layer {names} has no entry in {lyp}")

    rank = {layer: (layer not in BENEATH, index) for index, layer in enumerate(styles)}
    polygons.sort(key=lambda polygon: rank[(polygon.layer, polygon.datatype)])
    drawn = gdstk.Cell(cell.name)
    drawn.add(*polygons)
    return drawn


def write_picture(cell, styles, path):
    drawn = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    cell.write_svg(str(path), scaling=SCALE, shape_style={layer: styles[layer] for layer in drawn},
                   background="#ffffff", pad=PAD)

    # gdstk gives each polygon its memory address as id, which differs on every run.
    text = re.sub(r'<polygon id="[^"]*" ', "<polygon ", path.read_text())
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw each cell's GDS as an SVG in the kit's layer colours.")
    parser.add_argument("gds", nargs="+", help="GDS of one cell each")
    parser.add_argument("--lyp", required=True, help="KLayout layer properties of the kit")
    parser.add_argument("-o", "--output", default="build/svg", help="folder for NAME.svg")
    args = parser.parse_args(argv)

    try:
        styles, text_layers = read_lyp(args.lyp)
        cells = [picture(Path(gds), styles, text_layers, args.lyp) for gds in args.gds]
    except SvgError as error:
        print(f"svg: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        path = output / f"{cell.name}.svg"
        write_picture(cell, styles, path)
        print(f"svg: {cell.name} {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
