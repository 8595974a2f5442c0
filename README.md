# dds11t

dds11t is an 11-track standard-cell library for IHP SG13G2 at 1.2 V, built for the digital front end of a ROM-less direct digital synthesiser: a 9-bit pipelined phase accumulator (1 + 2x4 bits), the fold that turns the phase ramp into a triangle for the DAC, and the synchronisers for the control word, the mode bit and the reset. The cells sit beside the DAC and the tanh shaper, so every cell carries its own substrate-tap guard ring.

Layout is generated in Python with gdstk. tech/rules.py reads the rule values out of the kit's KLayout DRC decks into tech/rules.toml, tech/template.toml holds every number of the 11-track template with the rule it follows, and each cell's script (cells/NAME/layout.py) places devices and wires in template coordinates. The template is described in doc/template.md.

## Cells in this release

| cell | function | size (um) | area (um2) | nearest kit cell | kit area (um2) |
| --- | --- | --- | --- | --- | --- |
| XOR2_X1 | Y = A ^ B | 4.32 x 4.62 | 19.96 | sg13g2_xor2_1 (3.84 x 3.78) | 14.52 |
| FA_X1 | S = A ^ B ^ CI, CO = majority | 9.12 x 4.62 | 42.13 | none; ABC maps one adder bit onto two sg13g2_xor2_1, sg13g2_and2_1 and sg13g2_a21o_1 | 50.80 |
| DFFRN_X1 | rising-edge flop, RN low clears Q | 11.04 x 4.62 | 51.01 | sg13g2_dfrbpq_1 (12.96 x 3.78) | 48.99 |
| SYNC2RN_X1 | two such stages in series, common clear | 18.72 x 4.62 | 86.49 | two sg13g2_dfrbpq_1 | 97.98 |
| RSTSYNC_X1 | reset synchroniser, Q rises on the second CLK edge after RN meets recovery. The recovery is negative, so an RN that rises just after an edge can give Q on the first | 19.20 x 4.62 | 88.70 | two sg13g2_dfrbpq_1 | 97.98 |
| NAND2_X1 | Y = !(A & B) | 2.40 x 4.62 | 11.09 | sg13g2_nand2_1 (1.92 x 3.78) | 7.26 |
| MUX2_X1 | Y = S ? A1 : A0 | 5.28 x 4.62 | 24.39 | sg13g2_mux2_1 (4.80 x 3.78) | 18.14 |
| INV_X1 | Y = !A | 1.92 x 4.62 | 8.87 | sg13g2_inv_1 (1.44 x 3.78) | 5.44 |
| INV_X4 | Y = !A, four times INV_X1's drive | 3.36 x 4.62 | 15.52 | sg13g2_inv_4 (2.88 x 3.78) | 10.89 |
| BUF_X4 | Y = A, INV_X4's output stage | 4.32 x 4.62 | 19.96 | sg13g2_buf_4 (3.84 x 3.78) | 14.52 |
| TIEHILO | HI = 1, LO = 0 | 3.36 x 4.62 | 15.52 | sg13g2_tiehi and sg13g2_tielo (1.92 x 3.78 each) | 14.52 |
| TAP | ring and well ties only | 0.96 x 4.62 | 4.44 | none | |
| FILL1 | ring and wells only | 0.48 x 4.62 | 2.22 | sg13g2_fill_1 (0.48 x 3.78) | 1.81 |
| FILL2 | ring and wells only | 0.96 x 4.62 | 4.44 | sg13g2_fill_2 (0.96 x 3.78) | 3.63 |

Areas are signoff's lvs figures (for example FA_X1.area_um2 = 42.134, DFFRN_X1.area_um2 = 51.005, SYNC2RN_X1.area_um2 = 86.486, RSTSYNC_X1.area_um2 = 88.704, MUX2_X1.area_um2 = 24.394, INV_X1.area_um2 = 8.8704) from `signoff run signoff/dds11t.toml` on 2026-12-20. Sizes are the LEF SIZE lines of lef/NAME.lef. XOR2_X1 is 37% larger than the kit cell. The ring legs and their spacing keep device Activ at least 0.36 um inside each side of the cell, and the 11-track height adds 0.84 um over the kit's 3.78 um. DFFRN_X1 is 4% larger than sg13g2_dfrbpq_1. The two-stage cells are 12% and 9% smaller than two kit flops, and their two stages share one pair of clock inverters and one ring. The small cells pay most for the ring: one gate column needs 1.53 um between the cell's sides (0.36 um to each ring leg, a contact on each side of the gate), so INV_X1 takes four sites where sg13g2_inv_1 takes three and is 63% larger. NAND2_X1 is 53%, INV_X4 43%, BUF_X4 37% and MUX2_X1 34% larger than their kit neighbours, TIEHILO 7% larger than the kit's two tie cells together, and FILL2 22% larger than sg13g2_fill_2 by the height alone.

XOR2_X1 is a NOR2 feeding an AOI21 whose AND term is A & B (ten transistors, cells/XOR2_X1/XOR2_X1.cdl). The NMOS diffusion runs unbroken under all five gates and the PMOS diffusion breaks once. A and B reach their second gates through poly channels drawn under the NMOS and over the PMOS rows, so the cell uses Metal1 only.

## Full adder

FA_X1 is a mirror adder with output inverters (28 transistors, cells/FA_X1/FA_X1.cdl). The carry stage gives co_n = !(A & B | CI & (A | B)) and the sum stage gives s_n = !(A & B & CI | co_n & (A | B | CI)), each with the same series-parallel network in the NMOS and the PMOS. CO and S are the two inverters on co_n and s_n. Every device is 0.64 um NMOS and 0.96 um PMOS. CI drives one gate pair of the carry stage, so the accumulator's carry chain passes one complex gate and one inverter a bit.

The layout comes from layout/stick.py. The NMOS row runs CO's inverter and the carry stage in one diffusion, breaks once, and runs the sum stage and S's inverter in the other. A runs in the poly channel under the NMOS and B in the one over the PMOS, as in XOR2_X1. The internal nets carry_n1 and sum_n1 ride the lowest Metal1 track and carry_p1 and sum_p1 the highest. For that the cell asks the generator for short supply contacts, which stop below the lowest track and above the highest as signal contacts do. Four branches take Metal2 (co_n, s_n, CO and S), and they block 6 of the 19 vertical Metal2 tracks over the cell.

| figure | FA_X1 | kit adder bit | run |
| --- | --- | --- | --- |
| area (um2) | 42.13 | 50.80 | signoff lvs; `make adder` (Yosys stat of ABC's mapping onto the kit's typical Liberty) |
| CI to CO, CO rising (ps) | 208.5 | 345.2 | `make adder`, OpenSTA at 0.0966 ns input slew and 0.0234 pF on every output |
| CI to CO, CO falling (ps) | 228.3 | 324.7 | as above |

The kit path runs through sg13g2_xor2_1 and then sg13g2_a21o_1, since ABC maps CO = B & (A ^ CI) | A & CI. Both figures come from `make adder` on 2026-12-20, which times FA_X1 from lib/dds11t_typ_1p20V_25C.lib and the kit's mapping from the kit's typical Liberty with benches/adder_carry.tcl.

## Gates, buffers and the tie

NAND2_X1, MUX2_X1, INV_X1, INV_X4, BUF_X4 and TIEHILO are stick cells from layout/stick.py, as the adder and the flops are, and use Metal1 only. The X1 devices are 0.74 um NMOS and 1.12 um PMOS, the widths of the kit's X1 cells.

| cell | circuit | transistors |
| --- | --- | --- |
| INV_X1 | one inverter | 2 |
| INV_X4 | four INV_X1 fingers, A joined in the poly channel under the NMOS | 8 |
| BUF_X4 | an inverter of two fingers into INV_X4's four | 12 |
| NAND2_X1 | A next to the output in the NMOS stack | 4 |
| MUX2_X1 | sn = !S, y0 = !(A0 & sn), y1 = !(A1 & S), Y = !(y0 & y1) | 14 |
| TIEHILO | internal nodes a (low) and b (high) in a loop, HI from a PMOS gated by a, LO from an NMOS gated by b | 8 |

- **MUX2_X1.** The pins are A0, A1, S and Y, as on sg13g2_mux2_1 (the plan's cell table calls the data pins A and B). The kit's cell is one complex gate and an output inverter (12 transistors). In a stick layout every gate column is shared by an NMOS and a PMOS. That gate's NMOS puts A0 in series with the inverted select and its PMOS puts A0 in series with S, so every column order breaks the diffusion rows twice. A scratch search tried 144 pairs of diffusion rows with two breaks, each with 400 random track assignments and both S columns as S's contact, and none of them routed on the five tracks with room for the contacts of A0 and A1. The select inverter and three NAND2 (14 transistors) break the rows once, and a search of the same kind (60 random track assignments for each of 192 row pairs) found five that route, one of them on Metal1 alone. The search scripts are not part of the repository. Y's pull-down is two 0.74 um devices in series, as in NAND2_X1, so Y falls more slowly than it rises.
- **BUF_X4.** With a one-finger input stage the contact of A would sit between the an contact and the next gate column, nearer than M1.b and Gat.b allow on every track. Two fingers put an between A's two gates, so A's contact has room beside the outer one. That doubles A's capacitance over a one-finger stage.
- **TIEHILO.** MN0 (gate b) holds a low and MP3 (gate a) holds b high. The diode-connected MN3 on a and MP0 on b pull the loop out of its wrong state. tests/test_tiehilo_start.py starts the extracted cell with a high, b low and both outputs at the wrong rails at full supply, and requires b to cross half of VDD within 0.2 ns (41 ps on 2026-12-20). Its copy of the netlist without the two diode devices must take longer (1.17 ns in a scratch run). From five starting states, with supply ramps of 1 ns and 1 ps, HI and LO reach their rails within 20 ns. MN2 and MP1 fill the rows beside the output devices and are held off. No gate of the cell is on HI or LO, so a gate tied to either sees only the drain of an on device.
- **Side contacts.** The generator can move a gate's poly contact beside its column, along the track, until its Metal1 keeps M1.b from the branches of the other nets and its pad keeps Gat.b from the neighbouring gates. The contact's Metal1 may then take its end caps in y, which is 0.10 um narrower. A short trunk that must grow to the Metal1 minimum area grows to one side where the other side would meet a branch. The new cells ask for side contacts, and the older cells do not. A scratch script, which is not kept, compared the older five cells' GDS polygon by polygon before and after the change, and found them the same.

| cell | arc | rise (ps) | kit rise (ps) | fall (ps) | kit fall (ps) |
| --- | --- | --- | --- | --- | --- |
| NAND2_X1 | A to Y | 117.4 | 129.5 | 150.0 | 165.6 |
| NAND2_X1 | B to Y | 120.1 | 133.5 | 152.1 | 165.1 |
| MUX2_X1 | A0 to Y | 158.7 | 182.6 | 182.5 | 204.3 |
| MUX2_X1 | A1 to Y | 159.7 | 181.7 | 185.6 | 204.4 |
| MUX2_X1 | S to Y | 188.3 | 218.2 | 208.1 | 238.0 |
| INV_X1 | A to Y | 116.1 | 127.4 | 103.4 | 117.8 |
| INV_X4 | A to Y | 62.1 | 54.2 | 58.7 | 52.7 |
| BUF_X4 | A to Y | 92.1 | 131.1 | 95.5 | 115.6 |
| XOR2_X1 | A to Y | 237.9 | 241.8 | 178.8 | 179.1 |
| XOR2_X1 | B to Y | 260.1 | 236.8 | 178.0 | 176.1 |

The figures are from `make gates` on 2026-12-20, which reads lib/dds11t_typ_1p20V_25C.lib and the kit's typical Liberty (benches/cell_figures.py). Each delay is the table entry at 0.0966 ns and 0.0234 pF. Where a pin pair has one timing group a `when` state (S to Y, XOR2_X1), the slower state is given. The kit's output pin is X for sg13g2_buf_4, sg13g2_mux2_1 and sg13g2_xor2_1. At this point NAND2_X1, MUX2_X1 and INV_X1 are 8 to 14% faster than their kit neighbours, XOR2_X1 is within 2% but for B to Y rising (10% slower), and INV_X4 is 11 to 15% slower than sg13g2_inv_4. BUF_X4 is 17 to 30% faster than sg13g2_buf_4, whose input stage is one 0.74 um NMOS and two 0.84 um PMOS fingers against our two INV_X1 fingers. We have not traced the differences to devices or wiring.

INV_X4 and BUF_X4 are meant to drive four times INV_X1's load at INV_X1's output slew. `make gates` divides their output transitions at 0.0936 pF by INV_X1's at 0.0234 pF, both at 0.0966 ns: INV_X4 gives 0.98 rising and 0.98 falling, BUF_X4 0.98 and 1.01.

TIEHILO has no arcs. Its leakage is 40.8 pW in the Liberty, against 58.1 and 57.8 pW for sg13g2_tiehi and sg13g2_tielo. signoff simulates nothing of the cell but its logic, so tests/test_tiehilo_start.py also holds the Liberty figure within 5% of the mean supply power over the last 50 ns of a 100 ns transient from the settled state (41.0 pW on 2026-12-20).

## Characterisation

char/characterise.py characterises exactly the netlist that `signoff extract signoff/dds11t.toml CELL` writes (build/extracted/CELL.spice), with the kit's models at typ_1p20V_25C (section mos_tt of cornerMOSlv.lib, 1.2 V, 25 C). char/cells.toml gives each cell's ports and output functions, or for a flop its data, clock and clear pins. `make` extracts the cells, characterises them into build/lib/dds11t_typ_1p20V_25C.lib and generates build/verilog/CELL.v. `make views` copies both over the committed lib/ and verilog/, which signoff's rebuilt check compares with the build.

The characteriser and the flop energy bench run ngspice through one module, sim/ngspice.py: the kit's paths, its model library and .spiceinit, the ngspice command, one run folder for each worker and the pool that feeds them, batch and pipe-mode runs with ngspice's own counts of each run, `signoff extract` and the reading of its netlists, and the reading of measures. char/spice.py keeps what is the characteriser's own: its thresholds, decks and load sweeps. tests/spice_bench.py takes the kit's paths from the same module. Liberty is read through liberty-parser.

| item | value |
| --- | --- |
| input slews, 20% to 80% (ns) | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| output loads (pF) | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |
| delay | input 50% to output 50% |
| transition | output 20% to 80%, slew_derate 1 |
| driver | a straight ramp, full swing in slew / 0.6 |
| pin capacitance | charge from the input source over VDD, averaged over the side states at 0.0966 ns and 0.0234 pF |
| leakage | every input state, power from VDD and from the inputs held high |

The index values are the kit's, so our tables and the kit's compare point by point.

- **Decks.** One deck covers one arc in one side state at one input slew. The input rises and falls once, so each transient gives both output edges. One ngspice in pipe mode holds the deck and runs the seven loads in rising order: each run alters the load and the input's corners and starts a new transient, so the netlist is expanded once a deck. Each edge is followed by half an input ramp, 0.5 ns and 40 ns per pF of load over the drive (4 for INV_X4 and BUF_X4 in char/cells.toml). The output must lie within 0.1% of VDD of its rail when each charge window closes. A load where it does not runs again with the 0.5 ns and the load's share doubled, at most three runs, and the last run is judged. The step limit is a tenth of the output edge, 0.05 ns plus 5 ns per pF of load over the drive, or of the shorter full-swing output edge that the load before gave where that is longer, since an edge only slows with more load. With the X1 step at 0.18 pF (95 ps), signoff's arcs check found BUF_X4's rise transition at 0.3294 ns 5.1% above its own ngspice run.
- **Side states.** A pair of pins whose side states all give the same sense is one timing group with no `when`. At each grid point it takes the slowest side state: the state with the larger cell_rise gives cell_rise, rise_transition and rise_power, and likewise for the fall. FA_X1's CO arcs are written this way. A non-unate pair (XOR2_X1, FA_X1's S) has one timing group per side state, with its `when` and `sdf_cond`.
- **Internal energy.** An edge's energy is VDD times the charge from VDD less the charge into the load where the output rises, less leakage over the window. On the edge where the output falls as the input rises, VDD takes charge back through the input's gate and wiring capacitance, so that edge alone comes out negative at many points (as some of the kit's own entries do). Each edge's energy must be finite, and rise_power plus fall_power, the energy of a whole input cycle, must be positive.
- **Step settings.** At the largest loads the internal energy is a small difference of two large charges. We compared two full runs on 2026-12-20, one with three input ramps, 100 ns per pF and 20 steps an output edge after each edge and one with the settings above (a scratch comparison whose script is not kept). Delays and transitions moved by at most 2.2%, except one fall transition of a CO arc of FA_X1 that moved 7.0%, which we have not traced. Energies moved by up to 4.4% of the cycle energy at loads up to 0.0648 pF, 7.7% at 0.108 and 0.18 pF and 15.7% at 0.3 pF, so we take the energies at the two largest loads as good to about that much.
- **Failures.** The run stops, naming cell, arc, slew and load, on an ngspice error or non-zero exit, a `.meas` that fails, an output that does not switch or does not settle, and a delay, transition, capacitance, leakage or cycle energy that is not a finite positive number. A missing or garbled netlist or LEF, a port list that differs from char/cells.toml and an unknown corner stop it too.
- **Runs.** A pool as wide as the machine runs one single-threaded ngspice a deck or a constraint table, each worker in its own folder build/char/CORNER/wN. Every run is counted (section Cost of characterisation), and the script prints the runs, loads, iterations and count of each cell and of the corner, with the ngspice CPU time as information. build/char/CORNER_cost.json holds them.

### Sequential cells

DFFRN_X1, SYNC2RN_X1 and RSTSYNC_X1 are described in char/cells.toml by their data, clock and clear pins, the number of stages and the stored net, the net that holds the first stage's value (Q for DFFRN_X1, q1 for the two-stage cells). char/sequential.py builds their decks and constraint searches, and the characteriser runs them on the same pool as the gates.

| group | what the Liberty gives | how it is measured |
| --- | --- | --- |
| ff | one `ff` group a stage; the second stage of SYNC2RN_X1 and RSTSYNC_X1 loads IQ1, and RSTSYNC_X1's first stage loads "1" | from the cell table |
| CLK to Q | rising_edge, non_unate, 7 x 7 delay, transition and energy tables; RSTSYNC_X1 has the rising tables only | clock edges at the table's slew after set-up edges; the second edge for the two-stage cells. A set-up edge that moves Q waits as a measured edge does, one that moves only nodes inside the cell waits 0.5 ns |
| RN to Q | clear, positive_unate, cell_fall, fall_transition and fall_power | Q falls from 1 in each state of CLK and D; the slowest state gives each grid point |
| setup, hold | setup_rising and hold_rising of D, rise and fall constraint, 4 x 4 | bisection |
| recovery, removal | recovery_rising and removal_rising of RN, 4 x 4 | bisection |
| pulse widths | min_pulse_width of CLK high and low and of RN low, 4 points | bisection |
| input energy | internal_power of CLK with D held at either level and Q equal to it, of D with CLK high and with CLK low in each state of RN, of RN in each state of CLK and D with Q low, 7 points | both edges of the pin, no output moving |
| leakage | every state of the inputs and Q | operating point started from the levels a set-up transient leaves |

- **Constraint grid.** The 4 x 4 grid is the kit's, 0.0186, 0.51636, 1.263 and 2.5074 ns on both axes. Rows are the constrained pin's slew and columns the related pin's. Offsets run between the 50% points of the two edges.
- **Pass.** A trial passes when the stored net reaches 90% of its swing towards the value the cell should hold, and is still there, one window after the later of the two edges. A clear pulse must clear Q as well as q1. The window is 1.5 times the time from CLK's 50% point to the stored net's 90% point with relaxed timing, measured at each related slew. Q carries 0.001 pF, the tables' least load, during the trials. In scratch runs a CLK pulse of 120.8 ps at 0.0186 ns left DFFRN_X1's Q low again after it had risen halfway with 0.001 pF on Q, while a 115 ps pulse latched with 0.0234 pF, and signoff's arcs check had failed the 115 ps that a characterisation with 0.0234 pF gave. We take the difference to be the output inverter's kick back into the slave node through its gate-drain capacitance, which we have not measured.
- **Set-up.** A trial sets the stored value up with edges of 0.0186 ns in one of two ways, and each point of a setup, hold, recovery or removal table takes the worse of the two. An idle flop has seen no clock edge since RN rose, but for one that stores a 1 where the trial needs it. A running flop has seen one clock pulse a stage that stored the old value in every stage, or as many pulses during the clear for a recovery or removal, the last of them high for 0.625 ns, half the front end's period. While CLK is high the master keeper's PMOS stack node (master_keep_p in DFFRN_X1, master1_keep_p in the two-stage cells) follows m, so after a stored 0 it is lower than the operating point leaves it and the master takes a new 1 later. A point searches with the set-up that was worse at the point before, the running one at a table's first point. The other set-up then runs at the value found, and where it fails there the search goes on upward with both. Pulse widths have the idle set-up alone. Against the idle set-up alone, the running one lengthens the setup of D rising by 2 to 20 ps in DFFRN_X1 and by 2 to 27 ps in SYNC2RN_X1, and recoveries, removals and SYNC2RN_X1's hold of D rising by up to 6 ps. The other tables moved by at most the search's bracket of 1 ps (`make lib` on 2026-12-21). tests/test_running_setup.py runs the setup of D rising of both cells through Q at 0.51636 ns on both pins, from an idle start and after a CLK edge that stored 0 a 1.25 ns period before, and requires Q to take the new value at the Liberty value.
- **High time.** The longer CLK is high before the measured edge, the lower the keeper node goes and the longer the setup of D rising. In scratch runs on 2026-12-21, whose scripts are not kept, DFFRN_X1 at 0.51636 ns on both pins needed 22.7, 25.0, 26.0, 26.6 and 27.1 ps after CLK was high for 0.1, 0.625, 2.5, 10 and 40 ns, and SYNC2RN_X1 needed -78.5, -72.3, -71.1, -70.1 and -69.3 ps. The low time after the pulse moved it by at most 0.2 ps between 0.35 and 19.75 ns. So the Liberty holds for CLK high for at most half the front end's period, and a clock that stays high longer needs about 1 ps more for each factor of 4 in its high time. tests/test_running_setup.py keeps a clock of 20 ns period as a listed miss (strict xfail).
- **Search.** Each table is one ngspice process in pipe mode, which alters the sources and runs a new transient, so the netlist is expanded once a table. Every trial repeats the set-up edges. Starting the trials from an operating point with the set-up's levels as `.nodeset` moved DFFRN_X1's hold of D rising by up to 78 ps at the slowest D, because the floating nodes of the keeper stacks then sit at their DC levels (master_keep_p at 1.16 V against the 1.35 V that the edges leave). The relaxed run at each slew also gives the shape of the first row and column: a later internal clock shortens a setup or recovery and lengthens a hold or removal by about the change of the relaxed clock-to-stored time, a slower constrained edge lengthens a setup or recovery and shortens a removal about as much, and a pulse width grows with its own slew. So a point on the first row or column starts from the point before moved by that change, with a first step of 16 ps, or, with two points before, from their change scaled to the change of that time, with 8 ps; a hold down the first column starts from the point before. A point inside the grid starts from the plane through three found neighbours with 4 ps, and the first point from 0 (half the relaxed time for a pulse width) with 32 ps. From the start the search steps away in the direction the first trial shows, each step twice the last plus the first, up to six steps, until the outcome changes; past that the run fails, naming cell, pin, check and slews. The bisection then takes a counted number of steps to a bracket of 1 ps and keeps its passing end. The step limit is 10 ps. In scratch runs on 2026-12-20, whose scripts are not kept, 5 ps gave the same values for DFFRN_X1's setup of D rising at two slews, and 15 ps moved SYNC2RN_X1's holds at the slowest slews by up to 8 ps.
- **Energy.** An edge's energy is VDD times the charge from VDD over its window, less the load's charge where Q rises, less leakage. An input that moves no node of the cell only trades charge with VDD through junction and coupling capacitance, so its cycle energy is zero but for the integration; the characteriser allows it 0.0005 pJ below zero and no more.
- **Leakage.** A floating node between two off transistors settles through leakage alone, over microseconds, so a transient would have to run that long. Each state is set up with fast edges in a short transient that prints every net of the cell at its end, and an operating point then starts from those levels with `.nodeset`. It keeps the latches in the state set up, which the run checks on Q, and lets the floating nodes find their DC level.
- **Two-stage cells.** signoff does not simulate the constraints of SYNC2RN_X1 and RSTSYNC_X1, which have `vectors` for their logic. tests/test_two_stage_constraints.py runs each of them again through Q after the second clock edge at one grid point (constrained slew 0.51636 ns, CLK 0.0186 ns), with its own decks in tests/cases/two_stage/. It requires Q to be right at the Liberty value and wrong 30% shorter. Ten of its fourteen cases pass. Four are listed misses (strict xfail) and stand in signoff/pending: SYNC2RN_X1's hold of D rising (9 ps) and recovery (4.7 ps), and RSTSYNC_X1's recovery (9.1 ps) and removal (-0.1 ps) still work 30% shorter. Through Q these limits lie a few ps lower than the Liberty gives. In a scratch probe of the hold, q1 stood at 0.41 to 0.74 V 0.3 ns after the edge for holds of 0 to 9 ps and had settled by 0.5 ns, after the window closed and long before the second stage samples it.
- **Energies signoff does not simulate.** signoff finds no input sequence that shows the input energies of the two-stage cells or RSTSYNC_X1's CLK to Q energy. tests/test_flop_energy_second_sim.py simulates nine of them again with its own decks in tests/cases/flop_energy/, at 0.0966 ns and 0.0234 pF, and holds each edge within 10% of the Liberty. On 2026-12-20 they agreed within 0.5%, except the two negative RN release energies, which came out 2.7% and 5.7% smaller in magnitude.

### Views

char/liberty.py writes the Liberty through the liberty-parser package. The package writes a float with all its digits, so every number is formatted to five significant digits first and handed over as a string; a rebuild then gives the same file. char/verilog.py reads the Liberty and writes one behavioural module a cell, with an `assign` from each output's function and a specify block whose delays are cell_rise and cell_fall at the middle grid point (0.3294 ns, 0.0648 pF), the largest over the `when` groups of a pin pair.

For a cell with `ff` groups the module holds one register a group, loaded in one `always @(posedge CLK or negedge RN)` block with nonblocking assignments, so SYNC2RN_X1 and RSTSYNC_X1 show their two-cycle latency. The specify block has the edge paths `(posedge CLK => (Q +: ...))` and `(negedge RN => (Q +: 1'b0))`, `$setuphold`, `$recrem` and `$width`, each constraint interpolated from its table at 0.3294 ns on both axes. Icarus prints a warning for every timing check and acts on none, so the checks sit inside `ifndef __ICARUS__`. Yosys's `read_verilog -specify` refuses `$width`, so the widths also sit inside `ifndef YOSYS`.

### Cost of characterisation

The characteriser's cost is a count, not a time, since the CPU time of the same runs moves by up to half on these machines (30.6 and 44.1 CPU-minutes for the same commit). Around each run, a transient of a load sweep or a trial of a search, the runner prints ngspice's `rusage traniter`, `rusage accept` and `rusage rejected` just before and just after it and takes the differences. ngspice starts its counts again after a `reset` and adds them up without one, and the differences hold either way. A block with a count missing, garbled or printed twice, or a count line outside a block, fails the characterisation (sim/ngspice.py, `read_counts`).

A run costs its netlist's transistors times its transient iterations, and each netlist load costs the transistors times L, 330 iterations of the same devices. L comes from twenty runs of DFFRN_X1's setup trial deck with a `reset` before each and without: on 2026-12-21 one reset took 58 ms of CPU against 0.176 ms for one transient iteration by ngspice's own transient time and count, which is 330 (a scratch comparison, whose script became char/split.py). ngspice's own expansion and parsing times for the same runs gave 338 in that run and up to 577 in later ones. A leakage operating point counts its load and no iterations. The characteriser prints the runs, loads, iterations and count of each cell and of the corner, with the ngspice CPU time as information, and writes them to build/char/CORNER_cost.json. `make cost` runs the same characteriser at slow_1p08V_125C and fast_1p32V_m40C without writing their Liberty, and `python -m char.cost` prints the three counts beside the baseline. tests/test_cost.py holds the build's three counts together to the baseline, and stands as a listed miss (strict xfail) while signoff/pending holds `request:figure:characterisation_cost`.

| cell | transistors | baseline runs | baseline loads | baseline count | cut runs | cut loads | cut count | cut over baseline | slow_1p08V_125C | fast_1p32V_m40C |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| XOR2_X1 | 10 | 200 | 228 | 2802000 | 200 | 32 | 1792570 | 0.640 | 2116500 | 1810550 |
| FA_X1 | 28 | 890 | 1016 | 34909504 | 890 | 134 | 23889488 | 0.684 | 22829856 | 23874200 |
| DFFRN_X1 | 26 | 1273 | 1389 | 42467178 | 1264 | 140 | 32466876 | 0.765 | 36095124 | 30006938 |
| SYNC2RN_X1 | 46 | 1283 | 1399 | 84312342 | 1306 | 140 | 67523262 | 0.801 | 76332906 | 61367266 |
| RSTSYNC_X1 | 45 | 575 | 627 | 34522245 | 593 | 64 | 26293950 | 0.762 | 28679670 | 24104205 |
| NAND2_X1 | 4 | 102 | 116 | 552580 | 102 | 18 | 330060 | 0.597 | 311416 | 337984 |
| MUX2_X1 | 14 | 302 | 344 | 5751788 | 302 | 50 | 3918250 | 0.681 | 3707536 | 3912566 |
| INV_X1 | 2 | 51 | 58 | 135546 | 51 | 9 | 81484 | 0.601 | 78966 | 83626 |
| INV_X4 | 8 | 51 | 58 | 936824 | 51 | 9 | 360856 | 0.385 | 340368 | 377968 |
| BUF_X4 | 12 | 51 | 58 | 1399320 | 51 | 9 | 716280 | 0.512 | 675084 | 742008 |
| TIEHILO | 8 | 1 | 1 | 2640 | 1 | 1 | 2640 | 1.000 | 2640 | 2640 |
| all | | 4779 | 5294 | 207791967 | 4811 | 606 | 157375716 | 0.757 | 171170066 | 146619951 |

- **Baseline.** The characteriser of commit 6b1c30e, which counts but has not been cut, at typ_1p20V_25C: 207791967 in two `make lib` runs on 2026-12-21, with the same runs, loads and iterations in both, and 26.60 and 24.21 CPU-minutes (202 and 201 s on 8 workers).
- **Cut.** typ_1p20V_25C costs 157375716, 0.757 of the baseline, and the three corners together 475165733, 2.287 of it, in `make lib` and `make cost` on 2026-12-21 (19.68, 20.23 and 15.06 CPU-minutes). The searches' running set-up (section Sequential cells) added 30649538 at typ_1p20V_25C to the cut's 126726178 before it. The budget asks for at most 1.0, so `request:figure:characterisation_cost` stands. All three corners pass the characteriser's own checks. At slow_1p08V_125C 92 loads of the decks ran again with the settling doubled.
- **Where the cut came from.** Netlist loads went from 5294 to 606: a sweep or a search runs in one ngspice, which alters the load and the sources and starts a new transient, in place of `alterparam` and `reset` before every run. Set-up edges of the flops that move only nodes inside the cell wait 0.5 ns in place of 0.5 ns and 40 ns a pF, the gates' settling follows the drive, and the gates' decks stop one step after the fall's window in place of one input ramp after it. The step limit of a load follows the output edge that the load before gave (section Characterisation). A search's first row and column start from the relaxed clock-to-stored time, which took DFFRN_X1's searched trials from 908 to 725, and the relaxed runs leave 0.5 ns in place of 1 ns on either side, which moved their clock-to-stored times by at most 1 fs.
- **CI.** On a fresh clone of commit 522c598 on 2026-12-21, `.ci/run` gave the same three counts. The characterisation stage took 145 s on 8 cores and 528 s confined to 2 (347 and 1313 s before the cut), and the corners stage 246 and 965 s. ngspice's CPU for typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C was 18.23, 15.47 and 15.73 CPU-minutes on 8 cores and 17.17, 16.20 and 15.36 on 2. With the running set-up, on fresh clones of commit 0d83977 run side by side, `.ci/run` gave the same three counts as `make lib` and `make cost`. The characterisation stage took 212 s on 6 cores and 555 s on 2, and the corners stage 337 and 1015 s. ngspice's CPU for the three corners was 17.99, 19.62 and 12.87 CPU-minutes on 6 cores and 17.77, 17.69 and 15.60 on 2.
- **Where it goes now.** The decks cost 66727128 at typ_1p20V_25C and the searches 89263511. In the decks at 0.001 pF, which are a third of the decks' iterations, a step limit of 5 ps holds through input ramps of up to 4.18 ns and the settling after them, where only the charge integral is measured. In the searches a point takes 8.6 trials and each trial repeats its set-up edges, which for a running flop hold CLK high for 0.625 ns.
- **Tried and not kept.** Each was run on the whole library at typ_1p20V_25C on 2026-12-21, and none of their scripts is kept.
  - Trials started from an operating point with the set-up's levels as `.nodeset`: DFFRN_X1's hold of D rising moved by up to 78 ps (section Sequential cells). Started from those levels with `.ic` and `uic`, one trial's clock-to-stored time moved from 0.350 to 0.416 ns.
  - Settling after a gate's edge of a tenth of its ramp and 0.2 ns: 5% fewer, and 28 points past the accuracy bar, among them FA_X1's CO energy at 2.5074 ns and 0.18 pF 7% from the reference.
  - Fine steps only around the output edges that the two larger loads predict, set by breakpoints of a separate source, with a longer step limit elsewhere: the gates took 14% more iterations than with the limit throughout, and 54% more with a check that each edge lay inside its stretch, since many loads then ran again.
  - Measured edges of the input-power decks that move no output waiting without the load's share: 1% fewer and 34 points past the bar, all input energies.

**Count against CPU.** char/split.py runs, for each flop, one clock-arc deck (the seven loads five times) and one search table's trial deck (40 trials), with a `reset` before each run and without, and prints ngspice's time split, the count and the least CPU time of three sessions. On 2026-12-21 (`python -m char.split`, a quiet machine):

| runs of | runs | reset | CPU (s) | expansion and parsing (s) | transient (s) | iterations | count |
| --- | --- | --- | --- | --- | --- | --- | --- |
| DFFRN_X1 CLK->Q, slew 0.3294 ns | 35 | each run | 6.62 | 2.372 | 4.509 | 35065 | 1220570 |
| DFFRN_X1 CLK->Q, slew 0.3294 ns | 35 | none | 5.05 | 0.068 | 4.415 | 35065 | 920270 |
| DFFRN_X1 setup_rising rise of D against CLK | 40 | each run | 5.14 | 3.091 | 2.595 | 17981 | 819286 |
| DFFRN_X1 setup_rising rise of D against CLK | 40 | none | 3.02 | 0.074 | 2.407 | 17981 | 476086 |
| SYNC2RN_X1 CLK->Q, slew 0.3294 ns | 35 | each run | 14.90 | 4.249 | 11.327 | 50075 | 2849930 |
| SYNC2RN_X1 CLK->Q, slew 0.3294 ns | 35 | none | 11.78 | 0.120 | 10.887 | 50075 | 2318630 |
| SYNC2RN_X1 setup_rising rise of D against CLK | 40 | each run | 7.59 | 4.794 | 3.869 | 17803 | 1441318 |
| SYNC2RN_X1 setup_rising rise of D against CLK | 40 | none | 4.51 | 0.126 | 3.750 | 17803 | 834118 |
| RSTSYNC_X1 CLK->Q, slew 0.3294 ns | 35 | each run | 8.58 | 4.267 | 5.140 | 23865 | 1608525 |
| RSTSYNC_X1 CLK->Q, slew 0.3294 ns | 35 | none | 5.95 | 0.163 | 5.077 | 23865 | 1088775 |
| RSTSYNC_X1 recovery_rising rise of RN against CLK | 40 | each run | 7.19 | 5.025 | 3.283 | 14223 | 1248885 |
| RSTSYNC_X1 recovery_rising rise of RN against CLK | 40 | none | 3.96 | 0.200 | 3.036 | 14223 | 654885 |

Without the resets the count of each pair falls by 0.754, 0.581, 0.814, 0.579, 0.677 and 0.524 and its CPU by 0.764, 0.587, 0.791, 0.594, 0.693 and 0.551, so the two move by the same factor within 5%. Over the whole corner, from the baseline to the cut of commit 1e610b3, before the running set-up, the count moved by 0.610 and the CPU by 0.644 and 0.708 against the two baseline runs; the decks by 0.639 in count and 0.772 in CPU, and the searches by 0.575 and 0.511 (baseline's first run against the cut's `make lib`).

**Accuracy.** A fixed sample runs at a quarter of the baseline's step limit as a reference: every cell with logic at the three largest slews and the two largest loads, and one constraint table of each flop (DFFRN_X1's setup of D rising, SYNC2RN_X1's hold of D falling, RSTSYNC_X1's recovery). tests/cases/char_accuracy/reference.py runs it with the characteriser of the tree it is given, and the reference there was run with the baseline's tree (commit 6b1c30e); the reference's and the baseline's results are committed beside it. `python -m char.accuracy` compares a cut's results with both. A point passes when the cut is no further from the reference than the baseline is, plus 1% or 1 ps for delays and transitions, 2 ps for constraints and 2% of the point's cycle energy (rise plus fall) for energies; pin capacitance and leakage must lie within 1% of the reference. The largest distances of the cut of 2026-12-21 (`make lib`):

| figure | baseline to reference | cut to reference |
| --- | --- | --- |
| delay | 48.35 ps | 49.40 ps |
| transition | 8.00 ps | 11.78 ps |
| energy, of the cycle energy | 389.47% | 164.77% |
| pin capacitance | 0.92% | 0.94% |
| leakage | 0.00% | 0.00% |
| constraint | 2.00 ps | 20.01 ps |

The largest delay distances are at 0.3 pF, where the baseline's step limit of 155 ps is itself 4% from the reference. The energy column's largest figures come from inputs that move no node of the cell, whose cycle energy is nearly zero. The reference and the baseline start every constraint trial idle, while the cut takes the worse of a running and an idle set-up (section Sequential cells). So the constraint row and its twenty points past the bar, DFFRN_X1's setup of D rising at fifteen points and RSTSYNC_X1's recovery at five, measure the set-up's change and not the step's. The sample's three tables run again at the quarter step with this tree lie within 2.0 ps of `make lib`, which is the constraint bar (reference.py with the three flops alone, a scratch run on 2026-12-21 whose results are not committed). Four more points are past the bar and are listed misses:

- SYNC2RN_X1 RN to Q at 1.263 ns and 0.3 pF, fall_power 0.0544 pJ against the reference's 0.0392 and the baseline's 0.0459. The clear arc takes the side state with the larger cell_fall, and CLK low with D high and with D low differ by 5 fs in the cut and by 145 fs the other way in the baseline, so the two take the energies of different states, 8.4 fJ apart.
- DFFRN_X1's D energy with CLK high at 2.5074 ns (rise), and SYNC2RN_X1's D energy with CLK high at 0.6408 ns (rise) and 2.5074 ns (fall): each within 1.5e-6 pJ of the reference, against bars of 2e-7 to 7e-7 pJ, 2% of cycle energies near zero.

signoff's arcs check re-simulates every arc at 5% or 2 ps.

## Flip-flops

The three sequential cells are built from one master-slave stage with transmission gates and an asynchronous active-low clear.

| net | meaning |
| --- | --- |
| clkn, clkp | CLK inverted once and twice by the cell's own clock inverters |
| m | master node, fed from D while CLK is low |
| mn | NAND(m, RN), the master's output, forced high by RN low |
| s | slave node, fed from mn while CLK is high and pulled high by RN low |
| sn | inverse of s, the input of the slave keeper |
| Q | output inverter on s |

The master keeps its state through a clocked inverter from mn back to m while CLK is high. The slave keeps its state through a clocked inverter from sn back to s while CLK is low, whose NMOS stack is cut by RN, and a PMOS driven by RN pulls s high. RN low therefore sets mn and s high and Q low whatever CLK does, and neither keeper fights the clear. DFFRN_X1 has 26 transistors (cells/DFFRN_X1/DFFRN_X1.cdl).

SYNC2RN_X1 puts two stages on one pair of clock inverters. The first stage's slave inverter drives the net q1, which is the second stage's D, so q1 has a plain name in the extracted netlist for the characterisation and the metastability study. The first stage's master loop (NAND and keeper) is widened to 0.64 um NMOS and 0.96 um PMOS against 0.42 and 0.64 in the other latches, which should shorten its regeneration time. The synchroniser study will measure that time constant, which is not measured yet. RSTSYNC_X1 is SYNC2RN_X1 with the first D tied high. Its first input gate is then the PMOS alone, pulling m1 up while CLK is low.

The layouts come from layout/stick.py, which draws a single-row cell from two strings, the NMOS and the PMOS diffusion with their gate columns. Every column is one poly line shared by an NMOS and a PMOS. clkn runs in a poly channel under the NMOS row and clkp in one over the PMOS row, so every clocked gate reaches its clock without metal. The other nets run on five Metal1 tracks between the rows (y = 1.26 to 2.94, on the pin grid), each net on the track that its cell script names. A contact reaches its track on Metal1, or through Via1 and a short vertical Metal2 where Metal1 would cross another net. The tracks were chosen with a search over assignments that keeps every route legal and the Metal2 count low. The script that searched is not part of the repository, and the tracks are fixed in each cell script.

| cell | Metal2 branches | vertical Metal2 tracks that a branch blocks |
| --- | --- | --- |
| DFFRN_X1 | 10 | 14 of 23 |
| SYNC2RN_X1 | 17 | 21 of 39 |
| RSTSYNC_X1 | 16 | 20 of 40 |

A track counts as blocked when a 0.20 um Metal2 wire on it would come within M2.b of a branch. The Metal2 goes to the LEF's OBS, so the router cannot pass a vertical wire over those columns of a flop. This is the main weakness of these layouts, since the kit's flop uses Metal1 only. Most branches cross the long trunks of RN, s and mn.

### Timing beside the kit's flop

| figure | DFFRN_X1 | sg13g2_dfrbpq_1 |
| --- | --- | --- |
| CLK to Q, Q rising (ps) | 331.4 | 259.6 |
| CLK to Q, Q falling (ps) | 292.7 | 246.8 |
| setup, D rising (ps) | -5.6 | 126.1 |
| setup, D falling (ps) | 20.3 | 120.7 |
| hold, D rising (ps) | 52.7 | -71.6 |
| hold, D falling (ps) | 4.0 | -42.8 |
| leakage, mean of the states (pW) | 318.5 | 510.5 |
| area (um2) | 51.0 | 49.0 |

| cell | area (um2) | leakage (pW) | two sg13g2_dfrbpq_1: area, leakage |
| --- | --- | --- | --- |
| SYNC2RN_X1 | 86.49 | 543.3 | 97.98, 1021.0 |
| RSTSYNC_X1 | 88.70 | 564.1 | 97.98, 1021.0 |

The figures are from `make flops` on 2026-12-21, which reads lib/dds11t_typ_1p20V_25C.lib and the kit's typical Liberty. Delays are the tables' entries at 0.0966 ns and 0.0234 pF. Setup and hold are interpolated in both 4 x 4 tables at 0.0966 ns on both pins, which lies between the first two index points. Our flop's setup is 100 to 132 ps shorter and its hold 47 to 124 ps longer than the kit's, and its CLK to Q is 46 to 72 ps longer. The hold of DFFRN_X1 is positive (53 ps for D rising), so a path from one of our flops to the next needs at least that much delay beyond the clock skew. We have not measured which part of the circuit sets that shift. The kit's constraint criterion is not stated in its Liberty, so part of the gap may be in the criterion and not in the circuits.

## Flop energy beside the kit's flop

benches/energy.py (`make energy`) runs DFFRN_X1, SYNC2RN_X1 and RSTSYNC_X1 beside the kit flop sg13g2_dfrbpq_1 on one bench: one sg13g2_dfrbpq_1 beside DFFRN_X1, two in series beside SYNC2RN_X1, and two in series with the first D tied high beside RSTSYNC_X1. All four cells are extracted at build time by `signoff extract signoff/dds11t.toml DFFRN_X1 SYNC2RN_X1 RSTSYNC_X1 sg13g2_dfrbpq_1`; no extraction is committed. The bench runs at typ_1p20V_25C (mos_tt, 1.2 V, 25 C) with a 500 MHz clock of 50 ps edges, RN released at 2 ns, 5 fF on Q, and 16 cycles counted after 4 of settling. Each cell and kit arrangement has its own supply and its own CLK, RN and D sources.

- **Energy a cycle.** D changes every other cycle, 0.5 ns after a rising CLK edge, so Q changes on every second edge. The energy is the supply's, plus VDD times the charge that the CLK source delivers from the start of each rising edge to the start of the falling one, plus VDD times the charge that the D source delivers from the start of each rising D edge to the start of its falling one. Both our cells and the kit's are counted this way. The cycle deck is benches/energy.sp, which the script writes (its title line says so) and which signoff runs as the bench named energy. The script runs the same circuit, stimulus and measures with the extracted netlists and adds its own reads of Q.
- **Energy of each clock edge.** This is the held deck, with D held high and so Q high. The rising edge counts the supply's energy and the CLK source's from the start of the rising edge to the start of the falling one. The falling edge counts the supply's energy from the start of the falling edge to the start of the next rising one. Both are means over the 16 counted cycles.
- **Leakage.** The leakage deck has one instance for each state of D, Q and RN, with CLK low. Each state is set up with PWL edges: RN released, the stored level clocked through every stage, then D set. The deck runs to 10 us with Gear's method and a 1 us step limit; the trapezoidal rule rang on those long steps and moved the currents by a quarter from point to point. Leakage is the power that the supply and the high inputs deliver at 10 us. It must lie within 2% of its value at 5 us.
- **Checks that stop the run.** The script stops, naming the cell and the deck, on an ngspice error, a failed or missing measure, a missing or stale netlist, a Q that is off its rail or does not follow D before any counted rising edge (one edge later for DFFRN_X1 and the kit flop, two for SYNC2RN_X1 and the kit pair, and for RSTSYNC_X1 high from the third edge after RN rises), and a state that the leakage deck does not hold.

Figures from `make energy` on 2026-12-21 (ngspice-45, 13 decks):

| cell | energy a cycle (fJ) | supply (fJ) | CLK source (fJ) | D source (fJ) | rising edge, D held (fJ) | falling edge, D held (fJ) | leakage, mean of states (pW) | ratio to the kit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DFFRN_X1 | 34.61 | 28.46 | 3.29 | 2.86 | 9.98 | 10.81 | 309.7 | 0.785 |
| sg13g2_dfrbpq_1 | 44.07 | 38.55 | 4.78 | 0.74 | 13.63 | 13.03 | 458.2 | |
| SYNC2RN_X1 | 58.12 | 50.55 | 3.33 | 4.24 | 15.14 | 17.63 | 519.0 | 0.673 |
| two sg13g2_dfrbpq_1 | 86.32 | 76.03 | 9.55 | 0.74 | 27.26 | 26.07 | 892.3 | |
| RSTSYNC_X1 | 32.88 | 29.59 | 3.30 | | 14.30 | 18.59 | 545.4 | 0.617 |
| two sg13g2_dfrbpq_1, first D tied high | 53.32 | 43.77 | 9.55 | | 27.26 | 26.07 | 905.7 | |

| cell | D0 Q0 RN0 | D1 Q0 RN0 | D0 Q0 RN1 | D1 Q0 RN1 | D0 Q1 RN1 | D1 Q1 RN1 |
| --- | --- | --- | --- | --- | --- | --- |
| DFFRN_X1 (pW) | 273.4 | 268.0 | 279.2 | 385.3 | 322.0 | 330.1 |
| sg13g2_dfrbpq_1 (pW) | 395.0 | 395.1 | 423.8 | 535.7 | 516.3 | 483.5 |
| SYNC2RN_X1 (pW) | 438.0 | 431.3 | 454.7 | 579.7 | 593.9 | 616.4 |
| two sg13g2_dfrbpq_1 (pW) | 790.0 | 790.1 | 847.6 | 959.5 | 999.8 | 966.9 |

RSTSYNC_X1 leaks 431.4, 588.6 and 616.2 pW with Q low and RN low, Q low and RN high, and Q high; the tied kit pair leaks 790.1, 959.9 and 967.0 pW.

What the figures say:
- **Energy.** Each of our cells stands below the kit's on this bench: 0.785 for DFFRN_X1 and 0.673 for SYNC2RN_X1 against the specification's bound of 1.0, and 0.617 for RSTSYNC_X1, which has no bound. signoff judges the first two as the rows dffrn_energy_vs_kit and sync2rn_energy_vs_kit at typ_1p20V_25C and gave the same figures.
- **Where ours is above the kit's.** Our D pins take more charge: DFFRN_X1's D source delivers 2.86 fJ a cycle against the kit flop's 0.74 fJ. Its D drives a transmission gate into the master latch, and the source charges the latch node through it, while the kit flop's D drives only gates. SYNC2RN_X1's D source delivers 4.24 fJ against the kit pair's 0.74 fJ, for the same reason. Clock-to-Q is longer too: 223.9 ps (Q rising) and 196.7 ps (Q falling) for DFFRN_X1 against 152.3 and 162.1 ps for the kit flop on the same bench. DFFRN_X1's clock inverters are 0.42 and 0.64 um wide against the kit flop's 0.74 and 1.12 um, and its transmission gates are no wider than 0.64 um. That saves energy and costs speed; how much of the clock-to-Q gap each part makes has not been measured.
- **Leakage.** Ours is lower in every state.

Checks beside the figures, each from the same run:
- **Kit flop.** Its supply energy with D held high is 21.88 fJ a cycle against the 21.9 fJ that the project was given for it, and the script fails beyond 5%. Its clock-to-Q on the bench is 152.3 and 162.1 ps against 173.5 and 169.5 ps in the kit's typical Liberty, read through liberty-parser at our ramp (0.03 ns from 20% to 80%) and 0.005 pF. The script fails beyond 25%. The Liberty's two values lie within 2.3% of each other, so this check cannot tell a swapped Q edge.
- **Second simulation.** DFFRN_X1's CLK source delivers 2.746 fC on each rising edge, 2.288 fF at 1.2 V, against the rise_capacitance of 2.2748 fF that char/ wrote into our Liberty from its own decks. Its leakage in each of the six states lies within 3.2% of the Liberty's leakage_power for the same `when` (D0 Q0 RN1 is the furthest, 279.2 against 288.4 pW). The script fails beyond 5%.
- **Hand check of each edge.** Beside each clock edge of DFFRN_X1 and the kit flop with D held stands C V^2 of the nets that rise from below 10% to above 90% of VDD at that edge, read from the held deck around the rising CLK edge at 20.5 ns and the falling one after it. C counts the extracted wiring capacitors on the net, gate Cox W L with the overlap on both sides, and drain and source junctions from ad, pd, as and ps. The kit's typical toxo, toxovo, lov, cjorbot and cjorsti are typed into the script, and tests/test_energy.py reads them back from the kit's model files. The nets found are CLK and clkp at DFFRN_X1's rising edge and clkn at its falling one; for the kit flop they are CLK and clkpos, then clkneg.

| edge | simulated (fJ) | C V^2 by hand (fJ) | hand over simulated |
| --- | --- | --- | --- |
| DFFRN_X1 rising | 9.98 | 17.06 | 1.71 |
| DFFRN_X1 falling | 10.81 | 16.81 | 1.55 |
| sg13g2_dfrbpq_1 rising | 13.63 | 20.08 | 1.47 |
| sg13g2_dfrbpq_1 falling | 13.03 | 20.24 | 1.55 |

Three of the four edges miss the factor of 1.5 that pytest holds, so `request:figure:energy_per_edge` stays in signoff/pending with these figures. Gate Cox W L is what stands too high. DFFRN_X1's CLK net holds only gates and wiring, and its source delivers 2.29 fF worth of charge against 3.49 fF by hand, of which 0.56 fF is wiring, so its gates take 0.59 of Cox W L with overlap. A halved capacitance is caught on no edge, since half of the high hand value lands nearer the simulation. A swapped edge is caught on three of the four only because those hand values are already too high. The kit flop's rising edge against its falling edge's hand value passes, since each flop's two edges lie within 8.3% of each other. tests/test_energy.py keeps those cases in as strict expected failures: all four halved cases, and the kit flop's rising edge against its falling edge's hand value.

**Cost.** `make energy` is 13 counted runs with 134,568 transient iterations, a count of 12,119,177 as the characteriser counts (transistors times iterations plus 330 a netlist load). The plan gives energy benches 3 CPU-minutes. Its ngspice runs took 79.3 CPU-seconds in .ci/run on 8 cores and 62.4 on 2 cores, on fresh clones of commit d747d4d on 2026-12-21. The stage, with the GDS and the four extractions, took 39 s on 8 cores and 45 s on 2 cores.

The sizing bench that stood here before, benches/flop_energy_schematic.py, is gone with its schematic rows. It ran the flops' CDL, and that served only before they were drawn. Its function deck (reset with CLK held high and low) is left to signoff's logic check, which runs every flop through its Verilog and Liberty.

TAP, FILL1 and FILL2 have no logic. They take the bench benches/tie_leakage.sp, supply current with the ring tied, at most 1 pA at each corner. Their extracted netlists hold no device (the ties are wires and the well junction is not extracted), so the bench reads 0 pA.

## Datasheet

doc/datasheet.md is the library's datasheet: one table of every cell beside its nearest kit cell, with its picture, area, input capacitance, delay, energy, leakage, setup and hold, each figure as ours, the kit's and their ratio, then the leakage of each state, what the ring costs in area, and the synchronisers' tau and T_W. `make datasheet` writes it with doc/datasheet_page.py from the build's results, and the page says so. Every column states its definition and names the run that made it.

| figure | gates and the tie | flops |
| --- | --- | --- |
| area | LEF SIZE, ours and the kit's | LEF SIZE |
| input capacitance | the gate bench | the flop energy bench, CLK |
| delay | the gate bench | clock-to-Q from the Liberty |
| energy | the gate bench, Liberty's definition | the flop energy bench, with the source charge |
| leakage | the gate bench, each input state | the flop energy bench, each state of D, Q and RN |
| setup and hold | none | the Liberty |

The kit neighbours are those of the cell table above. FA_X1 stands beside the kit's adder bit, ABC's mapping from `make adder` (two sg13g2_xor2_1, sg13g2_and2_1 and sg13g2_a21o_1), and the two-stage cells beside two sg13g2_dfrbpq_1 as on the flop energy bench. TAP has no kit neighbour, and FILL1, FILL2 and TAP have area only. Their leakage is measured by signoff's tie_leakage bench, whose report under build/signoff/ the page does not read. Neither the page nor its check reads build/signoff/, which signoff empties when a run starts.

### Gate bench

benches/gate_bench.py (`make gatebench`) runs each gate and the tie beside its kit neighbour. All are extracted at build time by `signoff extract`, the kit adder bit's four kit cells too, and the bench writes the adder bit as a subcircuit of them from build/adder/kit_adder.v. Each pair runs two decks on the shared runner at typ_1p20V_25C:

- The transient deck holds our cell and the kit cell, each on its own supply, with the same input source and the same 0.0234 pF load behind a 0 V source. One input pin rises and, 2 ns later, falls with a 0.0966 ns slew (20% to 80%), while the other inputs hold the levels that let it through (B high for NAND2_X1, B low for XOR2_X1, A1 and S low for MUX2_X1, A high and B low for FA_X1's CI to CO). Only the arc's output is loaded, so FA_X1's S and the adder bit's s are open, though they switch too. Each edge's window is 2 ns, and the output must lie within 0.1% of VDD of its rail when the window closes.
- The leakage deck holds one instance for each input state at the operating point. A state's leakage is the power that the supply and the inputs held high deliver. TIEHILO's outputs must be at their rails.

The delay runs from 50% to 50%. The energy of each output edge is Liberty's: VDD times the supply's charge, less the load's charge where the output rises, less the leakage of the state after the edge over the window. The input capacitance is the mean of the input source's charge on its two edges over VDD. The bench writes build/gatebench/gatebench.json and stops, naming the cell and the deck, on an ngspice error, a failed measure, a missing or stale netlist, an output that does not reach its rail, or a cycle energy that is not positive.

**Second simulation.** INV_X1 on the bench is held against lib/dds11t_typ_1p20V_25C.lib, which char/ made from its own decks, at the same grid point. From `make gatebench` on 2026-12-21 (ngspice-45):

| figure | bench | Liberty | bound |
| --- | --- | --- | --- |
| cell_rise (ps) | 116.15 | 116.07 | 5% |
| cell_fall (ps) | 103.59 | 103.36 | 5% |
| energy a cycle, rise_power plus fall_power (fJ) | 3.833 | 3.810 | 10% |
| input capacitance (fF) | 3.2506 | 3.2358 | 5% |
| leakage, A low and A high (pW) | 37.48, 78.51 | 37.481, 78.514 | 5% |

The bench fails on any of these, and tests/test_gate_bench.py holds them with cases just inside and just past each bound in both directions, swapped edges and states, and a missing or garbled Liberty. The kit's sg13g2_inv_1 on the same bench lies 9% and 13% below the kit Liberty's delays, 2% above its energy, 8% above its input capacitance and 5% and 14% below its leakage. The kit Liberty was not made from this extraction, so the test holds the kit cell within 25% of it, which catches a wrong pin map or a factor of 2 but not a swapped edge.

**Cost.** `make gatebench` is 15 counted runs with 31,242 transient iterations, a count of 1,072,170. Its ngspice runs took 9.9 CPU-seconds in .ci/run on 6 cores and 7.8 on 2 cores, on fresh clones of commits 9d27c42 and 76fc3ed on 2026-12-21, and the stage took 5 s and 8 s.

### The check

rules/datasheet.py (`make datasheet-check`, part of `make test`) holds the committed page to the build's results. It writes the page that the results give and compares the two cell by cell in every table and line by line in the prose. Every figure must lie within 2% of the build's, and all other text must be the same. It fails when a figure is missing, does not parse or is off, when a row is missing or added, when a cell of the library has no row or no picture, when the page names a pending row that signoff/pending does not hold, and when a results file is missing or garbled. tests/test_datasheet.py takes a figure 1.9% and 2.1% off in both directions, in a table and in the prose, and removes a row, adds one, garbles numbers, and runs the check on a copy of the project without build/signoff/ and without each results file.

The synchroniser rows give tau and T_W as not measured yet, each under its pending row, until the synchroniser study fills them.

## Front end

block/rtl/dds_front.v is the DDS front end that the library exists for. In the configuration domain cfg_load takes cfg_fcw and cfg_mode into holding registers and toggles a flag. The flag enters the clk domain through SYNC2RN_X1, and a DFFRN_X1 and an XOR2_X1 turn its edge into a one-cycle load, which takes the held word into the fcw register through MUX2_X1 enables. The accumulator has three stages (bits 3..0, bits 7..4 and bit 8), each with a registered carry from the stage below. The word is skewed in and the phase deskewed out, so each output word is one coherent phase, and triangle = phase[7:0] ^ {8{phase[8]}} is registered. Bit 8 drives the eight fold XORs through an INV_X1 and INV_X4 pair instantiated by name. mode follows the fcw register through four stages, so it changes with the first triangle word of the new increment. Each domain has its own RSTSYNC_X1, and every register has the asynchronous clear.

| port | direction | width | domain | function |
| --- | --- | --- | --- | --- |
| clk | in | 1 | clk | DDS clock, 1.25 ns |
| rst_n | in | 1 | async | reset, asserted asynchronously |
| cfg_clk | in | 1 | cfg_clk | configuration clock, 20 ns |
| cfg_fcw | in | 9 | cfg_clk | frequency-control word |
| cfg_mode | in | 1 | cfg_clk | 1 = Gaussian, 0 = sine |
| cfg_load | in | 1 | cfg_clk | takes cfg_fcw and cfg_mode |
| triangle | out | 8 | clk | folded phase to the DAC |
| mode | out | 1 | clk | mode bit to the shaper |

The output is called triangle because tri is a Verilog keyword. A new word reaches triangle 7 clk edges after the cfg_clk edge that takes cfg_load, counting the first clk edge after it as 1. A new cfg_load must wait 4 clk periods after the last, which consecutive cfg_clk edges always do.

### Specification and constraints

block/spec.toml is the block's specification: the clocks, the port budgets (BUF_X4 as driver, 10 fF on outputs), the derates, the fanout limit of 8, the crossing and the reset. block/sdc.py writes block/dds_front.sdc from it (generated, committed, and compared with a fresh copy by signoff's rebuilt check), and refuses a value that is looser than signoff/dds_front.limits.toml. The held word is bounded by set_max_delay -ignore_clock_latency of two clk periods less 0.1 ns of skew, since the load takes it two clk edges after the flag's first sample. The flag and rst_n are bounded by one clk period. Each bound has set_false_path -hold beside it. The clocks have no clock group, since a group would drop these bounds.

### Model and testbench

model/dds_front.py is the cycle model of the accumulator, the fold and the load protocol. It writes the expected {mode, triangle} word of every clk cycle of each bench run to tests/cases/dds_front/ (generated, committed with the model). block/tb/dds_front_tb.sv reads those files, drives both clocks from +period_ns (cfg_clk at 16 clk periods), samples the outputs 0.8 clk periods after each rising edge and compares every word.

| run | what it does |
| --- | --- |
| increments | increments 1 to 16 after one reset, each over a whole phase period; increment 1 gives 0, 1, ..., 255, 255, ..., 0 |
| words | 32, 64, 128, 256, 511 and fifteen mixed words, loaded one after another without reset |
| reset | three loads, a reset in mid-run with the output checked through both edges, loads after it, and a second reset that overtakes a load |
| phases | a reset and a load at ten phases of cfg_clk against clk, from 0.05 to 0.95 clk periods; the bench finds the load cycle (7 or 8 clk edges) and prints it |
| clock_stop | clk stops while rst_n is low, rst_n rises and a word is written while it is stopped, and the word must load once clk runs again |

Between loads the bench drives cfg_fcw and cfg_mode with the held values inverted, so a load taken without cfg_load changes the output. tests/test_dds_front_model.py holds the model to two hand values (the increment-1 triangle, and the phase 0, 511, 510, ... after a load of 511), requires the committed files to equal a fresh run, and requires a word of 512 and loads 3 clk periods apart to be refused. In zero-delay RTL simulation the phases run finds 7 clk edges at every phase.

The clock_stop run is ours, beyond the four runs that the plan lists. An inverted flag into the synchroniser only causes a spurious load of a held word that reset has already cleared, so none of the four runs shows it. clock_stop writes a word while clk is stopped and the clk domain is still in reset, which does. With the five runs signoff's mutant check caught 26 of the 30 drawn mutants, exactly its bar, and 19 of 20 in control logic. The five survivors are lost resets on mid_phase, flag_seen, low_late, held_mode and carry_mid. Each is cleared by the two clk edges that RSTSYNC_X1 holds the domain in reset, or rewritten before anything reads it, so no output shows it. Any change to the RTL redraws the mutants.

### Platform and flow

block/platform.py writes build/platform/dds11t/ from the kit's ORFS platform ihp-sg13g2 and our views. It takes the kit's technology LEF, layer map, layer properties, RC rules and setRC.tcl, and our site and cells in one LEF, our typical Liberty, our GDS and our CDL. No kit cell enters it. tests/test_block_platform.py requires the platform's LEF, Liberty, CDL and GDS to hold our 14 cells and nothing else, and finds no kit cell's name in them or in its scripts and config.

| setting | value |
| --- | --- |
| site, tracks | CoreSite11T, tech/make_tracks.tcl (0.48 x 0.42 um on Metal1 to Metal5) |
| power grid | Metal1 follow-pins on every row, TopMetal1 stripes at a 75.6 um pitch, the grid's pins on TopMetal1 |
| end caps, fill, ties | TAP at both ends of each row, FILL1 and FILL2, TIEHILO for HI and LO |
| synthesis | an adder map of Yosys's $fa onto FA_X1; SYNC2RN_X1, RSTSYNC_X1, TAP and the fills not used |
| clock tree and repair | BUF_X4, CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um |
| timing repair | SKIP_CTS_REPAIR_TIMING = 1, block/post_cts.tcl sources the SDC again after the tree and repairs |
| global routing | layer adjustment 0.3 on Metal2 to Metal5 |

`make block` runs the flow in $FLOW_HOME with block/config.mk (45% core utilisation, a square core 4.62 um inside the die) and copies the synthesised netlist, the final netlist, the routed database and the GDS to build/block/. It starts afresh each time, because the flow's own dependencies do not see a changed platform. Two runs, on 8 cores and confined to 2, gave the same DEF and netlist byte for byte on 2026-12-20.

tests/test_block_synthesis.py requires FA_X1, XOR2_X1, MUX2_X1, DFFRN_X1 and TIEHILO in the synthesised netlist, which Yosys must read with our Liberty alone. TIEHILO ties the lowest stage's carry-in, which the adder map leaves as a constant. That the routed block uses every row cell is signoff's routed check in the cells' run. NAND2_X1 finds no place: the front end has no logic that needs a NAND, and no dummy instance is added, so `dds11t:routed:uses/NAND2_X1` stands in signoff/pending.

### Sign-off of the block

signoff/dds_front.toml includes the locked signoff/dds_front.limits.toml and adds block/design.json, the flow's files, the platform's views, our typical Liberty and the crossing entries of the configuration domain. `make test` runs it after the cells' configuration. On 2026-12-21 it ended SIGNOFF OPEN with 27 checks passed and two open:

- **crossings.** signoff reads a Liberty cell with two ff groups as a macro, so SYNC2RN_X1 and RSTSYNC_X1 are no flip-flops to it, and the synchroniser entry of cfg_flag and the locked reset entry of rst_n fail. Both rows start with 'tool:'. block/crossing_cells.py stands in on the final netlist. It requires rst_n to reach only the RN pins of one RSTSYNC_X1 on each clock, through buffers alone, and each RSTSYNC_X1 to clear only flip-flops of its own clock. It requires cfg_flag to reach exactly one SYNC2RN_X1 D through buffers alone, besides its own toggle, with that SYNC2RN_X1 clocked by clk and cleared by clk's RSTSYNC_X1. tests/test_crossing_cells.py runs it on the final netlist and on a small case netlist with logic, clocks and clears planted wrong. The qualified entry of the held word passes in signoff.
- **corners.** This release has Liberty at typ_1p20V_25C only, so the block has no slow corner with max RC and no fast one with min RC. At slow_1p08V_125C the cells are too slow for 1.25 ns, so the block fails at that corner. Its timing there follows with `make corners`.

| figure | value | run |
| --- | --- | --- |
| cells | DFFRN_X1 63, BUF_X4 46, MUX2_X1 20, XOR2_X1 12, INV_X1 9, FA_X1 8, RSTSYNC_X1 2, SYNC2RN_X1 1, INV_X4 1, TIEHILO 1, with TAP 42, FILL1 60 and FILL2 877 | `make block`, the final database counted by master |
| cell area (um2) | 5570.6 in 163 cells, no fill or tap | signoff placement |
| core area (um2) | 9779.6 (100.8 x 97.02 um), 58.9% used | signoff placement |
| worst setup slack at 1.25 ns (ns) | 0.165 | signoff slack, typ_1p20V_25C |
| worst hold slack (ns) | 0.039 | signoff slack, typ_1p20V_25C |
| power (mW) | 1.569, of which clock 0.592 | signoff power, the increments run (6929 ns) |
| IR drop (mV) | 4.5 (0.37%) | signoff ir |
| wire length (um) | 3762, of which Metal2 1888, Metal3 1811 and Metal4 63 | signoff routing |
| clock skew (ps) | 6.0, latency 194 ps | signoff clocks |
| CI stage `make block` (s) | 83 on 8 cores, 115 on 2 | .ci/run on a fresh clone, 2026-12-20 |
| CI stage `make test` with both sign-off runs (s) | 567 on 8 cores, 1088 on 2 | the same runs |

The figures but the stage times are from `signoff run signoff/dds_front.toml --record` on 2026-12-21 (runs/signoff.csv), on the block of `make block` from the same day with the Liberty whose trials take the running set-up. The flow times its steps from that Liberty, so a change of its constraints moves the placement and routing. The stage times are from .ci/run on a fresh clone with an empty HOME, on 8 cores and confined to 2 by taskset. signoff's drc ran the kit's main and extra rules on the GDS with no marker, and lvs compared every cell at transistor level against our CDL.

### Gate-level test with SDF

`make gls` runs the bench of signoff's gatesim on the routed netlist in Icarus, with the routed delays, at the spec's clock of 1.25 ns. It takes what `make block` left in build/block/ and writes build/gls/.

- **Parasitics.** The flow's last step extracts the routed database in OpenROAD with the platform's OpenRCX rules, and `make block` copies the SPEF to build/block/dds_front.spef beside the database.
- **SDF.** block/gls/sdf.tcl reads our typical Liberty, the final netlist, the SDC and the parasitics in OpenSTA, removes the SDC's derates, and writes SDF with `write_sdf -include_typ -digits 4`. Icarus takes the typical value of each triple, and OpenSTA's plain triples have none. OpenSTA also leaves out preset and clear arcs unless `sta_preset_clear_arcs_enabled` is set, and then writes RN to Q as zero, so the script sets it.
- **Copy for Icarus.** block/gls/sdf_icarus.py collapses each COND group of a pin pair into one IOPATH with the worst value of each edge, and leaves out TIMINGCHECK and the header's VOLTAGE and TEMPERATURE. The COND groups are XOR2_X1's arcs, FA_X1's S arcs and MUX2_X1's S arcs.
- **Simulation.** block/gls/run.py compiles the final netlist, verilog/*.v, block/tb/dds_front_tb.sv and the wrapper block/tb/dds_front_sdf.sv with -gspecify -ginterconnect. The wrapper calls $sdf_annotate on the design. Each run of block/design.json's plusargs list runs with -sdf-warn. A run passes when it ends BENCH PASS and prints no other line than the bench's and the wrapper's own, so any SDF message fails it.

The wrapper times edges of six arcs during every run and fails the run when one is more than 1 ps off the copy's value. The instances are picked from the SDF and the path report by their role, and build/gls/timed_arcs.svh, written by block/gls/run.py, gives their pins and values. An output edge counts only when one input moved the cell's function and the function had been still for the cell's longest delay before. Icarus takes the delay of the latest input, and each scheduled output event sends the value of its own time, so other edges do not show one arc's delay.

| arc | instance | edges timed over the five runs | off by more than 1 ps |
| --- | --- | --- | --- |
| CLK to Q of the worst path's launching flop | acc_low[0]$_DFF_PN0_ (DFFRN_X1) | 5048 | 0 |
| CI to CO of an adder fed by another adder | _87_ (FA_X1) | 758 | 0 |
| A to Y and B to Y of the XOR2_X1 whose COND values differ most | _59_ | 608 and 555 | 0 |
| the routed clock net into that flop's CLK | clkbuf_3_0__f_clk/Y | 17177 | 0 |
| the routed net with the longest delay (30.6 to 32.0 ps) | place27/Y to triangle[4]$_DFF_PN0_/RN | 34 | 0 |

| run | result |
| --- | --- |
| increments | BENCH PASS, increments 1 to 16 with the increment-1 triangle |
| words | BENCH PASS, 32, 64, 128, 256, 511 and fifteen mixed words loaded without reset |
| reset | BENCH PASS |
| phases | BENCH PASS, the load after 7 clk edges at cfg_clk phases 0.05 to 0.85 and after 8 at 0.95 |
| clock_stop | BENCH PASS |

The tables are from `make gls` on 2026-12-21 on the block of `make block` from the same day.

With the routed delays rst_n takes 0.740 ns through RSTSYNC_X1, the reset tree and a flop's clear to triangle[5], by OpenSTA with the clear arcs on. The bench sampled the cycle in which rst_n fell only 0.3 clk periods after it fell, and so failed the reset, phases and clock_stop runs with the clear arcs in the SDF. rst_n now falls 0.05 clk periods after the clk edge, and the model's words are unchanged. The SDC's bound of 1.25 ns from rst_n, with the port budgets of 0.3 ns at each end, would miss by 0.290 ns on this path if OpenSTA timed clear arcs. OpenSTA leaves them out by default, and the flow and signoff's slack item time the block that way.

**Planted cases.** tests/test_gls.py runs four cases on copies of the build's files, and each must fail:

- the SDF with every IOPATH of the worst clk path's five cells doubled, so that the path takes 1.858 ns from the launching CLK pin, fails every run with BENCH FAIL;
- the unchanged SDF at a clock of 0.79 ns, 15% shorter than the path's 0.930 ns, fails every run with BENCH FAIL, the words off by 8 (bit 3, the path's endpoint);
- OpenSTA's SDF given to Icarus unconverted fails with COND and TIMINGCHECK messages;
- the copy with its typical values taken out raises no SDF message, and every timed arc is off.

The path and its arrival come from OpenSTA's report in the session that wrote the SDF.

**Critical path against ngspice.** block/gls/critical_path.py runs OpenSTA's worst clk path in one ngspice deck and compares the two delays, from the launching flop's CLK at 50% to the capture flop's D at 50%. The deck holds the extracted netlist of each cell on the path, every other sink of each path net from its own extracted netlist, and each net's total routed capacitance from the parasitics, lumped at the driver. Side inputs take the condition that OpenSTA used for an arc with COND entries and the characteriser's slowest state otherwise. The clock ramp has OpenSTA's slew at the launching CLK pin. The two agree when the larger is at most 1.10 times the smaller.

| stage | arc | side inputs | wire (pF) | OpenSTA (ns) | ngspice (ns) |
| --- | --- | --- | --- | --- | --- |
| acc_low[0]$_DFF_PN0_ (DFFRN_X1) | CLK to Q falling | RN high | 0.00201 | 0.2310 | 0.2365 |
| _92_ (FA_X1) | B to CO falling | A high, CI low | 0.00037 | 0.4013 | 0.4175 |
| _90_ (FA_X1) | CI to CO falling | A high, B low | 0.00166 | 0.5625 | 0.5863 |
| _89_ (FA_X1) | CI to CO falling | A high, B low | 0.00056 | 0.7215 | 0.7524 |
| _88_ (FA_X1) | CI to S rising, to acc_low[3]$_DFF_PN0_/D | A low, B high | 0.00036 | 0.9300 | 0.9663 |

The times run from the launching CLK pin, and each net is named by its driver. ngspice is 3.9% slower than OpenSTA (ratio 1.0391), 2 to 6% at every stage. The Liberty tables are coarse at the low end (slews 0.0186 and 0.0966 ns, loads 0.001 and 0.0234 pF), and the characteriser's own deck at the stage's slew and load (0.083 ns and 0.00816 pF, `python -m char.characterise --slews 0.083 --loads 0.00816 FA_X1`) gives 0.1770 ns for _92_'s B to CO where the table interpolates 0.1693 ns. The figures are from `make gls` on 2026-12-21 (build/gls/critical_path.txt, deck in build/gls/critical_path/). tests/test_critical_path.py holds the comparison at 9% and 11% apart in both orders, refuses a missing or garbled report, SPEF or deck output, and runs the real path.

`make gls` took 16 CPU-seconds on 2026-12-21 against the plan's 3 CPU-minutes: the extraction (since moved into `make block`), the SDF and Icarus's five runs 3 s, and the path deck with its six side-state runs 13 s. The stage took 10 s in .ci/run on 8 cores and 12 s on 2 cores.

## Build and test

    make          # venv, GDS, LEF, tracks, pictures, extraction, Liberty and Verilog, the flop energy bench, the gate bench, the front end's place and route, its gate-level test
    make test     # pytest, our ring, pin-access and datasheet checks, then signoff on both configurations

`make` makes build/venv from requirements.txt with python3 (3.11) when the venv is missing or older than requirements.txt. `make` is `make library` (GDS, LEF, tracks, cell pictures), `make characterisation` (extraction, Liberty, Verilog), `make cost` (the characteriser at slow_1p08V_125C and fast_1p32V_m40C for their counts, without Liberty), `make energy` (the flop energy bench and benches/energy.sp), `make gatebench` (the gate bench), `make block` (the platform, the SDC and the flow) and `make gls` (the gate-level test with SDF and the critical path in ngspice), and .ci/run times the seven as separate stages. `make test` runs pytest, the ring, pin-access and datasheet checks, and ends with `signoff run signoff/dds11t.toml` and then `signoff run signoff/dds_front.toml`. `make test` reads the Liberty that `make` built. `make views` copies the freshly built LEF, tech/make_tracks.tcl, cell pictures, Liberty and Verilog over the committed files after a change; signoff's rebuilt check compares them. `make adder` compares FA_X1 with the kit's mapping of one adder bit, `make flops` DFFRN_X1 with the kit's flop, and `make gates` the gates and the tie with their kit neighbours. `make datasheet` writes doc/datasheet.md from the results of `make energy` and `make gatebench`. `make rules` regenerates tech/rules.toml from the kit. On 2026-12-20 .ci/run took 510 s on a fresh clone with 8 cores (library 24 s, characterisation 200 s, test 286 s) and 1211 s with its processes confined to 2 cores by taskset (24, 744 and 443 s). After the LEF gained its antenna areas it took 584 s on 8 cores (30, 225 and 329 s) and 1483 s on 2 cores (36, 864 and 583 s). After the ring rule gained its implant categories it took 747 s on 8 cores (39, 298 and 410 s) and 1888 s on 2 cores (43, 1111 and 734 s). With the front end it took 1019 s on 8 cores (library 46 s, characterisation 323 s, block 83 s, test 567 s) and 2572 s on 2 cores (47, 1322, 115 and 1088 s), and 77 CPU-minutes on either. With the gate-level test it took 1018 s on 8 cores (library 48 s, characterisation 347 s, block 78 s, gls 10 s, test 535 s) and 2474 s on 2 cores (41, 1313, 98, 12 and 1010 s) on 2026-12-21. With the cut characteriser and its two further corners it took 795 s on 8 cores (library 27 s, characterisation 145 s, corners 246 s, block 51 s, gls 6 s, test 320 s) and 72 CPU-minutes, and 2221 s confined to 2 cores (24, 528, 965, 59, 7 and 638 s) and 71 CPU-minutes, on a fresh clone of commit 522c598 on 2026-12-21. With the flop energy bench it took 853 s on 8 cores (library 23 s, characterisation 129 s, corners 267 s, energy 39 s, block 50 s, gls 7 s, test 338 s) and 2195 s confined to 2 cores (29, 552, 993, 45, 54, 8 and 514 s), on fresh clones of commit d747d4d on 2026-12-21. With the gate bench and the datasheet check it took 765 s on 8 cores (library 23 s, characterisation 118 s, corners 222 s, energy 32 s, gatebench 5 s, block 46 s, gls 4 s, test 315 s) on a fresh clone of commit acd013a, and 2089 s confined to 2 cores (27, 524, 876, 45, 8, 40, 5 and 564 s) on one of commit 76fc3ed, on 2026-12-21. With the running set-up of the constraint trials it took 959 s confined to 6 cores (library 16 s, characterisation 212 s, corners 337 s, energy 38 s, gatebench 7 s, block 51 s, gls 5 s, test 293 s) and 2106 s confined to 2 cores (16, 555, 1015, 42, 9, 54, 7 and 408 s), on fresh clones of commit 0d83977 run side by side on 2026-12-21. The plan allows 60 minutes.

The sign-off tool is `signoff`, which this project needs on the machine. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every item not met yet and every cell, figure and fault of the request not built yet. No release is cut while signoff/pending holds a row.

signoff/dds11t.limits.toml and signoff/dds_front.limits.toml are the specification's part and are locked. They are copied from the shared lock and never edited.

Other tools used: KLayout (the kit's DRC and our ring check rules/ring.drc), OpenROAD (our pin-access check) with the technology LEF of the ORFS ihp-sg13g2 platform in $FLOW_HOME, Magic, Netgen and ngspice through signoff, ngspice for the characteriser, OpenSTA (sta), Yosys, Icarus Verilog and Verilator in the Liberty and Verilog tests and `make adder`, Python 3.11 with gdstk, numpy, pytest and liberty-parser in build/venv. .ci/run installs the Debian packages that are missing and runs `make library`, `make characterisation`, `make cost`, `make energy`, `make gatebench`, `make block`, `make gls` and `make test`. The flow is OpenROAD-flow-scripts in $FLOW_HOME.

## Views

The LEF writer layout/lef.py reads each cell's GDS and CDL. A pin's port holds all the Metal1 joined to its pin shapes, the caps of its poly contacts and the source straps on a rail included, and OBS holds only metal of no pin. Metal that joins two pins stops the writer with both names.

### Antenna areas

Every signal pin carries ANTENNAMODEL OXIDE1 and, on LAYER Metal1, its ANTENNAGATEAREA where it reaches a gate and its ANTENNADIFFAREA where it reaches diffusion, in the kit LEF's order (diffusion, model, gate). The writer takes both from the drawn layout, not from the CDL. It joins Metal1, Metal2, GatPoly and the diffusion (Activ less GatPoly) into nets: Cont joins Metal1 to the GatPoly under it, or to the diffusion where it lies on no GatPoly, and Via1 joins Metal1 to Metal2. A pin's gate area is the GatPoly over Activ on its net, and its diffusion area the diffusion on its net. A pin that reaches neither stops the writer with the cell's and the pin's names, and so do two pins joined through Cont, GatPoly, diffusion or Via1, and a signal pin whose shapes lie on two unconnected pieces. The areas are summed in whole nm2 from the 5 nm grid, so they are exact, and are written in um2 without trailing zeros.

tests/test_lef.py compares each signal pin's gate area with the sum of W x L over the CDL's transistors gated by it, for every cell in lef/, and requires diffusion exactly where the CDL has a drain or source on the pin. It has OpenROAD read every LEF (tests/cases/openroad_antenna.py through `openroad -python`) and requires the areas that OpenROAD's database holds to equal the LEF's lines. It also holds two hand values: XOR2_X1 A's 0.4537 um2 (four gates, 3.49 um at 0.13 um, from the CDL) and XOR2_X1 Y's 0.5677 um2 (from the drawn Activ widths and gate edges, written out in the test).

Our figures (lef/ as `make lef` wrote it on 2026-12-20) beside the kit LEF's for sg13g2_xor2_1 and sg13g2_dfrbpq_1; tests/test_lef.py reads both files and requires this table to equal them:

| pin | gate (um2) | diffusion (um2) | kit pin | kit gate (um2) | kit diffusion (um2) |
| --- | --- | --- | --- | --- | --- |
| XOR2_X1 A | 0.4537 | - | sg13g2_xor2_1 A | 0.4433 | - |
| XOR2_X1 Y | - | 0.5677 | sg13g2_xor2_1 X | - | 0.7064 |
| DFFRN_X1 D | - | 0.3604 | sg13g2_dfrbpq_1 D | 0.1092 | - |
| DFFRN_X1 CLK | 0.1378 | - | sg13g2_dfrbpq_1 CLK | 0.2418 | - |
| DFFRN_X1 RN | 0.2756 | - | sg13g2_dfrbpq_1 RESET_B | 0.3276 | - |
| DFFRN_X1 Q | - | 0.6324 | sg13g2_dfrbpq_1 Q | - | 0.6324 |
| FA_X1 CI | 0.624 | - | none | - | - |

- **DFFRN_X1 D.** D reaches only the diffusion of the master's transmission gate (MN2 and MP2), so it carries no gate area. The kit LEF gives sg13g2_dfrbpq_1's D a gate area and no diffusion.
- **DFFRN_X1 CLK.** CLK drives only the clock inverter, 0.42 and 0.64 um.
- **FA_X1 CI.** The kit has no full adder cell.

lib/dds11t_typ_1p20V_25C.lib and verilog/CELL.v are generated by char/ (section Characterisation), and each says so in its opening lines.

tech/make_tracks.tcl lays the template's routing grid for OpenROAD on Metal1 to Metal5 (x = 0.24 + k 0.48, y = k 0.42). layout/tracks.py generates it from tech/template.toml; the pin-access check reads it, and the block's platform copies it.

### Cell pictures

doc/cells/CELL.svg shows each cell as drawn. layout/svg.py writes it from build/gds/CELL.gds with gdstk's SVG writer, at 60 pixels to the um on a white background, in the fill and frame colours that the kit's KLayout layer properties (sg13g2.lyp) give each layer. Every layer is filled at half opacity so that the layers beneath it show. Wells and implants are drawn first, and a layer that the kit draws hollow, such as prBoundary, is drawn as an outline only. A picture holds the cell's own polygons, flattened, and no labels or text layers. A layer that the layer properties do not list stops the writer with its number.

gdstk names each polygon by its memory address, so the writer removes these ids and a rebuild gives the same bytes. Signoff's rebuilt check compares doc/cells/ with build/svg/, and tests/test_cell_pictures.py requires each committed picture to equal one written afresh from build/gds.

## Pin access

A cell counts only when OpenROAD can reach every pin. rules/pin_access.py runs rules/pin_access.tcl in OpenROAD four times, once for each orientation N, FS, FN and S. Each run places every row cell of the library, abutted in one row on CoreSite11T, with every signal pin on a net of its own, lays the tracks from tech/make_tracks.tcl, routes signals on Metal2 and Metal3 and runs `pin_access`. The check fails when a pin has no access point, when the summary line `#stdCellPinNoAp` is missing or not 0, when `#stdCellPinCnt` differs from the number of signal pins placed, or when openroad is missing, crashes or takes longer than 600 s. The access points of each pin in each orientation go to build/pin_access/report.txt.

| cell | pin | fewest access points over the four orientations |
| --- | --- | --- |
| XOR2_X1 | A | 3 |
| XOR2_X1 | B | 3 |
| XOR2_X1 | Y | 8 |
| FA_X1 | A | 3 |
| FA_X1 | B | 3 |
| FA_X1 | CI | 8 |
| FA_X1 | S | 3 |
| FA_X1 | CO | 3 |
| DFFRN_X1 | D | 4 |
| DFFRN_X1 | CLK | 2 |
| DFFRN_X1 | RN | 5 |
| DFFRN_X1 | Q | 4 |
| SYNC2RN_X1 | D | 5 |
| SYNC2RN_X1 | CLK | 3 |
| SYNC2RN_X1 | RN | 11 |
| SYNC2RN_X1 | Q | 3 |
| RSTSYNC_X1 | CLK | 2 |
| RSTSYNC_X1 | RN | 11 |
| RSTSYNC_X1 | Q | 3 |
| NAND2_X1 | A | 3 |
| NAND2_X1 | B | 3 |
| NAND2_X1 | Y | 8 |
| MUX2_X1 | A0 | 3 |
| MUX2_X1 | A1 | 3 |
| MUX2_X1 | S | 3 |
| MUX2_X1 | Y | 8 |
| INV_X1 | A | 3 |
| INV_X1 | Y | 8 |
| INV_X4 | A | 2 |
| INV_X4 | Y | 17 |
| BUF_X4 | A | 3 |
| BUF_X4 | Y | 16 |
| TIEHILO | HI | 4 |
| TIEHILO | LO | 4 |

The figures are from `make access` on 2026-12-20; each pin has the same count in all four orientations. No pin has fewer than two access points, so no pin is listed as weak. A pin with fewer than two would be printed as a note and listed here; it does not fail the check.

The planted case tests/cases/pin_access/XOR2_X1_m2_obs_over_a.lef lays a Metal2 obstruction over pin A and must fail, as must the LEF that the writer gave before ports took their joined metal (XOR2_X1_caps_in_obs.lef). One case is a listed miss: a Metal1 obstruction drawn over the whole of pin A (XOR2_X1_m1_obs_over_a.lef) leaves OpenROAD two access points on A, so the check passes it. We have not traced why OpenROAD's pin access accepts vias inside an obstruction that overlaps the pin.

## Ring rule

The ring rule is ours, not the kit's: every cell's Activ ring is closed except for the two openings at the well edge, each at most the template's ring opening (0.58 um), and every ring segment longer than one site carries a Cont at least every 0.96 um. Each part of the ring must also be a tap. Ring Activ outside NWell must lie inside the cell's own pSD, so that it is a ptap, and ring Activ inside NWell must lie outside pSD, so that it is an ntap. The ring is every Activ piece that reaches the ring band, so the tie strip of FILL1 and TAP is checked across the whole cell. rules/ring.py runs rules/ring.drc on each cell's own GDS and on an abutted row of all cells in both orientations and both row flips. In a row, the ptap test of each instance takes only the pSD of that instance's cell, since a neighbour's pSD covers the shared leg there. The ntap test takes all pSD.

| category | what it reports |
| --- | --- |
| ring.missing | ring band not covered by Activ, away from the openings at the well edge |
| ring.opening | an opening at the well edge wider than 0.58 um, or a second one on a leg |
| ring.cont | a stretch of a segment longer than 0.96 um with no Cont |
| ring.ptap_implant | ring Activ outside NWell that the cell's own pSD does not cover |
| ring.ntap_implant | ring Activ inside NWell under pSD |
| ring.input | a file, cell, boundary or Activ layer that the check cannot use |

Where a category has several findings, the report line names the largest, by length for the first three and by area for the two implant categories. The fault tests/faults/ring_opening.patch shortens one ptap leg of XOR2_X1 by 5 nm and must be caught by this check.

tests/test_ring.py runs the check on drawn cases (tests/cases/ring_cells.py) and on the generated cells with their pSD edited (tests/cases/ring/implant.py). The edits take out the pSD over TIEHILO's left ptap leg and over the right ptap leg of XOR2_X1, DFFRN_X1, INV_X1 and FA_X1, stop TIEHILO's leg pSD 5 nm short of the leg's end, and draw pSD over TIEHILO's left ntap leg. Each must fail, and so must the bare TIEHILO abutted to INV_X1, whose leg pSD covers the bare leg in the flattened row. The 14 unchanged cells, and TIEHILO with its leg pSD ending exactly at the leg's end, must pass.

## Faults

| fault | patch | caught by |
| --- | --- | --- |
| ring_opening | tests/faults/ring_opening.patch | our ring check (make ring) |
| dffrn_d_rn_swapped | tests/faults/dffrn_d_rn_swapped.patch, D and RN exchanged in the rows of DFFRN_X1 | signoff lvs on DFFRN_X1 |
| sync2rn_stage_net_cut | tests/faults/sync2rn_stage_net_cut.patch, the Metal1 trunk of q1 removed from SYNC2RN_X1 | signoff lvs on SYNC2RN_X1 |

signoff's faults check applies each patch to a copy of the project, rebuilds the GDS and requires the named check to fail there while it passes on the clean copy.
