import argparse
import importlib.util
import sys
from pathlib import Path

import gdstk

from . import tech
from .cell import LayoutError
from .tech import ROOT, TemplateError


def cell_module(name, cells_dir=ROOT / "cells"):
    """A cell's layout script as a module, for its build() or for a cell drawn after it."""
    path = Path(cells_dir) / name / "layout.py"
    if not path.exists():
        raise LayoutError(f"no layout script {path}")
    spec = importlib.util.spec_from_file_location(f"cells_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_cell(name, cells_dir):
    path = Path(cells_dir) / name / "layout.py"
    layout = cell_module(name, cells_dir).build()
    if layout.name != name:
        raise LayoutError(f"{path} builds {layout.name}, not {name}")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--library", default="dds11t")
    parser.add_argument("--rules", default=str(tech.RULES_FILE))
    parser.add_argument("--template", default=str(tech.TEMPLATE_FILE))
    args = parser.parse_args(argv)
    tech.RULES_FILE, tech.TEMPLATE_FILE = Path(args.rules), Path(args.template)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    merged = gdstk.Library(name=args.library, unit=1e-6, precision=1e-9)
    try:
        for name in args.cells:
            layout = load_cell(name, args.cells_dir)
            layout.write(out / f"{name}.gds")
            merged.add(layout.cell)
            print(f"gds: {name} {layout.width:.2f} x {layout.height:.2f} um")
    except (LayoutError, TemplateError) as error:
        print(f"gds: {error}", file=sys.stderr)
        return 1
    merged.write_gds(str(out / f"{args.library}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
