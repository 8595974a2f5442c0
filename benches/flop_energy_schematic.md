# Flop energy on the schematic bench

We compare DFFRN_X1, SYNC2RN_X1 and RSTSYNC_X1 with the kit flop sg13g2_dfrbpq_1. Each cell under test sits alone on one testbench with its own supply source, and the kit flop sits on the same testbench singly, as two flops in series, or as two flops in series with the first D tied high.

Each of our cells is simulated from two netlists:

- Schematic rows take the hand-written CDL. The bench turns each M card into an X instance of the kit's sg13_lv_nmos or sg13_lv_pmos subcircuit, which sizes the drain and source diffusion from the width because the CDL gives no areas. These rows carry no wiring capacitance.
- Extracted rows take build/extracted/NAME.spice, which the script writes with `signoff extract signoff/dds11t.toml DFFRN_X1 SYNC2RN_X1 RSTSYNC_X1` before it simulates.

The extracted rows are the drawn layouts with the wiring capacitance that Magic extracts. The locked specification rows dffrn_energy_vs_kit and sync2rn_energy_vs_kit will be judged later on the full energy bench, not by this script.

The kit flop is its Magic extraction tests/fixtures/sg13g2_dfrbpq_1.spice, written into build/extracted by `signoff extract signoff/dds11t.toml sg13g2_dfrbpq_1` and copied. Only the extracted rows therefore compare like with like.

## Testbench

- Corner tt (cornerMOSlv.lib, section mos_tt), 1.2 V, 25 C, transient step 5 ps.
- CLK at 500 MHz with 50 ps straight edges, the first rising edge starting at 500 ps.
- RN low from the start, rising at 2000 ps while CLK is low.
- A 5 fF load on Q.
- Supply charge integrated from 8 ns to 40 ns, 16 cycles after 4 cycles of settling, and divided by 16.
- D static is D held high, so Q is high, as in RSTSYNC_X1 whose first stage has D tied high.
- D toggling changes D 500 ps after each rising CLK edge starts, so Q toggles every cycle.
- The source term is 1.2 V times the charge that the CLK and D sources deliver from the start of each of their rising edges to the start of the following falling edge, per cycle.
- Clock-to-Q runs from CLK at 50% to Q at 50%, on the first Q edge of each direction after 10 ns.

## Results

| cell | netlist | D | supply (fJ) | CLK source (fJ) | D source (fJ) | total (fJ) | clock-to-Q rise (ps) | clock-to-Q fall (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DFFRN_X1 | schematic | static | 13.73 | 3.07 | 0.00 | 16.80 |  |  |
| DFFRN_X1 | schematic | toggling | 32.38 | 3.07 | 4.55 | 40.00 | 209.7 | 187.7 |
| DFFRN_X1 | extracted | static | 17.49 | 3.30 | 0.00 | 20.79 |  |  |
| DFFRN_X1 | extracted | toggling | 39.06 | 3.29 | 5.32 | 47.67 | 223.9 | 196.6 |
| sg13g2_dfrbpq_1 | extracted | static | 21.88 | 4.78 | 0.00 | 26.66 |  |  |
| sg13g2_dfrbpq_1 | extracted | toggling | 55.31 | 4.78 | 1.48 | 61.57 | 152.2 | 162.1 |
| SYNC2RN_X1 | schematic | static | 23.02 | 3.07 | 0.00 | 26.09 |  |  |
| SYNC2RN_X1 | schematic | toggling | 58.85 | 3.07 | 7.37 | 69.29 | 249.6 | 208.1 |
| SYNC2RN_X1 | extracted | static | 29.44 | 3.33 | 0.00 | 32.77 |  |  |
| SYNC2RN_X1 | extracted | toggling | 71.07 | 3.33 | 7.79 | 82.19 | 277.9 | 220.0 |
| 2 x sg13g2_dfrbpq_1 | extracted | static | 43.77 | 9.55 | 0.00 | 53.32 |  |  |
| 2 x sg13g2_dfrbpq_1 | extracted | toggling | 108.52 | 9.55 | 1.48 | 119.55 | 152.2 | 162.2 |
| RSTSYNC_X1 | schematic | static | 23.25 | 3.07 | 0.00 | 26.32 |  |  |
| RSTSYNC_X1 | extracted | static | 29.59 | 3.30 | 0.00 | 32.88 |  |  |
| 2 x sg13g2_dfrbpq_1, D tied high | extracted | static | 43.77 | 9.55 | 0.00 | 53.32 |  |  |

The project's figures for one kit flop on its bench are 21.9 fJ a cycle with D static and 55.0 fJ with D toggling, supply only. Our bench gives 21.88 fJ and 55.31 fJ. The script fails when either differs from the project's figure by more than 5%.

## Clock-to-Q against the kit Liberty

We set the clock-to-Q of the single kit flop with D toggling against the rising_edge arc from CLK to Q of sg13g2_dfrbpq_1 in the kit's typical Liberty sg13g2_stdcell_typ_1p20V_25C.lib. That Liberty takes transitions from 20% to 80% with slew_derate_from_library 1, so our 50 ps ramp is an input transition of 0.030 ns. We interpolate its cell_rise and cell_fall tables bilinearly at that transition and 0.005 pF.

| Q edge | bench (ps) | Liberty (ps) | difference |
| --- | --- | --- | --- |
| rising | 152.2 | 173.5 | -21.3 ps (-12.3%) |
| falling | 162.1 | 169.5 | -7.4 ps (-4.4%) |

The script fails when either bench figure differs from the Liberty value by more than 25%. We allow 25% because the widest gap of this run is 12%, while any tolerance below a third still fails a passing figure once it is halved or doubled, and a clock-to-Q taken from the falling CLK edge would be off by about 1000 ps.

The Liberty's rise and fall values lie within 2.3% of each other, so this comparison cannot tell a swapped Q edge (rise against fall). That remains a limit of the check.

## Ratios to the kit

The energy ratio adds the source term to the supply energy on both sides. We keep it below 0.8 as design margin for the drawn cells. That margin is our own and not a specification limit. The specification bounds the ratio at 1.0 on the full energy bench.

| cell | netlist | reference | D | energy ratio | supply-only ratio |
| --- | --- | --- | --- | --- | --- |
| DFFRN_X1 | schematic | sg13g2_dfrbpq_1 | static | 0.63 | 0.63 |
| DFFRN_X1 | schematic | sg13g2_dfrbpq_1 | toggling | 0.65 | 0.59 |
| DFFRN_X1 | extracted | sg13g2_dfrbpq_1 | static | 0.78 | 0.80 |
| DFFRN_X1 | extracted | sg13g2_dfrbpq_1 | toggling | 0.77 | 0.71 |
| SYNC2RN_X1 | schematic | 2 x sg13g2_dfrbpq_1 | static | 0.49 | 0.53 |
| SYNC2RN_X1 | schematic | 2 x sg13g2_dfrbpq_1 | toggling | 0.58 | 0.54 |
| SYNC2RN_X1 | extracted | 2 x sg13g2_dfrbpq_1 | static | 0.61 | 0.67 |
| SYNC2RN_X1 | extracted | 2 x sg13g2_dfrbpq_1 | toggling | 0.69 | 0.65 |
| RSTSYNC_X1 | schematic | 2 x sg13g2_dfrbpq_1, D tied high | static | 0.49 | 0.53 |
| RSTSYNC_X1 | extracted | 2 x sg13g2_dfrbpq_1, D tied high | static | 0.62 | 0.68 |

Every energy ratio is below 0.8.

## Function checks

Each of our netlists and each kit arrangement also runs one function deck. D follows the pattern 101100101110 on the CLK edges after reset, and Q is sampled 100 ps before every rising CLK edge. For the hold cases CLK stops high or low after three edges with D high, and RN falls at 6.5 ns.

| cell | netlist | check | result |
| --- | --- | --- | --- |
| DFFRN_X1 | schematic | Q follows D one edge later | pass |
| DFFRN_X1 | schematic | RN low forces Q low with CLK held high | pass |
| DFFRN_X1 | schematic | RN low forces Q low with CLK held low | pass |
| SYNC2RN_X1 | schematic | Q follows D two edges later | pass |
| SYNC2RN_X1 | schematic | RN low forces Q low with CLK held high | pass |
| SYNC2RN_X1 | schematic | RN low forces Q low with CLK held low | pass |
| RSTSYNC_X1 | schematic | Q rises on the second rising CLK edge after RN rises | pass |
| RSTSYNC_X1 | schematic | RN low forces Q low with CLK held high | pass |
| RSTSYNC_X1 | schematic | RN low forces Q low with CLK held low | pass |
| DFFRN_X1 | extracted | Q follows D one edge later | pass |
| DFFRN_X1 | extracted | RN low forces Q low with CLK held high | pass |
| DFFRN_X1 | extracted | RN low forces Q low with CLK held low | pass |
| SYNC2RN_X1 | extracted | Q follows D two edges later | pass |
| SYNC2RN_X1 | extracted | RN low forces Q low with CLK held high | pass |
| SYNC2RN_X1 | extracted | RN low forces Q low with CLK held low | pass |
| RSTSYNC_X1 | extracted | Q rises on the second rising CLK edge after RN rises | pass |
| RSTSYNC_X1 | extracted | RN low forces Q low with CLK held high | pass |
| RSTSYNC_X1 | extracted | RN low forces Q low with CLK held low | pass |
| sg13g2_dfrbpq_1 | extracted | Q follows D one edge later | pass |
| sg13g2_dfrbpq_1 | extracted | RN low forces Q low with CLK held high | pass |
| sg13g2_dfrbpq_1 | extracted | RN low forces Q low with CLK held low | pass |
| 2 x sg13g2_dfrbpq_1 | extracted | Q follows D two edges later | pass |
| 2 x sg13g2_dfrbpq_1 | extracted | RN low forces Q low with CLK held high | pass |
| 2 x sg13g2_dfrbpq_1 | extracted | RN low forces Q low with CLK held low | pass |
| 2 x sg13g2_dfrbpq_1, D tied high | extracted | Q rises on the second rising CLK edge after RN rises | pass |
| 2 x sg13g2_dfrbpq_1, D tied high | extracted | RN low forces Q low with CLK held high | pass |
| 2 x sg13g2_dfrbpq_1, D tied high | extracted | RN low forces Q low with CLK held low | pass |

## Run

Run with `make sizing`, ngspice-45, 24 decks with at most 8 ngspice processes at once, one thread each. The script prints its wall time, extraction included, and leaves it out of this note so that the note does not change from run to run. The decks, the netlists as simulated and the logs are in build/bench_sizing.
