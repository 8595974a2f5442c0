import gdstk

# Kit layers, written out here so that the tests do not share the writer's table
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
PR_BOUNDARY = (189, 4)

HEIGHT = 4.62
METALS = {
    1: (METAL1, METAL1_PIN, METAL1_TEXT),
    2: (METAL2, METAL2_PIN, METAL2_TEXT),
}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def pin(cell, name, rects, metal=1):
    drawing, pin_layer, text = METALS[metal]
    for rect in rects:
        box(cell, drawing, *rect)
        box(cell, pin_layer, *rect)
    x0, y0, x1, y1 = rects[0]
    label(cell, text, name, (x0 + x1) / 2, (y0 + y1) / 2)


def supplied_cell(name, width):
    """Boundary, rails and edge straps as every dds11t cell has them."""
    cell = gdstk.Cell(name)
    box(cell, PR_BOUNDARY, 0, 0, width, HEIGHT)
    pin(cell, "VSS", [
        (0, -0.22, width, 0.22),
        (-0.08, 0, 0.08, 1.00),
        (width - 0.08, 0, width + 0.08, 1.00),
    ])
    pin(cell, "VDD", [
        (0, HEIGHT - 0.22, width, HEIGHT + 0.22),
        (-0.08, HEIGHT - 1.00, 0.08, HEIGHT),
        (width - 0.08, HEIGHT - 1.00, width + 0.08, HEIGHT),
    ])
    return cell


def gate_below(cell, x, y):
    """A poly contact centred on (x, y) whose GatPoly runs down across an Activ
    0.40 um wide: a gate of 0.13 um x 0.40 um = 0.052 um2. The diffusion on
    either side has no contact."""
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, GATPOLY, x - 0.065, y - 0.95, x + 0.065, y)
    box(cell, ACTIV, x - 0.30, y - 0.80, x + 0.30, y - 0.40)


def diffusion_at(cell, x, y):
    """A diffusion contact centred on (x, y) in an Activ of 0.30 um x 0.74 um =
    0.222 um2, a drain whose gate this test layout leaves out."""
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, ACTIV, x - 0.15, y - 0.37, x + 0.15, y + 0.37)


def two_pin():
    """A reaches a gate of 0.052 um2 and Y a diffusion of 0.222 um2."""
    cell = supplied_cell("TWOPIN", 0.96)
    pin(cell, "A", [(0.16, 1.26, 0.32, 2.94), (0.16, 1.26, 0.56, 1.42)])
    pin(cell, "Y", [(0.64, 1.68, 0.80, 3.36)])
    box(cell, METAL1, 0.40, 2.00, 0.56, 3.00)
    gate_below(cell, 0.46, 1.34)
    diffusion_at(cell, 0.72, 2.48)
    return cell


def covered_input(cover=(0.32, 1.56, 0.48, 1.82)):
    """TWOPIN whose A reaches a poly contact; the contact's Metal1 cover touches
    A's pin shape without being one."""
    cell = two_pin()
    x0, y0, x1, y1 = cover
    x = (x0 + x1) / 2
    box(cell, GATPOLY, x - 0.15, 1.54, x + 0.15, 1.84)
    box(cell, CONT, x - 0.08, 1.61, x + 0.08, 1.77)
    box(cell, METAL1, *cover)
    return cell


def reordered(cell):
    """The same layout with its shapes and labels stored in reverse order."""
    copy = gdstk.Cell(cell.name)
    for polygon in reversed(cell.polygons):
        copy.add(polygon.copy())
    for text in reversed(cell.labels):
        copy.add(text.copy())
    return copy


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path
