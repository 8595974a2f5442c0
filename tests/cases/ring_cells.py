import runpy
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[2]
LAYERS = runpy.run_path(str(ROOT / "layout" / "layers.py"))
TEMPLATE = tomllib.loads((ROOT / "tech" / "template.toml").read_text())

SITE = TEMPLATE["site"]["width"]
HEIGHT = TEMPLATE["site"]["height"]
RING = TEMPLATE["ring"]
WELL = TEMPLATE["well"]
HALF = RING["activ_width"] / 2
CONT_SIZE = 0.16  # kit Cnt.a
PSD_ENCLOSURE = RING["ptap_psd_enclosure"]
TEMPLATE_LEG = (RING["ptap_top"], RING["ntap_bottom"])


def layer(name):
    number, datatype = LAYERS[name]
    return {"layer": number, "datatype": datatype}


def grid_point(x, y):
    return (round(x * 1000), round(y * 1000))


@dataclass
class RingCell:
    name: str
    sites: int = 3
    left: tuple = TEMPLATE_LEG  # (ptap leg top, ntap leg bottom)
    right: tuple = TEMPLATE_LEG
    cuts: list = field(default_factory=list)  # boxes taken out of the ring Activ
    drop: list = field(default_factory=list)  # Cont centres left out
    shift: dict = field(default_factory=dict)  # Cont centre moved to a new centre
    leg_width: float = RING["activ_width"]
    psd_cuts: list = field(default_factory=list)  # boxes taken out of the ptap pSD
    psd_extra: list = field(default_factory=list)  # pSD boxes drawn besides
    activ: bool = True
    psd: bool = True
    nwell: bool = True
    boundary: bool = True

    @property
    def width(self):
        return self.sites * SITE

    def leg_conts(self, x, leg):
        ptap_top, ntap_bottom = leg
        pitch = RING["cont_pitch"]
        y = RING["vcont_y0"]
        while y + HALF <= ptap_top + 1e-9:
            yield (x, y)
            y += pitch
        y = HEIGHT - RING["vcont_y0"]
        while y - HALF >= ntap_bottom - 1e-9:
            yield (x, y)
            y -= pitch

    def conts(self):
        centres = []
        for k in range(self.sites):
            x = RING["hcont_x0"] + k * RING["cont_pitch"]
            centres += [(x, 0.0), (x, HEIGHT)]
        centres += self.leg_conts(0.0, self.left)
        centres += self.leg_conts(self.width, self.right)
        dropped = {grid_point(*centre) for centre in self.drop}
        moved = {grid_point(*old): new for old, new in self.shift.items()}
        kept = [centre for centre in centres if grid_point(*centre) not in dropped]
        return [moved.get(grid_point(*centre), centre) for centre in kept]

    def ring(self):
        width = self.width
        leg = self.leg_width / 2
        pieces = [
            gdstk.rectangle((-HALF, -HALF), (width + HALF, HALF)),
            gdstk.rectangle((-HALF, HEIGHT - HALF), (width + HALF, HEIGHT + HALF)),
        ]
        for x, (ptap_top, ntap_bottom) in ((0.0, self.left), (width, self.right)):
            pieces.append(gdstk.rectangle((x - leg, 0), (x + leg, ptap_top)))
            pieces.append(gdstk.rectangle((x - leg, ntap_bottom), (x + leg, HEIGHT)))

        # one site wide: both legs merge into one strip
        if self.sites == 1:
            low = min(self.left[0], self.right[0])
            high = max(self.left[1], self.right[1])
            pieces.append(gdstk.rectangle((0, 0), (width, low)))
            pieces.append(gdstk.rectangle((0, high), (width, HEIGHT)))

        ring = gdstk.boolean(pieces, [], "or", **layer("ACTIV"))
        if self.cuts:
            cuts = [gdstk.rectangle(*box) for box in self.cuts]
            ring = gdstk.boolean(ring, cuts, "not", **layer("ACTIV"))
        return ring

    def implant(self):
        width = self.width
        edge = HALF + PSD_ENCLOSURE
        pieces = [gdstk.rectangle((-edge, -edge), (width + edge, edge))]
        if self.sites == 1:
            pieces.append(gdstk.rectangle((-edge, 0), (width + edge, min(self.left[0], self.right[0]) + PSD_ENCLOSURE)))
        else:
            for x, (ptap_top, _) in ((0.0, self.left), (width, self.right)):
                pieces.append(gdstk.rectangle((x - edge, 0), (x + edge, ptap_top + PSD_ENCLOSURE)))
        pieces += [gdstk.rectangle(*box) for box in self.psd_extra]
        psd = gdstk.boolean(pieces, [], "or", **layer("PSD"))
        if self.psd_cuts:
            psd = gdstk.boolean(psd, [gdstk.rectangle(*box) for box in self.psd_cuts], "not", **layer("PSD"))
        return psd

    def cell(self):
        cell = gdstk.Cell(self.name)
        width = self.width
        if self.activ:
            cell.add(*self.ring())
        half = CONT_SIZE / 2
        for x, y in self.conts():
            cell.add(gdstk.rectangle((x - half, y - half), (x + half, y + half), **layer("CONT")))
        if self.psd:
            cell.add(*self.implant())
        if self.nwell:
            extension = WELL["nwell_x_ext"]
            cell.add(gdstk.rectangle((-extension, WELL["edge_y"]), (width + extension, WELL["nwell_top"]),
                                     **layer("NWELL")))
        if self.boundary:
            cell.add(gdstk.rectangle((0, 0), (width, HEIGHT), **layer("PR_BOUNDARY")))
        return cell


def write(path, *cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell.cell() if isinstance(cell, RingCell) else cell)
    library.write_gds(str(path))
    return path
