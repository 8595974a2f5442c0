from layout.cell import CellLayout, LayoutError, snap

NMOS_WIDTH = 0.74
PMOS_WIDTH = 1.12


def build():
    cell = CellLayout("XOR2_X1", sites=9)
    t, r = cell.t, cell.r
    cell.frame()
    cell.pmos_implant()

    # RULE-DERIVED PITCHES
    gate_half = r["Gat.a"] / 2
    cont_half = r["Cnt.a"] / 2
    to_gate = cont_half + r["Cnt.f"] + gate_half          # contact centre to gate centre
    across_break = 2 * (cont_half + r["Cnt.c"]) + r["Act.b"]
    to_edge = cont_half + r["Cnt.c"]                      # contact centre to Activ edge
    step_gap = gate_half + r["Gat.d"]                     # gate centre to an Activ step

    # COLUMNS
    # gates A B nor A B; N diffusion VSS nor VSS Y mid VSS runs unbroken, P
    # diffusion VDD tail nor | Y pull VDD pull breaks once
    unshifted = t.devices.activ_x_min + to_edge
    y_column = unshifted + 4 * to_gate + across_break
    shift = (t.pins.x0 - y_column) % t.pins.dx            # Y's P leg on a pin column
    c0 = unshifted + shift
    g0 = c0 + to_gate
    c1 = g0 + to_gate
    g1 = c1 + to_gate
    c2a = g1 + to_gate
    c2b = c2a + across_break
    g2 = c2b + to_gate
    c3 = g2 + to_gate
    g3 = c3 + to_gate
    c4 = g3 + to_gate
    g4 = c4 + to_gate
    c5 = g4 + to_gate
    c2 = snap((g1 + g2) / 2)
    left, right = c0 - to_edge, c5 + to_edge

    # ROWS
    # poly channels under the NMOS and over the PMOS carry A and B past the other gates
    ptap_edge = t.rail.vss_y + t.ring.activ_width / 2
    ntap_edge = t.rail.vdd_y - t.ring.activ_width / 2
    low_channel = (ptap_edge + r["Gat.d"], ptap_edge + r["Gat.d"] + r["Gat.a"])
    high_channel = (ntap_edge - r["Gat.d"] - r["Gat.a"], ntap_edge - r["Gat.d"])
    n_bottom = t.devices.nmos_bottom
    n_top = n_bottom + NMOS_WIDTH
    n_raised = low_channel[1] + r["Gat.b"] + r["Gat.c"]   # NMOS over the channel
    p_top = t.devices.pmos_top
    p_bottom = p_top - PMOS_WIDTH
    p_lowered = high_channel[0] - r["Gat.b"] - r["Gat.c"]  # PMOS under the channel
    if n_top > t.devices.nmos_top_max or p_bottom < t.devices.pmos_bottom_min:
        raise LayoutError("XOR2_X1: device rows leave the template's device area")

    # ACTIV
    cell.activ(left, n_raised, right, n_top)
    cell.activ(left, n_bottom, g1 - step_gap, n_raised)
    cell.activ(g2 + step_gap, n_bottom, right, n_raised)
    cell.activ(left, p_bottom, c2a + to_edge, p_top)
    cell.activ(c2b - to_edge, p_bottom, right, p_lowered)
    cell.activ(g3 + step_gap, p_lowered, right, p_top)

    # GATES
    cap = r["Gat.c"]
    cell.gate(g0, low_channel[0], p_top + cap)
    cell.gate(g1, n_raised - cap, high_channel[1])
    cell.gate(g2, n_raised - cap, p_lowered + cap)
    cell.gate(g3, low_channel[0], p_lowered + cap)
    cell.gate(g4, n_bottom - cap, high_channel[1])
    cell.poly(g0 - gate_half, low_channel[0], g3 + gate_half, low_channel[1])
    cell.poly(g1 - gate_half, high_channel[0], g4 + gate_half, high_channel[1])

    # DIFFUSION CONTACTS
    n_full = (n_bottom, n_top)
    n_upper = (n_raised, n_top)
    p_full = (p_bottom, p_top)
    p_lower = (p_bottom, p_lowered)
    vss_c0 = cell.diffusion_contacts(c0, *n_full)
    nor_n = cell.diffusion_contacts(c1, *n_upper)
    vss_c2 = cell.diffusion_contacts(c2, *n_upper)
    y_n = cell.diffusion_contacts(c3, *n_upper)
    vss_c5 = cell.diffusion_contacts(c5, *n_full)
    vdd_c0 = cell.diffusion_contacts(c0, *p_full)
    nor_p = cell.diffusion_contacts(c2a, *p_full)
    y_p = cell.diffusion_contacts(c2b, *p_lower)
    pull_c3 = cell.diffusion_contacts(c3, *p_lower)
    vdd_c4 = cell.diffusion_contacts(c4, *p_lower)
    pull_c5 = cell.diffusion_contacts(c5, *p_full)

    # SUPPLY STRAPS
    for x, (bottom, _) in ((c0, vss_c0), (c2, vss_c2), (c5, vss_c5)):
        cell.metal1(x - cont_half, t.rail.vss_y, x + cont_half, bottom + cont_half)
    for x, (_, top) in ((c0, vdd_c0), (c4, vdd_c4)):
        cell.metal1(x - cont_half, top - cont_half, x + cont_half, t.rail.vdd_y)

    # NOR OUTPUT
    # its contact sits beside the P leg, Cnt.d clear of the B gate, with
    # vertical end caps so that Y's leg keeps M1.b
    row = t.pins.dy
    nor_row = 4 * row
    nor_contact = g1 + gate_half + r["Gat.b"] + r["Cnt.d"] + cont_half
    cell.wire([(c1, nor_n[0] + cont_half), (c1, nor_row), (nor_contact, nor_row)])
    cell.wire([(c2a, nor_row), (c2a, nor_p[1] - cont_half)])
    cell.poly_contact(nor_contact, nor_row)
    cell.poly(nor_contact, nor_row - gate_half, g2 + gate_half, nor_row + gate_half)

    # OUTPUT Y
    y_row = 5 * row
    for (xa, ya), (xb, yb) in (((c2b, y_p[1] - cont_half), (c2b, y_row)),
                                ((c2b, y_row), (c3, y_row)),
                                ((c3, y_row), (c3, y_n[0] + cont_half))):
        half = cont_half
        cell.pin("Y", min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half,
                 label=(xa == xb == c2b))

    # PULL-UP NODE
    pull_row = min(pull_c3[0], pull_c5[0], vdd_c4[0]) - r["M1.b"] - cont_half
    cell.wire([(c3, pull_c3[0] + cont_half), (c3, pull_row), (c5, pull_row), (c5, pull_c5[0] + cont_half)])

    # INPUTS A AND B
    # contacts pushed off the gate, away from the Y leg and the VSS column
    input_row = (nor_row + y_row) / 2
    a_contact = c3 + 2 * cont_half + r["M1.b"]
    b_contact = g4 + (a_contact - g3)
    cell.poly_contact(a_contact, input_row)
    cell.poly_contact(b_contact, input_row)
    for name, contact in (("A", a_contact), ("B", b_contact)):
        column = t.pins.x0 + t.pins.dx * round((contact - t.pins.x0) / t.pins.dx + 0.25)
        cell.pin(name, column - cont_half, nor_row - cont_half, column + cont_half, y_row + cont_half)
        cell.pin(name, min(contact, column) - cont_half, input_row - cont_half,
                 max(contact, column) + cont_half, input_row + cont_half, label=False)
    return cell
