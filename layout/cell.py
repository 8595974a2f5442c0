import math

import gdstk

from . import layers, tech

GRID = 0.005


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def on_grid(value, what):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise LayoutError(f"{what} = {value:.6f} is off the 5 nm grid")
    return round(steps) * GRID


class CellLayout:
    """One standard cell drawn in template coordinates (um, origin at the lower left)."""

    def __init__(self, name, sites, template=None, rules=None):
        if template is None:
            template, rules = tech.load()
        self.t, self.r = template, rules
        self.name = name
        self.sites = sites
        self.width = on_grid(sites * self.t.site.width, "cell width")
        self.height = self.t.site.height
        self.cell = gdstk.Cell(name)
        self.pins = {}

    # PRIMITIVES
    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (on_grid(v, f"{self.name} {layer} edge") for v in (x0, y0, x1, y1))
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} rectangle ({x0}, {y0}, {x1}, {y1})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal1(self, x0, y0, x1, y1):
        self.rect(layers.METAL1, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def wire(self, points, width=None):
        """Manhattan Metal1 path; every segment is extended by half the width."""
        half = (width or self.r["M1.a"]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise LayoutError(f"{self.name}: diagonal wire {points}")
            self.metal1(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def poly(self, x0, y0, x1, y1):
        self.rect(layers.GATPOLY, x0, y0, x1, y1)

    def contact(self, x, y):
        half = self.r["Cnt.a"] / 2
        self.rect(layers.CONT, x - half, y - half, x + half, y + half)

    # CONTACTS
    def contact_column(self, x, y0, y1, count=None):
        """Cont stacked in y within y0..y1 (the usable span, enclosure already taken)
        with a Metal1 cover that has end caps; returns (bottom, top) of the metal."""
        size, space = self.r["Cnt.a"], self.r["Cnt.b"]
        fit = int(math.floor((y1 - y0 + space) / (size + space) + 1e-6))
        count = fit if count is None else count
        if count < 1 or count > fit:
            raise LayoutError(f"{self.name}: {count} contacts do not fit in {y0:.3f}..{y1:.3f} at x = {x:.3f}")
        span = count * size + (count - 1) * space
        start = on_grid(round(((y0 + y1) / 2 - span / 2) / GRID) * GRID, "contact column")
        for i in range(count):
            self.contact(x, start + size / 2 + i * (size + space))
        cap = self.r["M1.c1"]
        bottom, top = start - cap, start + span + cap
        self.metal1(x - size / 2, bottom, x + size / 2, top)
        return bottom, top

    def diffusion_contacts(self, x, activ_y0, activ_y1, count=None):
        enclosure = self.r["Cnt.c"]
        return self.contact_column(x, activ_y0 + enclosure, activ_y1 - enclosure, count)

    def poly_contact(self, x, y, caps="vertical"):
        """Cont on a GatPoly pad with its Metal1 cover; caps gives the end-cap direction."""
        pad = self.r["Cnt.a"] / 2 + self.r["Cnt.d"]
        self.poly(x - pad, y - pad, x + pad, y + pad)
        self.contact(x, y)
        half, cap = self.r["Cnt.a"] / 2, self.r["Cnt.a"] / 2 + self.r["M1.c1"]
        if caps == "vertical":
            self.metal1(x - half, y - cap, x + half, y + cap)
        else:
            self.metal1(x - cap, y - half, x + cap, y + half)

    # DEVICES
    def gate(self, x, y0, y1):
        """A gate of channel length Gat.a centred on x, from y0 to y1 (end caps included)."""
        half = self.r["Gat.a"] / 2
        self.poly(x - half, y0, x + half, y1)

    def activ(self, x0, y0, x1, y1):
        self.rect(layers.ACTIV, x0, y0, x1, y1)

    def pmos_implant(self):
        t = self.t
        inset = t.psd.pmos_x_inset
        self.rect(layers.PSD, inset, t.psd.pmos_bottom, self.width - inset, t.psd.pmos_top)

    # FRAME: BOUNDARY, WELL, RAILS, RING
    def frame(self, strip=False):
        t = self.t
        w, h = self.width, self.height
        self.rect(layers.PR_BOUNDARY, 0, 0, w, h)

        ext = t.well.nwell_x_ext
        self.rect(layers.NWELL, -ext, t.well.edge_y, w + ext, t.well.nwell_top)

        half_rail = t.rail.width / 2
        self.pin("VSS", 0, t.rail.vss_y - half_rail, w, t.rail.vss_y + half_rail, label=False)
        self.pin("VDD", 0, t.rail.vdd_y - half_rail, w, t.rail.vdd_y + half_rail, label=False)
        self.ring(strip)
        self.label("VSS", w / 2, t.rail.vss_y)
        self.label("VDD", w / 2, t.rail.vdd_y)

    def ring(self, strip=False):
        t, r = self.t, self.r
        w, h = self.width, self.height
        half = t.ring.activ_width / 2
        psd = t.ring.ptap_psd_enclosure
        pitch = t.ring.cont_pitch

        # horizontal ring, ptap under VSS and ntap under VDD
        self.activ(-half, t.rail.vss_y - half, w + half, t.rail.vss_y + half)
        self.activ(-half, t.rail.vdd_y - half, w + half, t.rail.vdd_y + half)
        self.rect(layers.PSD, -half - psd, t.rail.vss_y - half - psd, w + half + psd, t.rail.vss_y + half + psd)
        for k in range(self.sites):
            x = t.ring.hcont_x0 + k * pitch
            self.contact(x, t.rail.vss_y)
            self.contact(x, t.rail.vdd_y)

        # vertical legs on both sides; a one-site cell or a tie cell has one strip
        # with a leg on every site line, since legs one site apart break Act.b
        if strip or self.sites * t.site.width - t.ring.activ_width < r["Act.b"]:
            spans = [(-half, w + half)]
            legs = [k * t.site.width for k in range(self.sites + 1)]
        else:
            spans = [(-half, half), (w - half, w + half)]
            legs = [0.0, w]
        for x0, x1 in spans:
            self.activ(x0, t.rail.vss_y, x1, t.ring.ptap_top)
            self.activ(x0, t.ring.ntap_bottom, x1, t.rail.vdd_y)
            self.rect(layers.PSD, x0 - psd, t.rail.vss_y, x1 + psd, t.ring.ptap_top + psd)

        strap = t.ring.strap_width / 2
        cap = r["Cnt.a"] / 2 + r["M1.c1"]
        rail = t.rail.width / 2
        for x in legs:
            ptap = self.leg_contacts(t.rail.vss_y + t.ring.vcont_y0, t.ring.ptap_top, +1)
            ntap = self.leg_contacts(t.rail.vdd_y - t.ring.vcont_y0, t.ring.ntap_bottom, -1)
            for y in ptap + ntap:
                self.contact(x, y)
            self.pin("VSS", x - strap, t.rail.vss_y - rail, x + strap, max(ptap) + cap, label=False)
            self.pin("VDD", x - strap, min(ntap) - cap, x + strap, t.rail.vdd_y + rail, label=False)

    def leg_contacts(self, start, end, direction):
        t, r = self.t, self.r
        limit = end - direction * (r["Cnt.c"] + r["Cnt.a"] / 2)
        ys = []
        y = start
        while (limit - y) * direction >= -1e-9:
            ys.append(on_grid(round(y / GRID) * GRID, "leg contact"))
            y += direction * t.ring.cont_pitch
        if not ys:
            raise LayoutError(f"{self.name}: no room for a leg contact between {start} and {end}")
        return ys

    # PINS
    def pin(self, name, x0, y0, x1, y1, label=True):
        x0, y0, x1, y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)
        self.metal1(x0, y0, x1, y1)
        self.rect(layers.METAL1_PIN, x0, y0, x1, y1)
        self.pins.setdefault(name, []).append((x0, y0, x1, y1))
        if label:
            self.label(name, (x0 + x1) / 2, (y0 + y1) / 2)

    def label(self, name, x, y):
        self.cell.add(gdstk.Label(name, (on_grid(round(x / GRID) * GRID, "label"),
                                         on_grid(round(y / GRID) * GRID, "label")),
                                  layer=layers.METAL1_TEXT[0], texttype=layers.METAL1_TEXT[1]))

    def check_pins(self):
        """Each signal pin covers at least the template's number of routing grid points."""
        t = self.t
        for name, boxes in self.pins.items():
            if name in ("VDD", "VSS"):
                continue
            points = set()
            for x0, y0, x1, y1 in boxes:
                for kx in range(0, int(self.width / t.pins.dx) + 1):
                    x = t.pins.x0 + kx * t.pins.dx
                    for ky in range(t.pins.k_min, t.pins.k_max + 1):
                        y = ky * t.pins.dy
                        if x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6:
                            points.add((kx, ky))
            if len(points) < t.pins.min_points:
                raise LayoutError(f"{self.name}: pin {name} covers {len(points)} grid points, "
                                  f"needs {t.pins.min_points}")

    def write(self, path):
        self.check_pins()
        library = gdstk.Library(name="dds11t", unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(str(path))
