Design review
=============

This note keeps the table of the design review of the dds11t plan. The plan
is *dds11t: an 11-track SG13G2 cell library for a CMOS DDS front end*, and the
findings come from *Design review of the dds11t plan*. Each finding has one
row with its key and title, the case that fails, its severity, the fix or the
reason for none, and the test or run that covers it. Later changes to the
architecture get the same review by one reviewer, and their cases join the
second table.

We are in the fifth stage of the plan's order of work. Built now are the
rule table (``tech/rules.py`` writing ``tech/rules.toml`` from the kit's JSON
rule table and the extra-rules deck ``sg13g2_maximal.drc``), the template,
the gdstk generator, every cell of the library (XOR2_X1, FA_X1, DFFRN_X1,
SYNC2RN_X1, RSTSYNC_X1, NAND2_X1, MUX2_X1, INV_X1, INV_X4, BUF_X4, TIEHILO,
TAP, FILL1 and FILL2) with CDL and LEF, our ring check (``rules/ring.drc``
with ``tests/test_ring.py``), our pin-access check, the characteriser
``char/`` with typical Liberty
and Verilog for every cell with logic, and sign-off in CI (``signoff run
signoff/dds11t.toml`` with drc, abutment, lvs, pex, lef, original, rebuilt,
logic, liberty, arcs and routed, and the faults ring_opening,
dffrn_d_rn_swapped and sync2rn_stage_net_cut). The front end is built too:
its RTL, cycle model, testbench, specification and SDC, the generated
platform and ``make block``, which places and routes it in OpenROAD on our
cells, its own sign-off (``signoff run signoff/dds_front.toml``), and the
gate-level test with SDF (``make gls``) with the critical path against
ngspice, and the flop energy bench (``benches/energy.py``, ``make energy``)
with its deck for signoff. The datasheet and the synchroniser study are not
built yet.
Where the part that a row needs is not built, the
row names its test or run as the plan gives it and marks it *not built yet*.
The mark goes when that test or run passes in CI.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1 Device rows break pSD.j, pSD.i and Gat.d at the rails
     - With NMOS Activ from y = 0.36 the NFET gate lies 0.18 um from the
       ptap's pSD, where pSD.j asks 0.30, and its end cap comes within
       0.03 um of the ptap, where Gat.d asks 0.07. With PMOS up to y = 4.26
       the pSD ends 0.18 um past the PFET gate, where pSD.i asks 0.30. A
       scratch layout drawn this way failed both decks that signoff runs.
     - high
     - NMOS Activ starts at y = 0.48, PMOS Activ ends at y = 4.14, and no
       gate comes nearer than 0.48 um to a ring leg. The template derives
       these limits from the rule table, which takes the stricter value of
       the JSON table and the extra-rules deck.
     - signoff drc and abutment on every cell of the library.
   * - O2 FA_X1 and TIEHILO never reach the routed block
     - ABC leaves out multi-output cells, so a registered 4-bit add came out
       as NAND2, INV and XOR2, and no constant was left to need a tie.
       signoff's routed check, which asks for every row cell, fails on both.
     - high
     - The generated platform gives the flow an adder map (extract_fa onto
       FA_X1), and TIEHILO ties the lowest stage's carry-in.
     - ``tests/test_block_synthesis.py``, which requires FA_X1, XOR2_X1,
       MUX2_X1, DFFRN_X1 and TIEHILO in the synthesised netlist. signoff
       routed in the cells' run, which finds every row cell in the routed
       block but NAND2_X1 (K2).
   * - O3 Constraints of the two-stage cells never show at Q
     - A setup search on SYNC2RN_X1 that watches Q within one cycle never
       passes, so the bisection cannot bracket. Recovery of RSTSYNC_X1 fails
       in the same way, and signoff lists these constraints as not simulated.
     - high
     - The characteriser judges the first stage's net in the extracted
       netlist. A pytest case re-simulates each such constraint at one grid
       point through Q after the second edge, and requires the Liberty value
       to hold and a value 30% shorter to fail.
     - tests/test_two_stage_constraints.py, at 0.51636 ns (constrained) and
       0.0186 ns (CLK). Four of its fourteen cases are listed misses: values
       within 9 ps of zero still work 30% shorter (signoff/pending).
   * - O4 The datasheet's own checks miss a factor of 2 in T_W and swapped
       edges
     - Both fits share the T_W formula, so an error in it passes both. The
       hand check of clock energy summed both clock edges, so swapped edges
       keep the sum.
     - medium
     - Clock energy is hand-checked per edge from the nodes that rise at that
       edge. T_W is also checked without its formula. The review asked for
       T_W from the raw sweep, as the distance between the two offsets where
       t_cq crosses t_cq0 + S. The plan's section *Synchroniser study* states
       only the extra transient of L5.
     - pytest on the synchroniser study (not built yet). For energy,
       ``tests/test_energy.py`` holds each edge of DFFRN_X1 and the kit flop
       against its hand value. Three of the four edges stand beyond the
       factor of 1.5. A swapped edge is caught on three of four, and a halved
       capacitance on none, since the hand value runs 1.5 to 1.7 times the
       simulation and the two edges of each flop lie within 8.3% of each other.
       These are listed misses, and ``request:figure:energy_per_edge`` stays
       in ``signoff/pending``.
   * - O5 The held word is stable just over two periods, not three
     - A flag that meets setup at the first clk edge gives the load at the
       third, 2.1 periods after the word settled. A bound of three periods on
       the word paths would let a slow path through.
     - medium
     - The plan says more than two periods. The SDC bounds the word paths by
       two clk periods less the flag path's skew, and the testbench finds the
       load cycle in simulation.
     - The word bound in ``block/dds_front.sdc``, held by signoff's
       constrained and exceptions checks. ``make gls``, the gate-level test
       with SDF, over increments 1 to 16 and the words run, which loads each
       word two clk edges after the flag's first sample with the routed
       delays.
   * - B1 The synchroniser study would run three times
     - One run of the kit flop at a 0.1 ps step limit took 12 to 25 s, and a
       cell at one corner needs about 59 runs. The plan ran the study in the
       bench stage, again as a spec row at each corner and again in the
       datasheet fault's copies. This came to about 128 CPU-minutes.
     - high
     - The study runs once in ``make`` and is judged by pytest. The datasheet
       check reads the build's results. The step limit follows the
       convergence of tau, at most 1 ps, within 5 CPU-minutes a cell and
       corner.
     - Stage times printed by ``.ci/run`` for the study (study not built
       yet).
   * - B2 A 1.0 ns clock does not close at typical
     - A kit flop driving four kit-sized mirror adders with 4 fF a net gave
       0.93 ns from CLK to S3. Setup adds 0.125 ns before any wire or skew.
     - high
     - The block's clk period is 1.25 ns at typ_1p20V_25C.
     - signoff's timing of the routed block at 1.25 ns (setup and hold
       slack items). ``make gls`` at that clock, and its planted case at a
       clock 15% shorter than the worst path in ``tests/test_gls.py``.
   * - B3 The two fits disagree on a correct cell, and the T_W bound
       contradicted the tau bound
     - On a synthetic sweep one fit took in the levelled-off points and the
       other did not, which gave tau of 24.1 and 21.2 ps. With S counted from
       the clock edge, 5% in tau moved T_W by a factor of 2.
     - high
     - Both fits use the same point selection, and S counts from the nominal
       clock-to-Q. tau must agree within 3% and T_W within a factor of 1.25.
       These bounds are pytest checks, not spec rows (see B1).
     - pytest on the study with a synthetic sweep as fixture (not built yet).
   * - B4 Characterisation did not fit 12 minutes, and 2 cores were not
       budgeted
     - The plan's grids give about 5,400 transients a corner, about 150
       CPU-minutes for two corners. The budget had no figure for a 2-core
       machine.
     - high
     - This release characterises typ_1p20V_25C only, as the request asks,
       and ``make corners`` adds the other two corners later. Bisections
       start from the neighbouring point and loads are swept inside one
       ngspice process. The budget is given in CPU-minutes with a 2-core
       column.
     - Stage times printed by ``.ci/run`` for characterisation. ``make
       characterisation`` on 2026-12-20 took 21.98 CPU-minutes for the five
       central cells on 8 workers. Each constraint table is one ngspice
       process in pipe mode, so the models are read once a table.
   * - B5 The clock-energy hand check counted only wiring
     - The extracted netlist holds only wiring capacitors. They give about
       6 fJ of C V2 on the kit flop's clock nodes against 21.9 fJ simulated.
     - medium
     - The hand value adds the gate and junction capacitance of the devices
       on each node.
     - ``tests/test_energy.py`` on ``make energy``. With gate Cox W L and
       overlap the hand value is now too high, 1.47 to 1.71 times the
       simulation, since Cox W L counts the whole channel charge at VDD.
       DFFRN_X1's CLK source delivers 2.29 fF worth of charge against 3.49 fF
       by hand.
   * - L1 ABC never maps FA_X1
     - Found again on its own. Yosys 0.69 printed the multi-output warning
       and built a 4-bit add from 12 NAND2 and 8 XOR2. TIEHILO reaches a
       netlist only through hilomap.
     - high
     - Same fix as O2.
     - As O2.
   * - L2 The d0 bisection settles on ngspice aborts
     - On the kit flop at typical with a 0.1 ps step limit, the runs at 93.75
       and 91.25 ps stopped with "Timestep too small". Taking an abort as a
       low resolution gave d0 = 93.750 ps, where retrying gave 90.123 ps. At
       the true d0, Q never reached 50% on the late side, and t_cq at +1 fs
       was 722 ps, longer than a short clock high time.
     - high
     - An abort is retried with the offset nudged by a counted number of
       femtoseconds and then fails the study. d0 is confirmed by t_cq rising
       on both sides at 1 fs. The late side is measured on the first stage's
       internal node, and the clock's high time is stated for each corner.
     - The study's own tests, with an aborting case among the fixtures (not
       built yet).
   * - L3 The study's cost, counted again
     - A study takes about 8 CPU-minutes and a pass runs four. signoff runs a
       command fault on a clean and on a patched copy, so a study inside the
       datasheet check would run twice more.
     - high
     - Same fix as B1.
     - As B1 (not built yet).
   * - L4 signoff re-simulates no constraint of the two-stage cells
     - signoff's arcs check keeps only constraints whose two orders differ
       after one event. A recovery value for RSTSYNC_X1 at half the true one
       would pass.
     - medium
     - Same fix as O3. These constraints are listed as not judged by
       signoff.
     - The pytest case of O3, tests/test_two_stage_constraints.py.
   * - L5 Hand checks blind to swapped edges and a factor of 2 in T_W
     - The kit's typical Liberty has 11.0 fJ for a rising and 21.1 fJ for a
       falling CLK edge. A window shifted by half a period swaps them and
       keeps the sum. A factor of 2 in T_W passes both fits.
     - medium
     - As O4. In addition, one more transient at the offset that the fit
       predicts for t_cq0 + 5 tau must land within 0.3 tau of it. A factor of
       2 in T_W moves it by 0.69 tau.
     - pytest on the study (not built yet).

Cases from the second review
----------------------------

Four cases were filed after the design review. The first two were found by
reading the plan, nothing was simulated, and both hold for the plan as
written. The third was found by deleting one shape at a time from the built
GDS of the cells and running signoff drc, lvs and lef and our ring check on
each. The fourth was found by running the extracted flops after a clock edge.

.. list-table::
   :header-rows: 1
   :widths: 16 32 30 22

   * - Case
     - Failing case
     - Fix planned
     - Covered by
   * - 1 Increments 1 to 16 never set control-word bits 8 to 5
     - The block's only functional test loads increments 1 to 16, so
       cfg_fcw[8:5] stays 0. A swap of word bits 6 and 7, bit 8 tied low, or
       a missing skew register on bit 8 passes every sign-off row.
     - The routed gate-level test also loads 32, 64, 128, 256, 511 and mixed
       words one after another without reset. It compares every output word
       through each change.
     - The bench's words run (``block/tb/dds_front_tb.sv``), in signoff's
       bench and gatesim checks without delays. The routed test with SDF
       (not built yet), listed in ``signoff/pending`` as
       ``request:figure:fcw_high_bits``.
   * - 2 The energy rows leave out the energy that the CLK and D sources
       deliver
     - The bench integrates only the cell's supply current. A cell that drops
       its local clock buffer and loads CLK with a larger pin capacitance
       lowers the ratio while the clock tree pays. The kit flop at 20 fJ plus
       4.3 fJ for a 3 fF clock pin, against 18 fJ plus 14.4 fJ for a 10 fF
       clock pin, gives a supply-only ratio of 0.90, which passes. The full
       ratio is 1.33.
     - For DFFRN_X1 and SYNC2RN_X1 and their kit references, the energy in
       the ratio adds VDD times the charge that the CLK and D sources deliver
       on their rising edges.
     - The energy bench ``benches/energy.py``, whose cycle deck
       ``benches/energy.sp`` signoff runs for the two rows, and
       ``tests/test_energy.py``. DFFRN_X1's CLK charge on the bench lies
       within 0.6% of its Liberty rise_capacitance.
   * - 3 A ptap leg without its pSD passes every check
     - With the pSD over TIEHILO's left ptap leg deleted, from (-0.18, 0.00)
       to (0.18, 1.79), the leg is n+ Activ on the substrate, a diode to VSS
       and no tap. signoff drc, lvs and lef pass it, since no kit rule
       forbids it and LVS extracts no device from it. The same held for the right ptap leg of XOR2_X1, DFFRN_X1,
       INV_X1 and FA_X1. In a row the neighbour's pSD covers the shared leg.
       Our ring rule checked only the Activ band, its openings and its Cont.
     - The ring rule requires ring Activ outside NWell to lie inside the
       cell's own pSD (ring.ptap_implant) and ring Activ inside NWell to lie
       outside pSD (ring.ntap_implant), on each cell's own GDS. In a row each
       instance is held to its own cell's pSD.
     - ``tests/test_ring.py`` on the generated cells with their pSD edited
       (``tests/cases/ring/implant.py``): the five deleted leg implants, a
       leg pSD 5 nm short of the leg's end, pSD over an ntap leg and the bare
       TIEHILO beside INV_X1 in a row each fail, and the unchanged cells
       pass. ``make ring`` in CI on every cell and the abutted row.
   * - 4 Setup of D rising measured on an idle flop
     - After a CLK edge storing 0, DFFRN_X1 needs 25 ps at 0.51636 ns,
       against the Liberty's 16 ps.
     - Each trial takes the worse of an idle and a running set-up.
     - ``tests/test_running_setup.py``

Findings of the block's review
------------------------------

The block's part of the plan had its own review, with a sketch of the
block's RTL synthesised and timed in OpenSTA.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1 Nothing limits fanout, so signoff's electrical check fails on the
       reset nets
     - signoff holds every IHP net to a fanout of 8, clocks included. With no
       default_max_fanout in our Liberty, repair_design split nothing, the
       clk domain's RSTSYNC_X1 drove 50 RN pins and its net missed recovery
       by 0.107 ns.
     - high
     - Our Liberty writes ``default_max_fanout : 8;`` as the kit's does, the
       SDC sets ``set_max_fanout 8`` and the flow's repair_design builds the
       trees.
     - signoff's electrical and slack items of the block.
       ``tests/test_liberty_writer.py`` on the header and
       ``tests/test_sdc.py`` on the SDC.
   * - K2 INV_X1, INV_X4 and NAND2_X1 never reach the routed block
     - The sketch synthesised to BUF_X4, DFFRN_X1, FA_X1, MUX2_X1,
       RSTSYNC_X1, SYNC2RN_X1, TIEHILO and XOR2_X1 only, so signoff's routed
       check failed.
     - high
     - Bit 8 drives the eight fold XORs through an INV_X1 and INV_X4 pair
       instantiated by name. NAND2_X1 finds no place where the front end
       needs it, so it stays a pending row and no dummy instance is added.
     - ``tests/test_block_synthesis.py`` and signoff routed.
       ``dds11t:routed:uses/NAND2_X1`` in ``signoff/pending``.
   * - K3 The output port tri is a Verilog keyword
     - ``output logic [7:0] tri`` fails in Verilator, Yosys and Icarus, and
       OpenSTA cannot read a netlist port of that name.
     - medium
     - The port is called triangle.
     - Every run of the bench in signoff's bench and gatesim checks.
   * - K4 On 2 cores CI could not reach a verdict
     - The plan's 2-core column added to 64 minutes before the first
       signoff run, and 197 CPU-minutes cannot end within 60 minutes on 2
       cores.
     - medium
     - The allowances add to 98 CPU-minutes, and CI must end within 60
       minutes on 2 cores too.
     - The stage times that ``.ci/run`` prints, with the block's stage.
       The characteriser's cost is counted and its three corners stand
       over the baseline (``signoff/pending``,
       ``request:figure:characterisation_cost``).

Findings of the review of the gate-level test, the energy bench, the datasheet and the study
--------------------------------------------------------------------------------------------

The plan's steps 5 to 7 had their own review, with a small routed netlist of
our cells, SDF written by OpenSTA from our typical Liberty and read by
Icarus 13.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 Icarus annotates nothing from OpenSTA's plain SDF, silently
     - OpenSTA's triples such as (0.280::0.280) have no typical value, and
       Icarus takes the typical one. BUF_X4 and a CLK to Q kept the Verilog
       models' specify values, and no line raised a message. INTERCONNECT
       lines failed unless Icarus compiled with -ginterconnect.
     - high
     - ``write_sdf -include_typ``, Icarus with -gspecify -ginterconnect,
       and the simulation times a few instances' edges against the SDF
       within 1 ps.
     - The timed edges of ``block/tb/dds_front_sdf.sv`` in every run of
       ``make gls``. ``tests/test_gls.py`` gives Icarus the SDF with its
       typical values taken out: no SDF message, and every timed arc off.
   * - S2 Icarus drops COND entries, so XOR2_X1 and FA_X1's S keep model
       delays
     - OpenSTA writes our Liberty's ``when`` arcs as COND IOPATHs, which
       Icarus reports only with -sdf-warn. CI to S stayed at the model's
       0.502 ns with the path scaled 4x.
     - high
     - ``block/gls/sdf_icarus.py`` collapses each COND group of a pin pair
       into one plain IOPATH with the worst value of each edge before Icarus
       reads it. MUX2_X1's S arcs have COND entries too.
     - ``tests/test_sdf_icarus.py`` with unequal COND values in both orders.
       The timed A to Y and B to Y edges of one XOR2_X1 in ``make gls``.
       ``tests/test_gls.py`` gives Icarus the unconverted SDF, which fails
       with COND and TIMINGCHECK messages.
   * - S3 Failing on every SDF message could never pass, and Icarus cannot
       count IOPATHs
     - Every run reports the header's VOLTAGE and TEMPERATURE triples and
       every flop's TIMINGCHECK, and -sdf-verbose logs no IOPATH.
     - medium
     - The converted copy leaves out TIMINGCHECK and those header lines. Any
       line of a run that is not the bench's or the wrapper's fails it, and
       annotation is shown by timed edges.
     - ``make gls``. ``tests/test_gls.py`` on SDF messages and unknown
       lines in a run's log.
   * - S4 A datasheet check that reads signoff's report fails on a clean
       copy
     - signoff empties its report folder when a run starts, and a fault's
       copy holds no report, so the doubled-tau fault would not count as
       caught.
     - high
     - Areas come from each cell's LEF SIZE, and neither the datasheet nor
       its check reads ``build/signoff/``.
     - ``tests/test_datasheet.py`` runs the check on a copy of the project
       with no ``build/signoff/``. signoff's faults check on
       datasheet_tau_doubled is not built yet.
   * - S5 The shared energy definition cannot match Liberty's
     - At 0.0966 ns and 0.0234 pF our Liberty gives INV_X1 4.09 fJ rising
       and -0.28 fJ falling. The energy bench's definition adds the load's
       C V^2 and the source charge, nine times as much.
     - medium
     - The datasheet states each column's definition and gives gates
       Liberty's definition and the cycle's energy.
     - ``benches/gate_bench.py`` computes Liberty's definition from its own
       run, and ``tests/test_gate_bench.py`` holds INV_X1's delay within 5%
       and its cycle energy within 10% of our Liberty, run by
       ``make gatebench``.

Findings of the review of the characteriser's cost and the corners
------------------------------------------------------------------

The plan gained a counted cost for the characteriser, cut to a third, and
the corners. The review ran the landed characteriser's decks with ngspice's
``rusage`` counts at all three corners and at reduced step limits.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1 The count leaves out the netlist load that every run repeats
     - Each run of a sweep or a search began with ``reset``, which expands
       the netlist again outside the transient, about 300 iterations of the
       same devices a load.
     - high
     - A run's cost is its transistors times (transient iterations + L a
       netlist load), with L = 330. The runs now alter the circuit and start
       a new transient without ``reset``, so a deck or a search table loads
       its netlist once.
     - ``char/split.py`` and the README's cost section, which give L, the
       time split and the count and CPU of the same runs with and without
       resets.
   * - C2 The counts change meaning when a run has no ``reset``
     - Without ``reset`` ngspice's counts add up across runs, so summing the
       printed values counts an n-run session about n/2 times too often.
     - medium
     - The runner prints ``rusage traniter``, ``accept`` and ``rejected``
       just before and just after each run and counts the differences. A
       count missing, garbled or printed twice fails the characterisation.
     - ``tests/test_cost.py`` on a recorded sweep with resets and a recorded
       session without.
   * - C3 The accuracy bar measured agreement with the baseline's own step
       error
     - At a quarter of the step limit INV_X1's delay at 0.18 pF moves by
       1.2% and an energy at 0.3 pF by 2.8%.
     - high
     - The baseline and the cut are both compared with a reference at a
       quarter of the baseline's step limit on a fixed sample. A point
       passes when the cut is no further from the reference than the
       baseline is, plus the bar.
     - ``char/accuracy.py`` with ``tests/test_accuracy.py``, the sample's
       generator and results in ``tests/cases/char_accuracy/``, and the
       README's accuracy table with its listed misses.
   * - C4 The cut was accepted at typ alone
     - The DFFRN_X1 setup table took 17% more iterations at slow than at
       typ, and the landed characteriser failed its settle check at slow.
     - medium
     - ``make cost`` runs the cut characteriser at slow_1p08V_125C and
       fast_1p32V_m40C too, without their Liberty, and the settling runs
       again with twice the time where an output has not settled.
     - The three counts that ``make cost`` prints in CI's log beside the
       baseline, and ``tests/test_cost.py`` on the build's cost files.
   * - C5 At slow and fast nothing judges the two-stage constraints or the
       energies that signoff cannot simulate
     - signoff's arcs notes say that no constraint of SYNC2RN_X1 or
       RSTSYNC_X1 and five of their energies were simulated, and the
       stand-ins run at typ only.
     - medium
     - The corners issue runs both stand-ins at every corner with Liberty.
     - Not built yet.
