import math
from dataclasses import dataclass, field

from . import layers, tech
from .cell import CellLayout, LayoutError, snap

SUPPLIES = ("VDD", "VSS")
TRACKS = (1.26, 1.68, 2.10, 2.52, 2.94)    # pin rows k = 3..7 between the device rows


@dataclass
class Terminal:
    kind: str             # "N" or "P" diffusion contact, "G" gate column
    x: float
    column: int = -1
    y: float = 0.0        # contact cover edge that faces the channel
    contact: float = None     # x of a gate's poly contact, when it sits beside its column
    caps: str = "horizontal"  # end caps of that contact's Metal1


@dataclass
class Net:
    name: str
    terminals: list = field(default_factory=list)


def parse_row(text, default_width):
    """'a g b g c | d g e' into islands; '{0.64}' before an island sets its width, and
    '- g -' is a gate column with no device in this row."""
    islands = []
    for chunk in text.split("|"):
        tokens = chunk.split()
        width = default_width
        if tokens and tokens[0].startswith("{"):
            width = float(tokens.pop(0).strip("{}"))
        if len(tokens) % 2 != 1:
            raise LayoutError(f"stick island '{chunk.strip()}' does not alternate nets and gates")
        islands.append((tokens[0::2], tokens[1::2], width))
    return islands


class Stick:
    def __init__(self, name, nmos, pmos, n_width, p_width, bottom_clock, top_clock, tracks,
                 template=None, rules=None, short_supplies=False, side_contacts=False):
        if template is None:
            template, rules = tech.load()
        self.name, self.t, self.r = name, template, rules
        self.cell = None
        self.bottom_clock, self.top_clock = bottom_clock, top_clock
        self.tracks = tracks
        self.short_supplies = short_supplies      # supply contacts keep clear of the outer tracks too
        self.side_contacts = side_contacts        # a poly contact may move beside its column, off a branch
        self.rows = {"N": parse_row(nmos, n_width), "P": parse_row(pmos, p_width)}
        gates = {side: [g for _, gs, _ in islands for g in gs] for side, islands in self.rows.items()}
        if gates["N"] != gates["P"]:
            raise LayoutError(f"{name}: NMOS gates {gates['N']} and PMOS gates {gates['P']} differ")
        self.gate_nets = gates["N"]
        self.shapes = []      # (layer, net, (x0, y0, x1, y1)) of routed metal
        self.place()

    # COLUMNS
    def place(self):
        r, t = self.r, self.t
        gate_half, cont_half = r["Gat.a"] / 2, r["Cnt.a"] / 2
        self.to_gate = cont_half + r["Cnt.f"] + gate_half
        self.to_edge = cont_half + r["Cnt.c"]
        across_break = 2 * self.to_edge + r["Act.b"]
        ends = {side: set() for side in self.rows}
        for side, islands in self.rows.items():
            count = 0
            for nets, gates, _ in islands:
                count += len(gates)
                ends[side].add(count)
        breaks = (ends["N"] | ends["P"]) - {len(self.gate_nets)}

        x = t.devices.activ_x_min + self.to_edge + self.to_gate
        self.columns = []
        for index in range(len(self.gate_nets)):
            self.columns.append(snap(x))
            x += 2 * self.to_gate + (across_break if index + 1 in breaks else 0)
        right = self.columns[-1] + self.to_gate + self.to_edge + t.devices.activ_x_min
        self.sites = math.ceil(right / t.site.width - 1e-6)
        slack = self.sites * t.site.width - right
        self.columns = [snap(x + slack / 2) for x in self.columns]

    def layout(self):
        """The cell with its frame, implant, devices and gate columns drawn."""
        self.cell = CellLayout(self.name, self.sites, self.t, self.r)
        self.cell.frame()
        self.cell.pmos_implant()
        for name, boxes in self.cell.pins.items():
            self.shapes += [(layers.METAL1, name, box) for box in boxes]
        self.draw()
        return self.cell

    def contact_x(self, column, side):
        """Centre of the contact on the given side (-1 left, +1 right) of a gate column."""
        return snap(self.columns[column] + side * self.to_gate)

    # DEVICES
    def draw(self):
        c, t, r = self.cell, self.t, self.r
        gate_half = r["Gat.a"] / 2
        ptap_edge = t.rail.vss_y + t.ring.activ_width / 2
        ntap_edge = t.rail.vdd_y - t.ring.activ_width / 2
        self.bottom_channel = (ptap_edge + r["Gat.d"], ptap_edge + r["Gat.d"] + r["Gat.a"])
        self.top_channel = (ntap_edge - r["Gat.d"] - r["Gat.a"], ntap_edge - r["Gat.d"])
        n_bottom = self.bottom_channel[1] + r["Gat.b"] + r["Gat.c"]
        p_top = self.top_channel[0] - r["Gat.b"] - r["Gat.c"]
        if n_bottom < t.devices.nmos_bottom or p_top > t.devices.pmos_top:
            raise LayoutError(f"{c.name}: device rows leave the template's device area")

        self.extent = {}          # column -> {side: (y0, y1)} of its Activ
        self.nets = {}
        for side, islands in self.rows.items():
            column = 0
            for nets, gates, width in islands:
                if all(net == "-" for net in nets):
                    for k in range(len(gates)):
                        self.extent.setdefault(column + k, {})[side] = None
                    column += len(gates)
                    continue
                if side == "N":
                    y0, y1 = n_bottom, n_bottom + width
                    if y1 > t.devices.nmos_top_max:
                        raise LayoutError(f"{c.name}: NMOS width {width} leaves the device area")
                else:
                    y0, y1 = p_top - width, p_top
                    if y0 < t.devices.pmos_bottom_min:
                        raise LayoutError(f"{c.name}: PMOS width {width} leaves the device area")
                first, last = column, column + len(gates) - 1
                left = self.contact_x(first, -1) - self.to_edge
                right = self.contact_x(last, +1) + self.to_edge
                c.activ(left, y0, right, y1)
                for k in range(len(gates)):
                    self.extent.setdefault(first + k, {})[side] = (y0, y1)
                for k, net in enumerate(nets):
                    x = self.contact_x(first, -1) if k == 0 else self.contact_x(first + k - 1, +1)
                    self.diffusion(side, net, x, y0, y1)
                column += len(gates)

        # gate columns, clocks to their channels
        for index, (x, net) in enumerate(zip(self.columns, self.gate_nets)):
            # a column with no device in one row keeps the span that the device would have had
            if self.extent[index]["N"] is None:
                self.extent[index]["N"] = (n_bottom, n_bottom)
            if self.extent[index]["P"] is None:
                self.extent[index]["P"] = (p_top, p_top)
            n_y0 = self.extent[index]["N"][0]
            p_y1 = self.extent[index]["P"][1]
            y0 = self.bottom_channel[0] if net == self.bottom_clock else n_y0 - r["Gat.c"]
            y1 = self.top_channel[1] if net == self.top_clock else p_y1 + r["Gat.c"]
            c.gate(x, y0, y1)
            self.net(net).terminals.append(Terminal("G", x, column=index))
        for clock, (y0, y1) in ((self.bottom_clock, self.bottom_channel), (self.top_clock, self.top_channel)):
            xs = [x for x, net in zip(self.columns, self.gate_nets) if net == clock]
            if len(xs) > 1:
                c.poly(min(xs) - gate_half, y0, max(xs) + gate_half, y1)

    def net(self, name):
        return self.nets.setdefault(name, Net(name))

    def diffusion(self, side, net, x, y0, y1):
        c, t, r = self.cell, self.t, self.r
        if net.startswith("~"):
            return
        cont_half = r["Cnt.a"] / 2
        low, high = y0 + r["Cnt.c"], y1 - r["Cnt.c"]
        if net in SUPPLIES:
            if (side, net) not in (("N", "VSS"), ("P", "VDD")):
                raise LayoutError(f"{c.name}: {net} contact in the {side}MOS row at x = {x:.3f} has no rail to reach")
            if self.short_supplies:
                bottom, top = self.clear_column(side, x, low, high)
            else:
                bottom, top = c.contact_column(x, low, high)
            self.shapes.append((layers.METAL1, net, (x - cont_half, bottom, x + cont_half, top)))
            if net == "VSS":
                c.metal1(x - cont_half, t.rail.vss_y, x + cont_half, bottom + cont_half)
            else:
                c.metal1(x - cont_half, top - cont_half, x + cont_half, t.rail.vdd_y)
            return
        bottom, top = self.clear_column(side, x, low, high)
        self.shapes.append((layers.METAL1, net, (x - cont_half, bottom, x + cont_half, top)))
        self.net(net).terminals.append(Terminal(side, x, y=top if side == "N" else bottom))

    def clear_column(self, side, x, low, high):
        """Contacts low in an NMOS island or high in a PMOS one, their Metal1 clear of the nearest track."""
        r = self.r
        reach = r["M1.a"] / 2 + r["M1.b"] + r["M1.c1"]
        if side == "N":
            count = self.fit(low, min(high, self.tracks[0] - reach))
            return self.cell.contact_column(x, low, low + self.span(count), count)
        count = self.fit(max(low, self.tracks[-1] + reach), high)
        return self.cell.contact_column(x, high - self.span(count), high, count)

    def fit(self, low, high):
        size, space = self.r["Cnt.a"], self.r["Cnt.b"]
        count = int(math.floor((high - low + space) / (size + space) + 1e-6))
        if count < 1:
            raise LayoutError(f"{self.cell.name}: no room for a contact between {low:.3f} and {high:.3f}")
        return count

    def span(self, count):
        return count * self.r["Cnt.a"] + (count - 1) * self.r["Cnt.b"]

    # ROUTING
    def route(self, tracks, pins=(), taps=None):
        """tracks: net -> track index; taps: clock net -> gate columns to contact.
        Trunks and poly contacts are claimed first, so that every branch sees them."""
        taps = taps or {}
        for name, net in self.nets.items():
            if name in tracks or name in SUPPLIES or name in (self.bottom_clock, self.top_clock):
                continue
            if len(net.terminals) > 1 or name in pins:
                raise LayoutError(f"{self.cell.name}: net {name} has no track")
        branches = []
        for name, track in tracks.items():
            if name not in self.nets:
                raise LayoutError(f"{self.cell.name}: no net {name} to route")
            y = self.tracks[track]
            branches += [(name, term, y) for term in self.trunk(self.nets[name], y, name in pins,
                                                                taps.get(name), self.corridors(tracks, name))]
        for name, term, y in branches:
            self.branch(name, term, y)
        for name in pins:
            for part in self.widen_pin(name, self.cell.pins[name][0]):
                self.claim(layers.METAL1, name, part)
                self.cell.pin(name, *part, label=False)

    def corridors(self, tracks, name):
        """Where the branches of the other nets will run, from each contact to its track."""
        half = self.r["M1.a"] / 2
        return [(term.x - half, min(term.y, self.tracks[track]), term.x + half, max(term.y, self.tracks[track]))
                for other, track in tracks.items() if other != name and other in self.nets
                for term in self.nets[other].terminals if term.kind != "G"]

    def trunk(self, net, y, pin, taps, corridors=()):
        c, r = self.cell, self.r
        cont_half = r["Cnt.a"] / 2
        pad_cap = cont_half + r["M1.c1"]
        terms = list(net.terminals)
        if net.name in (self.bottom_clock, self.top_clock):
            gates = [term for term in terms if term.kind == "G" and term.column in (taps or [])]
            terms = [term for term in terms if term.kind != "G"] + gates
        for term in terms:
            if term.kind == "G" and self.side_contacts:
                term.contact, term.caps = self.side_contact(net.name, term, y, corridors)
        xs = [self.contact_of(term) for term in terms]
        capped = [self.contact_of(t) for t in terms if t.kind == "G" and t.caps == "horizontal"]
        x0 = min(xs) - (pad_cap if min(xs) in capped else cont_half)
        x1 = max(xs) + (pad_cap if max(xs) in capped else cont_half)
        # a short trunk grows to the Metal1 minimum area on both sides, or on one side where
        # the other would meet a neighbouring branch
        shortfall = r["M1.d"] / r["M1.a"] - (x1 - x0)
        boxes = [(x0, y - cont_half, x1, y + cont_half)]
        if shortfall > 0:
            half = math.ceil(shortfall / 2 / 0.005 - 1e-6) * 0.005
            whole = math.ceil(shortfall / 0.005 - 1e-6) * 0.005
            boxes = [(snap(x0 - half), y - cont_half, snap(x1 + half), y + cont_half),
                     (snap(x0 - whole), y - cont_half, x1, y + cont_half),
                     (x0, y - cont_half, snap(x1 + whole), y + cont_half)]
            boxes = [box for box in boxes if box[0] >= 0 and box[2] <= c.width] or boxes[:1]
        for term in terms:
            if term.kind == "G":
                self.check_poly_contact(net.name, term, y)
        free = [box for box in boxes if not self.blocked(layers.METAL1, net.name, box, r["M1.b"])]
        if not free:
            raise LayoutError(f"{c.name}: trunk of {net.name} on track {y:.2f} meets another net")
        clear = [box for box in free if not any(self.near(box, corridor, r["M1.b"]) for corridor in corridors)]
        box = (clear or free)[0]
        self.claim(layers.METAL1, net.name, box)
        if pin:
            c.pin(net.name, *box)
        else:
            c.metal1(*box)
        for term in terms:
            if term.kind == "G":
                self.poly_contact(net.name, term, y)
        return [term for term in terms if term.kind != "G"]

    def pin_points(self, name, boxes):
        """Grid points on a pin's metal where a via to Metal2 keeps clear of other Metal2."""
        t, r = self.t, self.r
        reach_x = max(r["M2.a"], r["V1.a"] + 2 * r["M2.c"]) / 2 + r["M2.b"]
        reach_y = r["V1.a"] / 2 + r["M2.c1"] + r["M2.b"]
        others = [box for layer, net, box in self.shapes if layer == layers.METAL2 and net != name]
        points = set()
        for x0, y0, x1, y1 in boxes:
            for kx in range(int(self.cell.width / t.pins.dx) + 1):
                x = t.pins.x0 + kx * t.pins.dx
                for ky in range(t.pins.k_min, t.pins.k_max + 1):
                    y = ky * t.pins.dy
                    if not (x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6):
                        continue
                    if all(not (a0 < x + reach_x and x - reach_x < a1 and b0 < y + reach_y and y - reach_y < b1)
                           for a0, b0, a1, b1 in others):
                        points.add((kx, ky))
        return points

    def widen_pin(self, name, box):
        """Grow a pin's trunk, or add a vertical stub on a grid column to the next pin row,
        until its free grid points reach the template's number."""
        t, r = self.t, self.r
        half = r["M1.a"] / 2
        need = t.pins.min_points
        x0, y0, x1, y1 = box
        y = (y0 + y1) / 2
        clear = lambda part: part[0] >= 0 and part[2] <= self.cell.width \
            and not self.blocked(layers.METAL1, name, part, r["M1.b"])
        if len(self.pin_points(name, [box])) >= need:
            return []
        candidates = []
        for grow in range(1, 9):
            step = grow * t.pins.dx / 4
            candidates.append([(snap(x1), y0, snap(x1 + step), y1)])
            candidates.append([(snap(x0 - step), y0, snap(x0), y1)])
        middle = (x0 + x1) / 2
        for kx in sorted(range(int(self.cell.width / t.pins.dx) + 1),
                         key=lambda k: abs(t.pins.x0 + k * t.pins.dx - middle)):
            x = snap(t.pins.x0 + kx * t.pins.dx)
            for rise in (t.pins.dy, -t.pins.dy):
                stub = (x - half, min(y, y + rise) - half, x + half, max(y, y + rise) + half)
                parts = [stub]
                if x - half < x0:
                    parts.append((x - half, y0, x0, y1))
                if x + half > x1:
                    parts.append((x1, y0, x + half, y1))
                candidates.append(parts)
        for parts in candidates:
            if all(clear(part) for part in parts) and len(self.pin_points(name, [box] + parts)) >= need:
                return parts
        raise LayoutError(f"{self.cell.name}: pin {name} cannot reach {need} free grid points")

    @staticmethod
    def contact_of(term):
        return term.x if term.contact is None else term.contact

    def side_contact(self, name, term, y, corridors):
        """The x and end caps of a gate's poly contact: on its column, or moved sideways along the
        track until its Metal1 keeps M1.b from the other nets' branches while its poly pad keeps
        Gat.b from the neighbouring gate columns. Horizontal caps come first; vertical caps are
        narrower in x."""
        r = self.r
        cap = r["Cnt.a"] / 2 + r["M1.c1"]
        half = r["Cnt.a"] / 2
        shapes = {"horizontal": (cap, half), "vertical": (half, cap)}
        pad = r["Cnt.a"] / 2 + r["Cnt.d"]
        gate_half = r["Gat.a"] / 2
        others = [x for x in self.columns if x != term.x]
        for step in range(0, 61):
            for x, caps in ((x, caps) for x in sorted({snap(term.x - step * 0.005), snap(term.x + step * 0.005)})
                            for caps in shapes):
                wide, tall = shapes[caps]
                box = (x - wide, y - tall, x + wide, y + tall)
                if any(self.near(box, corridor, r["M1.b"]) for corridor in corridors):
                    continue
                if self.blocked(layers.METAL1, name, box, r["M1.b"]):
                    continue
                if self.blocked(layers.GATPOLY, name, (x - pad, y - pad, x + pad, y + pad), r["Gat.b"]):
                    continue
                if any(abs(x - other) < pad + gate_half + r["Gat.b"] - 1e-6 for other in others):
                    continue
                if x - pad < self.t.devices.gate_x_min - gate_half or x + pad > self.cell.width - \
                        self.t.devices.gate_x_min + gate_half:
                    continue
                return x, caps
        raise LayoutError(f"{self.cell.name}: no place on track {y:.2f} for the poly contact of {name} "
                          f"at x = {term.x:.3f}")

    def check_poly_contact(self, name, term, y):
        r = self.r
        pad = r["Cnt.a"] / 2 + r["Cnt.d"]
        n_top = self.extent[term.column]["N"][1]
        p_bottom = self.extent[term.column]["P"][0]
        if y - pad < n_top + r["Gat.d"] or y + pad > p_bottom - r["Gat.d"]:
            raise LayoutError(f"{self.cell.name}: poly contact of {name} at x = {term.x:.3f} "
                              f"on track {y:.2f} overlaps a device row")

    def poly_contact(self, name, term, y):
        r = self.r
        cap = r["Cnt.a"] / 2 + r["M1.c1"]
        half = r["Cnt.a"] / 2
        x = self.contact_of(term)
        box = (x - cap, y - half, x + cap, y + half) if term.caps == "horizontal" else \
            (x - half, y - cap, x + half, y + cap)
        self.claim(layers.METAL1, name, box)
        pad = r["Cnt.a"] / 2 + r["Cnt.d"]
        if self.side_contacts and self.blocked(layers.GATPOLY, name, (x - pad, y - pad, x + pad, y + pad), r["Gat.b"]):
            raise LayoutError(f"{self.cell.name}: poly contact of {name} at ({x:.3f}, {y:.2f}) is too close "
                              f"to another poly contact")
        self.claim(layers.GATPOLY, name, (x - pad, y - pad, x + pad, y + pad))
        self.cell.poly_contact(x, y, caps=term.caps)
        if x != term.x:
            gate_half = r["Gat.a"] / 2
            self.cell.poly(min(x, term.x - gate_half), y - pad, max(x, term.x + gate_half), y + pad)

    def branch(self, name, term, y):
        """Metal1 from a contact to its trunk, or Metal2 over two vias where that would cross."""
        r = self.r
        half = r["M1.a"] / 2
        box = (term.x - half, min(term.y, y), term.x + half, max(term.y, y))
        if not self.blocked(layers.METAL1, name, box, r["M1.b"]):
            self.claim(layers.METAL1, name, box)
            self.cell.metal1(*box)
            return
        contact_y = term.y - r["Cnt.a"] / 2 - r["M1.c1"] if term.kind == "N" else \
            term.y + r["Cnt.a"] / 2 + r["M1.c1"]
        via = r["V1.a"] / 2
        m2_cap = via + r["M2.c1"]
        m2_half = max(r["M2.a"], r["V1.a"] + 2 * r["M2.c"]) / 2
        low, high = min(contact_y, y), max(contact_y, y)
        length = high - low + 2 * m2_cap
        minimum = r["M2.d"] / (2 * m2_half)
        extra = max(0.0, snap(minimum - length + 0.005))
        if term.kind == "N":
            m2 = (term.x - m2_half, low - m2_cap - extra, term.x + m2_half, high + m2_cap)
        else:
            m2 = (term.x - m2_half, low - m2_cap, term.x + m2_half, high + m2_cap + extra)
        if self.blocked(layers.METAL2, name, m2, r["M2.b"]):
            raise LayoutError(f"{self.cell.name}: net {name} at x = {term.x:.3f} crosses another net "
                              f"on Metal1 and Metal2")
        self.claim(layers.METAL2, name, m2)
        self.cell.rect(layers.METAL2, *m2)
        self.via(name, term.x, contact_y, grow=-1 if term.kind == "N" else +1)
        self.via(name, term.x, y)

    def via(self, name, x, y, grow=0):
        """Via1 with a Metal1 landing that is long in x; grow stretches a landing on a contact
        away from the channel until it meets the Metal1 minimum area."""
        r = self.r
        half = r["V1.a"] / 2
        self.cell.rect(layers.VIA1, x - half, y - half, x + half, y + half)
        long, short = half + r["V1.c1"], half + r["V1.c"]
        extra = 0.0
        if grow:
            height = math.ceil(r["M1.d"] / (2 * long) / 0.005 - 1e-6) * 0.005
            extra = max(0.0, height - 2 * short)
        box = (x - long, y - short - (extra if grow < 0 else 0), x + long, y + short + (extra if grow > 0 else 0))
        box = tuple(snap(v) for v in box)
        if self.blocked(layers.METAL1, name, box, r["M1.b"]):
            raise LayoutError(f"{self.cell.name}: via landing of {name} at ({x:.3f}, {y:.3f}) "
                              f"is too close to another net")
        self.claim(layers.METAL1, name, box)
        self.cell.metal1(*box)

    @staticmethod
    def near(box, other, space):
        x0, y0, x1, y1 = box
        a0, b0, a1, b1 = other
        return x0 < a1 + space - 1e-6 and a0 < x1 + space - 1e-6 and y0 < b1 + space - 1e-6 and b0 < y1 + space - 1e-6

    def claim(self, layer, name, box):
        self.shapes.append((layer, name, box))

    def blocked(self, layer, name, box, space):
        x0, y0, x1, y1 = box
        for other_layer, other, (a0, b0, a1, b1) in self.shapes:
            if other_layer != layer or other == name:
                continue
            if x0 < a1 + space - 1e-6 and a0 < x1 + space - 1e-6 and \
                    y0 < b1 + space - 1e-6 and b0 < y1 + space - 1e-6:
                return True
        return False


def row_cell(name, nmos, pmos, routes, pins, taps=None, widths=(0.42, 0.64), clocks=("clkn", "clkp"),
             short_supplies=False, side_contacts=False):
    """Draw and route a stick cell; the clocks are tapped at their first gate columns unless
    taps names others."""
    stick = Stick(name, nmos, pmos, *widths, *clocks, TRACKS, short_supplies=short_supplies,
                  side_contacts=side_contacts)
    stick.layout()
    if taps is None:
        taps = {clock: [stick.gate_nets.index(clock)] for clock in clocks if clock in stick.gate_nets}
    stick.route(routes, pins, taps)
    return stick
