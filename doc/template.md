# The 11-track template

Every cell of dds11t is a whole number of CoreSite11T sites, 0.48 um wide and 4.62 um tall, so that Metal2 and the horizontal tracks at 0.42 um keep one grid over the whole row. The numbers live in tech/template.toml, each with the rule it follows. layout/tech.py recomputes every bound from tech/rules.toml when a cell is generated and stops with the template key and the rule names when a number breaks a rule.

## Rows

| item | y (um) | set by |
| --- | --- | --- |
| VSS rail, Metal1 0.44 wide | -0.22 to 0.22 | shared by flipped rows |
| ptap ring, Activ 0.30 wide | -0.15 to 0.15 | Act.a, Cnt.c |
| NMOS Activ | 0.48 to at most 1.79 | pSD.j from the ptap pSD, NW.d |
| NWell lower edge | 2.10 | track k = 5, between the device rows |
| PMOS Activ | at least 2.41 to 4.14 | NW.c, pSD.i to the pSD top at 4.44 |
| ntap ring | 4.47 to 4.77 | Act.a, Cnt.c |
| VDD rail | 4.40 to 4.84 | shared by flipped rows |
| NWell top | 5.01 | NW.e past the ntap |

The vertical ring legs are centred on x = 0 and x = width. The ptap leg runs up to y = 1.76, where its pSD keeps pSD.b from the PMOS pSD that starts at the well edge. The ntap leg starts at y = 2.34, NW.e above the well edge. Each leg therefore has one opening of 0.58 um at the well edge. Leg contacts sit every 0.48 um from y = 0.48 up and from y = 4.14 down, strapped to their rail by 0.16 um Metal1 on the boundary. The horizontal ring has a Cont in the middle of every site, so no contact lands on the boundary and abutting cells never stack two.

The PMOS pSD runs from x = 0.18 to width - 0.18, keeping pSD.d1 from the ntap legs. No gate comes nearer than 0.48 um to a ring leg, which holds pSD.j and pSD.i from the legs' implants. A one-site cell (FILL1) and the tap cell (TAP) draw one tie strip across the whole cell with a leg on every site line, since two 0.30 um legs one site apart would break Act.b.

## Gaps above and below the devices

Between the ptap ring and the NMOS row, and between the PMOS row and the ntap ring, there is 0.33 um with no Activ. A 0.13 um GatPoly line fits there with Gat.d to both. XOR2_X1 uses both gaps as poly channels for its inputs. Gates that such a channel passes have their Activ cut back so that their end caps keep Gat.b from it, which makes those devices narrower (0.51 um NMOS, 0.89 um PMOS instead of 0.74 and 1.12).

The flops carry their two clocks in these channels, clkn under the NMOS and clkp over the PMOS. Their NMOS Activ therefore starts at y = 0.71 and their PMOS Activ ends at y = 3.91.

## Single-row cells

layout/stick.py draws a cell from two strings, one for the NMOS row and one for the PMOS row. Each string lists the diffusion nets and the gate nets in turn, islands are separated by `|`, and a width in braces sets an island's width. A net written `~name` has no contact, and `- gate -` is a column with no device in that row. Both rows must list the same gates, since every gate column is one GatPoly line through both rows.

| item | value | set by |
| --- | --- | --- |
| gate pitch with a contact between | 0.51 um | Cnt.a, 2 Cnt.f, Gat.a |
| gate pitch across a break | 1.02 um | 2 Cnt.c, Act.b, the contacts on both sides |
| signal tracks | y = 1.26, 1.68, 2.10, 2.52, 2.94 | the pin rows between the device rows |
| NMOS signal contacts | low in the island, Metal1 at least M1.b below track 1.26 | track clearance |
| PMOS signal contacts | high in the island, Metal1 at least M1.b above track 2.94 | track clearance |
| supply contacts | the whole island height, or within the signal contacts' range where the cell asks for short supply contacts | rail resistance, or the outer tracks free |

Each signal net has one Metal1 trunk on the track that the cell script gives it. A poly contact sits on the trunk at each gate column of the net, and it must keep Gat.d from the rows, so no poly contact lands on track 1.26. A diffusion contact reaches the trunk by a Metal1 branch, or, where that branch would come within M1.b of another net's metal, by Via1 and a vertical Metal2 branch. The generator stops when the Metal2 branch would also meet another net. A pin's trunk is widened, or given a vertical stub to the next pin row, until it has two grid points where a via keeps clear of other Metal2.

Supply contacts on a device wider than about 0.3 um reach past the clearance of the outer tracks, so a net can ride track 1.26 or 2.94 only where no supply contact stands beside it. FA_X1 asks for short supply contacts, which keep the outer tracks free along the whole cell for its internal nets carry_n1, sum_n1, carry_p1 and sum_p1. The other cells keep full-height supply contacts.

## Pins

Signal pins are Metal1, each covering at least two points of the routing grid x = 0.24 + k 0.48, y = k 0.42 with k = 2..9. The generator refuses a cell whose pin covers fewer. The supply pins are the rails and the leg straps, which cross the boundary where the neighbour's identical straps land.

In the LEF, each pin's port holds all the Metal1 joined to its pin shapes, such as the caps of a poly contact and the source straps on a rail, as Magic's `lef write` gives it. OBS holds only metal of no pin. A piece of metal that joins two pins stops the writer with both names.

OpenROAD lays the same grid from tech/make_tracks.tcl, which layout/tracks.py generates from the [grid] table: vertical tracks at x = 0.24 + k 0.48 and horizontal tracks at y = k 0.42 on Metal1 to Metal5. Our pin-access check and the block's platform both read this file.
