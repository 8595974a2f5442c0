import pytest

from layout import layers, tech
from layout.cell import LayoutError
from layout.build import cell_module
from layout.stick import Stick, row_cell

TEMPLATE, RULES = tech.load()
TRACKS = (1.26, 1.68, 2.10, 2.52, 2.94)


def stick(nmos, pmos, side_contacts=False):
    return Stick("STICKTEST", nmos, pmos, 0.42, 0.64, "clkn", "clkp", TRACKS, TEMPLATE, RULES,
                 side_contacts=side_contacts)


def routed(nmos, pmos, routes, pins, side_contacts=False):
    made = stick(nmos, pmos, side_contacts)
    made.layout()
    made.route(routes, pins)
    return made


def metal2(made):
    return [(net, box) for layer, net, box in made.shapes if layer == layers.METAL2]


# DESCRIPTION
def test_island_that_does_not_alternate_stops():
    with pytest.raises(LayoutError, match="does not alternate"):
        stick("VSS A", "VDD A Y")


def test_rows_with_other_gates_stop():
    with pytest.raises(LayoutError, match="differ"):
        stick("Y A VSS", "Y B VDD")


def test_supply_in_the_other_row_stops():
    made = stick("Y A VDD", "Y A VSS")
    with pytest.raises(LayoutError, match="VDD contact in the NMOS row"):
        made.layout()


def test_island_width_is_read():
    made = stick("{0.74} Y A VSS", "{1.12} Y A VDD")
    made.layout()
    n_bottom, n_top = made.extent[0]["N"]
    p_bottom, p_top = made.extent[0]["P"]
    assert n_top - n_bottom == pytest.approx(0.74)
    assert p_top - p_bottom == pytest.approx(1.12)


def test_device_wider_than_the_template_stops():
    made = stick("{1.20} Y A VSS", "Y A VDD")
    with pytest.raises(LayoutError, match="NMOS width 1.2 leaves the device area"):
        made.layout()


# ROUTING
def test_inverter_output_passes_the_input_pad_on_metal2():
    # the pad of A sits 0.255 um from the contacts of Y, closer than M1.b allows
    made = routed("Y A VSS", "Y A VDD", {"A": 2, "Y": 3}, ("A", "Y"))
    assert [net for net, _ in metal2(made)] == ["Y"]
    made.cell.check_pins()


@pytest.mark.parametrize("nmos, pmos, away", [("Y A VSS", "Y A VDD", +1), ("VSS A Y", "VDD A Y", -1)])
def test_side_contact_moves_the_input_pad_off_the_output_branch(nmos, pmos, away):
    made = routed(nmos, pmos, {"A": 2, "Y": 3}, ("A", "Y"), side_contacts=True)
    assert metal2(made) == []
    gate = made.nets["A"].terminals[0]
    assert (gate.contact - gate.x) * away > 0
    y_metal = [box for layer, net, box in made.shapes if layer == layers.METAL1 and net == "Y"]
    a_metal = [box for layer, net, box in made.shapes if layer == layers.METAL1 and net == "A"]
    for a0, b0, a1, b1 in a_metal:
        for c0, d0, c1, d1 in y_metal:
            if b0 < d1 and d0 < b1:
                assert max(c0 - a1, a0 - c1) >= RULES["M1.b"] - 1e-6
    made.cell.check_pins()


def test_side_contact_between_two_branches_stops():
    made = stick("Y A Z", "Y A Z", side_contacts=True)
    made.layout()
    with pytest.raises(LayoutError, match="no place on track 2.10 for the poly contact of A"):
        made.route({"A": 2, "Y": 3, "Z": 1}, ("A", "Y", "Z"))


@pytest.mark.parametrize("routes", [{"p": 1, "q": 3}, {"p": 3, "q": 1}])
def test_nets_that_swap_rows_at_one_column_stop(routes):
    # p and q cross at both ends, so their branches meet on Metal2 too
    made = stick("p A VSS B q", "q A VDD B p")
    made.layout()
    with pytest.raises(LayoutError, match="crosses another net on Metal1 and Metal2"):
        made.route({**routes, "A": 2, "B": 4}, ("A", "B"))


def test_poly_contact_on_a_device_row_stops():
    made = stick("Y A VSS", "Y A VDD")
    made.layout()
    with pytest.raises(LayoutError, match="poly contact of A .* overlaps a device row"):
        made.route({"A": 0, "Y": 3}, ("A", "Y"))


def test_two_trunks_on_one_track_stop():
    made = stick("p A VSS B q", "q A VDD B p")
    made.layout()
    with pytest.raises(LayoutError, match="meets another net"):
        made.route({"p": 1, "q": 1, "A": 2, "B": 4}, ("A", "B"))


def test_net_without_a_track_stops():
    made = stick("Y A VSS", "Y A VDD")
    made.layout()
    with pytest.raises(LayoutError, match="net Y has no track"):
        made.route({"A": 2}, ("A",))


def test_unknown_net_stops():
    made = stick("Y A VSS", "Y A VDD")
    made.layout()
    with pytest.raises(LayoutError, match="no net Z to route"):
        made.route({"A": 2, "Y": 3, "Z": 1}, ("A", "Y"))


def test_column_with_no_nmos_draws_no_nmos():
    made = stick("Y A VSS | - B -", "Y A VDD B Z")
    cell = made.layout()
    activ = [polygon.bounding_box() for polygon in cell.cell.polygons
             if (polygon.layer, polygon.datatype) == layers.ACTIV]
    column = made.columns[1]
    n_row = made.extent[0]["N"]
    assert not any(x0 <= column <= x1 and y0 < n_row[1] and y1 > n_row[0]
                   for (x0, y0), (x1, y1) in activ)


# CELLS DRAWN FROM OTHERS
def test_tie_off_of_a_missing_piece_stops():
    rstsync = cell_module("RSTSYNC_X1")
    with pytest.raises(LayoutError, match="has no 'clkn D' to tie off"):
        rstsync.replaced("m1 clkn q1", "clkn D", "clkn VDD")


def test_row_cell_taps_each_clock_at_its_first_column():
    made = row_cell("TAPTEST", "clkn CLK VSS clkn clkp | VSS clkp y", "clkn CLK VDD clkn clkp | VDD clkp y",
                    {"CLK": 2, "clkn": 1, "clkp": 3, "y": 4}, ("CLK",))
    columns = {net: [round((box[0] + box[2]) / 2, 3) for layer, n, box in made.shapes
                     if n == net and layer == layers.METAL1 and box[2] - box[0] == pytest.approx(0.26)]
               for net in ("clkn", "clkp")}
    assert columns["clkn"] == [made.columns[1]]
    assert columns["clkp"] == [made.columns[2]]


# SHORT SUPPLY CONTACTS
def supply_contact_tops(short):
    made = Stick("STICKTEST", "{0.64} co_n A VSS B co_n", "{0.96} co_n A VDD B co_n", 0.42, 0.64,
                 "clkn", "clkp", TRACKS, TEMPLATE, RULES, short_supplies=short)
    made.layout()
    inside = [(net, box) for layer, net, box in made.shapes
              if layer == layers.METAL1 and box[0] > 0.3 and box[2] < made.cell.width - 0.3]
    vss_top = max(box[3] for net, box in inside if net == "VSS")
    vdd_bottom = min(box[1] for net, box in inside if net == "VDD")
    return vss_top, vdd_bottom


def test_short_supply_contacts_leave_the_outer_tracks_free():
    clear = RULES["M1.a"] / 2 + RULES["M1.b"]
    vss_top, vdd_bottom = supply_contact_tops(short=True)
    assert vss_top <= TRACKS[0] - clear + 1e-6
    assert vdd_bottom >= TRACKS[-1] + clear - 1e-6


def test_full_supply_contacts_reach_past_the_outer_tracks():
    clear = RULES["M1.a"] / 2 + RULES["M1.b"]
    vss_top, vdd_bottom = supply_contact_tops(short=False)
    assert vss_top > TRACKS[0] - clear
    assert vdd_bottom < TRACKS[-1] + clear


def test_fa_x1_internal_nets_ride_the_outer_tracks():
    module = cell_module("FA_X1")
    assert {module.ROUTES[net] for net in ("carry_n1", "sum_n1")} == {0}
    assert {module.ROUTES[net] for net in ("carry_p1", "sum_p1")} == {len(TRACKS) - 1}
    made = row_cell("FA_X1", module.NMOS, module.PMOS, module.ROUTES, module.PINS, taps=module.TAPS,
                    widths=(0.64, 0.96), clocks=("A", "B"), short_supplies=True)
    assert len(metal2(made)) == 4
