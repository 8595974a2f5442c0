# dds11t

dds11t is an 11-track standard-cell library for IHP SG13G2 at 1.2 V, built for the digital front end of a ROM-less direct digital synthesiser: a 9-bit pipelined phase accumulator (1 + 2x4 bits), the fold that turns the phase ramp into a triangle for the DAC, and the synchronisers for the control word, the mode bit and the reset. The cells sit beside the DAC and the tanh shaper, so every cell carries its own substrate-tap guard ring.

Layout is generated in Python with gdstk. tech/rules.py reads the rule values out of the kit's KLayout DRC decks into tech/rules.toml, tech/template.toml holds every number of the 11-track template with the rule it follows, and each cell's script (cells/NAME/layout.py) places devices and wires in template coordinates. The template is described in doc/template.md.

## Cells in this release

| cell | function | size (um) | area (um2) | nearest kit cell | kit area (um2) |
| --- | --- | --- | --- | --- | --- |
| XOR2_X1 | Y = A ^ B | 4.32 x 4.62 | 19.96 | sg13g2_xor2_1 (3.84 x 3.78) | 14.52 |
| TAP | ring and well ties only | 0.96 x 4.62 | 4.44 | none | |
| FILL1 | ring and wells only | 0.48 x 4.62 | 2.22 | sg13g2_fill_1 (0.48 x 3.78) | 1.81 |

Areas are signoff's lvs figures (XOR2_X1.area_um2 = 19.958) from `signoff run signoff/dds11t.toml` in `make test` on 2026-12-19; sizes are the LEF SIZE lines of lef/NAME.lef. XOR2_X1 is 37% larger than the kit cell. The ring legs and their spacing keep device Activ at least 0.36 um inside each side of the cell, and the 11-track height adds 0.84 um over the kit's 3.78 um.

XOR2_X1 is a NOR2 feeding an AOI21 whose AND term is A & B (ten transistors, cells/XOR2_X1/XOR2_X1.cdl). The NMOS diffusion runs unbroken under all five gates and the PMOS diffusion breaks once. A and B reach their second gates through poly channels drawn under the NMOS and over the PMOS rows, so the cell uses Metal1 only.

TAP and FILL1 have no logic. They take the bench benches/tie_leakage.sp, supply current with the ring tied, at most 1 pA at each corner. Their extracted netlists hold no device (the ties are wires and the well junction is not extracted), so the bench reads 0 pA.

## Build and test

    make          # venv, GDS in build/gds, LEF in build/lef, tracks in build/tech
    make test     # pytest, our ring and pin-access checks, then signoff run signoff/dds11t.toml

`make` makes build/venv from requirements.txt with python3 (3.11) when the venv is missing or older than requirements.txt. `make views` copies the freshly built LEF and tech/make_tracks.tcl over the committed files after a layout or template change; signoff's rebuilt check compares them. `make rules` regenerates tech/rules.toml from the kit.

The sign-off tool is `signoff`, which this project needs on the machine. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every item not met yet and every cell, figure and fault of the request not built yet. No release is cut while signoff/pending holds a row.

signoff/dds11t.limits.toml is the specification's part and is locked. It is copied from the shared lock and never edited.

Other tools used: KLayout (the kit's DRC and our ring check rules/ring.drc), OpenROAD (our pin-access check) with the technology LEF of the ORFS ihp-sg13g2 platform in $FLOW_HOME, Magic, Netgen and ngspice through signoff, Python 3.11 with gdstk, numpy and pytest in build/venv. .ci/run installs the Debian packages that are missing and runs `make` and `make test`.

## Views

The LEF writer layout/lef.py reads each cell's GDS and CDL. A pin's port holds all the Metal1 joined to its pin shapes, the caps of its poly contacts and the source straps on a rail included, and OBS holds only metal of no pin. Metal that joins two pins stops the writer with both names.

tech/make_tracks.tcl lays the template's routing grid for OpenROAD on Metal1 to Metal5 (x = 0.24 + k 0.48, y = k 0.42). layout/tracks.py generates it from tech/template.toml; the pin-access check reads it, and so will the block's platform.

## Pin access

A cell counts only when OpenROAD can reach every pin. rules/pin_access.py runs rules/pin_access.tcl in OpenROAD four times, once for each orientation N, FS, FN and S. Each run places every row cell of the library, abutted in one row on CoreSite11T, with every signal pin on a net of its own, lays the tracks from tech/make_tracks.tcl, routes signals on Metal2 and Metal3 and runs `pin_access`. The check fails when a pin has no access point, when the summary line `#stdCellPinNoAp` is missing or not 0, when `#stdCellPinCnt` differs from the number of signal pins placed, or when openroad is missing, crashes or takes longer than 600 s. The access points of each pin in each orientation go to build/pin_access/report.txt.

| cell | pin | fewest access points over the four orientations |
| --- | --- | --- |
| XOR2_X1 | A | 3 |
| XOR2_X1 | B | 3 |
| XOR2_X1 | Y | 8 |

The figures are from `make access` on 2026-12-20; each pin has the same count in all four orientations. No pin has fewer than two access points, so no pin is listed as weak. A pin with fewer than two would be printed as a note and listed here; it does not fail the check.

The planted case tests/cases/pin_access/XOR2_X1_m2_obs_over_a.lef lays a Metal2 obstruction over pin A and must fail, as must the LEF that the writer gave before ports took their joined metal (XOR2_X1_caps_in_obs.lef). One case is a listed miss: a Metal1 obstruction drawn over the whole of pin A (XOR2_X1_m1_obs_over_a.lef) leaves OpenROAD two access points on A, so the check passes it. We have not traced why OpenROAD's pin access accepts vias inside an obstruction that overlaps the pin.

## Ring rule

The ring rule is ours, not the kit's: every cell's Activ ring is closed except for the two openings at the well edge, each at most the template's ring opening (0.58 um), and every ring segment longer than one site carries a Cont at least every 0.96 um. rules/ring.py runs rules/ring.drc on each cell and on an abutted row of all cells in both orientations and both row flips. The fault tests/faults/ring_opening.patch shortens one ptap leg of XOR2_X1 by 5 nm and must be caught by this check.
