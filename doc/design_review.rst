..
   ------------------------------------------------------------------
   design_review.rst   review findings and where each is covered
   ------------------------------------------------------------------

=====================
mavote design review
=====================

1 Findings of the first review
==============================

The plan of the library was read against its requirements for faults in
ordinary operation, at limits and errors, and in run-time budgets. The
table below gives each finding with the case that fails, its severity,
the fix taken into the plan and the test or run of this project that
covers it. Where the covering part is not built yet, the part of the plan
that will cover it is named and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A hit on QI while CLK is high cannot flip a CBFF-S core, so an
       upset limit of equal flips on QN and QI fails on a correct cell.
     - high
     - The TMR upset bench gates on ``q_flips = 0``, compares each struck
       core with a lone mav_cbff_1 hit the same way, and requires every
       core to flip at least once.
     - For the single core, reports/upset/mav_cbff_1.md (``make upset``):
       a hit on QI with CLK high holds Q at 500 fC in both states, while
       SB, RB and QN flip it. The TMR bench (rows upset_tmr_q,
       upset_tmr_mismatch, upset_tmr_least) and the voter-miswire fault
       are pending rows.
   * - R2
     - Release 1 characterisation took about 22 min a corner at the first
       estimate, against a 60 min CI on 2 cores.
     - high
     - Each probe starts from the stored state by ``.ic`` and simulates
       one edge; constraint searches are seeded from the neighbouring
       grid point and stop at a 5 ps bracket.
     - The characteriser prints one time line a cell and corner in the CI
       log. In ``bash .ci/run`` of commit 4c9bd67, mav_cbff_1 took 268 s
       at typ_1p20V_25C and 328 s at slow_1p08V_125C, the two corners
       running side by side, against a target of 180 s a corner (pending
       row plan:budget:char_corner).
   * - R3
     - ``views`` characterised a cell and ``char`` did it again.
     - high
     - ``views --layout`` writes only GDS, LEF and the extracted netlist,
       and ``make`` runs ``char`` once a corner.
     - The CI log shows one ``char`` line a corner (Makefile targets
       ``layout`` and ``char``).
   * - R4
     - On ihp-sg13g2 the flow ignores ADDITIONAL_LIBS, so synthesis stops
       on the undefined mav_cbff_1.
     - high
     - Liberty goes into ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and
       ADDITIONAL_FAST_LIBS. The CI block is timed with CORNERS = slow
       typ (finding R22).
     - block/config.mk, and the block build of ``make`` in CI, which
       synthesises 24 mav_cbff_1 (tests/block.test, count-mavote).
   * - R5
     - The resizer removes mav_gfilt_1, whose function is a buffer.
     - high
     - The mav\_ cells in DONT_USE_CELLS. The dont_touch of the first fix
       is dropped for clocked cells (finding R14), and mav_gfilt_1 will be
       kept by flow settings or by dont_touch after global connection.
     - tests/block.test: count-mavote and count-stages hold the count of
       each library cell in the database of every stage equal to the
       RTL's. mav_gfilt_1 is not drawn yet (pending row
       plan:block:frame).
   * - R6
     - A probe at a point where the output never switches stopped the
       corner, while treating no crossing as late would write a setup for
       a dead cell.
     - medium
     - Each probe ends as captured, not captured or error; bracket ends
       are simulated first and a bracket whose ends agree is an error.
     - tests/char.test: a dead cell ends in an error, a late data edge is
       an outcome, a bracket whose ends agree is an error, the search
       is bounded by its count of widenings and bisections.
   * - R7
     - Nothing shows that the bridge conducts; CBG tied to VSS in both
       views passed every check.
     - medium
     - A bridge bench holds CLK high for 50 us and changes D after
       capture.
     - Bench ``bridge`` with rows bridge_cbg_high, bridge_xy and
       bridge_q_kept at both CI corners on the extracted mav_cbff_1, and
       the fault tests/faults/cbg_tied_vss.patch, which the faults check
       of the sign-off run catches through spec:bridge_cbg_high.
   * - R8
     - The 16-bit LFSR powers up at zero with no reset and stays locked.
     - medium
     - frame_start loads a non-zero seed, and a gate-level simulation of
       the routed netlist is compared with a reference stream.
     - tests/block_sim.test: the routed block and its baseline from X and
       from all-zero against the testbench's own scrambler and counter,
       and the lock-up from all-zero with no frame_start.
   * - R9
     - A fault whose build runs the characteriser crashes on a cell that
       no longer switches, and a crash is no catch.
     - medium
     - Layout faults have no build step, and no fault build
       characterises.
     - The faults check of every sign-off run; no ``[[fault]]`` entry of
       ``signoff/mavote.toml`` has a build step.
   * - R10
     - The filter pulse is judged at typ and slow only, where a shortened
       chain is barely caught.
     - medium
     - Filter rows per corner, 435 ps at typ, 690 ps at slow and 300 ps
       at fast_1p32V_m40C.
     - Not built. The filter bench and the shortened-chain fault are
       pending rows.
   * - R11
     - The filtered TMR flip-flop's setup is at least its filter time,
       which contradicts a register that gives up no clock rate.
     - low
     - The no-lost-clock-rate claim is made for mav_tmrdff_1 only.
     - Not built. The datasheet's comparison table is a pending row.
   * - R12
     - ``check CELL`` after ``views CELL`` needs the slow Liberty, and
       ``--only`` cannot select one cell.
     - low
     - ``views CELL`` characterises at both CI corners, and ``check``
       states that its best verdict is SIGNOFF PARTIAL.
     - ``mavote.tcl check`` prints that statement before it runs
       signoff; README example.

2 Cases of the second review
============================

The second review read the plan and the specification without
simulating. Each case was run, where the part exists, in the shortest
simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Outcome
     - Covered by
   * - S1
     - A CLK fall at the grid's slowest slew after D changed while CLK was
       high could make the CBFF-S capture the new data on the falling
       edge.
     - Run on the schematic at tt and ss with a 2.507 ns (20 to 80 %)
       ramp in both captured states: Q held. The case is kept as a
       binding row.
     - Bench ``clkfall`` (row clkfall_q_kept) at both CI corners, on the
       extracted mav_cbff_1 in the sign-off run.
   * - S2
     - A setup or hold probe that captured with CQ grown by more than
       10 % still counted as passing, so the search found the capture
       limit.
     - Fixed in the characteriser: a probe passes only with the right
       final level and CQ at most 1.1 times the settled CQ, and final
       levels alone only decide errors.
     - tests/char.test: CQ at 1.1 times settled is captured, at 1.11 and
       1.2 times it is not, and a window of captures at 1.2 times
       settled moves the setup past it.
   * - S3
     - TMR setup and hold measured at the voted Q hide a core that missed
       its data.
     - Not built. The rule (each core's output observed, the worst core
       published) is in the pending row of mav_tmrdff_1's
       characterisation.
     - Pending row.
   * - S4
     - The filter rows can pass with one pulse polarity tested.
     - Not built. The rule (both polarities, the smaller blocked width
       reported, the long pulse passing in both) is in the pending row of
       the filter bench.
     - Pending row.

3 Findings of the first measurement
===================================

After mav_cbff_1 was drawn, its views were measured by runs made apart
from the project's own code: a place-and-route of a 24-register frame
block with the sign-off routed check, a rule count of the layout beside
sg13g2_dfrbp_1, planted changes in the tests, a draw of design faults
and a comparison bench in the environment of Section IV of the reference
paper. The table below gives each finding with the test or run of this
project that covers it, or the pending row that stands for the part not
yet built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The routed block fails the kit's DRC with 13 errors (V1.a, V1.b,
       M2.c1) on D and CLK pins of mav_cbff_1, because the LEF has no
       cut layers and the router drops its Via1 on the cell's own cut.
     - high
     - Wiring inside a cell on GatPoly and Metal1. A cut that remains is
       written into the LEF, in the pin's PORT or in OBS.
     - scripts/lef_cuts.py writes every Via1 and Via2 cut into the LEF
       (tests/lef.test), and signoff's routed check runs the kit's DRC
       and LVS on the frame block in CI. The Metal1 wiring waits for the
       redrawn cell (pending row plan:layout:density).
   * - R14
     - ``set_dont_touch`` on the flip-flops before placement leaves VDD
       and VSS open (ODB-0383) and stops clock tree synthesis
       (ODB-0370).
     - high
     - No dont_touch on clocked cells. Each flip-flop is kept because it
       is alone in its equivalence class.
     - block/config.mk sets no dont_touch. tests/block.test: count-mavote
       and count-stages find 24 mav_cbff_1 from synthesis to the final
       database.
   * - R15
     - The clock toggle filed the first window of the Q = 1 instance as
       a fall although the clock rises first in both instances. The
       committed Liberty gave CLK a rise_capacitance_range from
       -0.0110 pF and swapped CLK's rise and fall power with D and Q
       high.
     - high
     - Each window is named by the edge that the pin makes in it. A
       negative capacitance, or a negative sum of an arc's rise and fall
       energy, stops the corner with the cell, pin and edge named.
     - tests/power.test: the toggle through a fake session with a
       different charge in every window, both pins and both stored
       states (toggle-1.1 to toggle-1.3), and the refusals
       (capacitance-1.1, energy-1.2, pin-power-1.2, pin-power-1.3).
       tests/liberty_check.test: the committed Liberty's CLK energies
       against a second simulation (R21).
   * - R16
     - mav_cbff_1 is 43 sites (78.0 um2, 1.48 times sg13g2_dfrbp_1),
       every gate costs 0.96 um, and its Metal2 bars close 40 of the 42
       vertical Metal2 tracks over it.
     - high
     - The kit's gate pitches (0.51 um contacted, 0.31 um uncontacted)
       and Metal1 wiring, at most 30 sites.
     - mav_cbff_1 is redrawn at 30 sites from routes of
       scripts/layout/route.py (tests/route.test holds its spacing rules
       on both sides of each limit), and the spec row width_mav_cbff_1
       holds signoff's width figure to 30 sites. ``tclsh mavote.tcl
       tracks`` counts 21 of 34 inner Metal2 tracks free (62%), so the
       75% figure is pending (plan:layout:density) and the
       tracks-library case of tests/tracks.test stays a listed miss.
   * - R17
     - At typ in the comparison environment, CQ for a falling Q is
       277.7 ps against 190.6 ps for the kit, hold is 107 ps to 134 ps
       against a negative hold, and D and CLK load 12.8 fF and 8.0 fF
       against 1.55 fF and 2.8 fF.
     - high
     - Sizing against the kit in the comparison environment, with the
       aims of the plan.
     - The comparison rows (cmp_FIGURE_CELL, benches cmp_mav_cbff_1 and
       cmp_sg13g2_dfrbp_1) print both cells at both CI corners in every
       signoff run, and doc/datasheet.rst quotes them. The resize itself
       is not done (pending row plan:cell:mav_cbff_1_sizes). The block's
       hold slack at typ and slow is printed by ``tclsh mavote.tcl
       block`` in CI.
   * - R18
     - Removing the cross-coupled load M2 from both views passes every
       check, and the charge that flips the cell falls from 25 to 30 fC
       to 17 to 20 fC.
     - medium
     - A critical-charge floor for each storage node of mav_cbff_1.
     - The upset bench of signoff/mavote.toml, rows
       qcrit_NODE_qSTATE_PHASE_typ and _slow with floors of 90% of the
       redrawn cell's charges, and the fault tests/faults/m2_removed.patch,
       which fails qcrit_sb_q0_high_typ (46.0 fC against 22.6 fC without
       M2 at typ) in every signoff run. The rows are split by stored state
       and clock phase (finding V1).
   * - R19
     - The Liberty's setup for falling data is 28 ps (typ) and 76 ps
       (slow) shorter than a separate bench finds at the same grid
       point.
     - medium
     - The comparison bench runs once at the Liberty's first grid point
       and is compared with the Liberty.
     - tests/compare.test compare-liberty-CORNER-FIGURE runs the bench
       at the Liberty's first grid point at both CI corners against the
       committed Liberty, one test for each figure. CQ agrees within 2%,
       and hold within 5 ps. Setup is 6.2 ps apart for falling data at
       typ, and 7.0 and 11.7 ps apart for rising and falling data at slow
       (listed misses, pending row plan:check:liberty_setup).

4 Findings of the review of the repair plan
===========================================

The changed plan and the work drawn from findings R13 to R19 were read
against the request, the plan, the committed Liberty, the kit's Liberty
and the flow's scripts. The table below gives each finding as for
Section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - Refusing every negative internal energy stops both CI corners on
       a correct cell, because with CLK low a rising D returns energy
       through gate-drain coupling, in this cell and in sg13g2_dfrbp_1.
     - high
     - A negative capacitance and a negative rise plus fall energy are
       refused. A single edge's energy may be negative.
     - tests/power.test: energy-1.1 keeps a negative edge with a larger
       opposite edge, energy-1.2 refuses a sum just below zero with
       either edge negative.
   * - R21
     - Charge over swing on CLK is nearly equal on both edges (8.04
       against 8.02 fF), so a second simulation of capacitance cannot
       see a rise and fall swap. The energies differ about threefold.
     - high
     - The second simulation measures CLK rise and fall internal energy
       for each stored state, and capacitance is compared for sign and
       size only.
     - tests/liberty_check.test: the CLK internal power of both stored
       states at the first slew against a separate deck, and the
       characteriser's toggle in ngspice against the same deck.
   * - R22
     - A block timed at the fast corner needs a fast Liberty that only
       ``make corners`` writes, and OpenSTA stops on a cell that a corner
       lacks.
     - high
     - The CI block is timed at typ and slow. Hold at fast_1p32V_m40C is
       a ``make corners`` block run.
     - block/config.mk (CORNERS = slow typ) and tests/block.test, whose
       figures tests read the setup and hold slack of both corners. The
       fast-corner hold run is pending (row plan:command:corners).
   * - R23
     - A resize for speed and lighter pins can weaken the latch with
       every check passing, because no critical-charge row exists.
     - high
     - The upset command and the critical-charge rows of mav_cbff_1 come
       before the resize, with floors from the redrawn cell.
     - The critical-charge rows of mav_cbff_1 and the M2 fault, as for
       R18, exist before any resize (doc/upset.rst).
   * - R24
     - Unmet sizing aims written as pending rows would turn reported
       figures into release gates.
     - medium
     - Unmet aims are stated in the datasheet beside the comparison
       table, never as pending rows.
     - doc/datasheet.rst gives each aim beside the comparison table,
       met or not. No pending row names a sizing aim.

5 Findings of the review of the upset and comparison work
=========================================================

A helper that had not built them read scripts/upset.tcl,
scripts/compare.tcl, scripts/char/netlist.tcl, their tests, the upset
and comparison entries of signoff/mavote.toml, the M2 fault, the upset
document, the reports and the datasheet against the plan, and ran the
upset and comparison commands and both test files on the extracted
cell, some on copies with device widths changed. The table below gives
each finding as for Section 3. Findings V1, V2, V5 and V6 were mended
after it, and the table names what covers them now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Rows that take the least over D and clock phase pass a latch
       made weaker in one phase. M18 cut to 0.15 um lowers QN with
       Q = 0 and CLK high from 44.9 to 25.5 fC, while QN's least stays at
       14.0 fC against a floor of 12.74 fC.
     - high
     - One row for each node, stored state and clock phase, taken as the
       least over D, each with a 90% floor.
     - The 22 rows qcrit_NODE_qSTATE_PHASE_typ and _slow. A fault that
       shrinks M18 in both views is not added.
   * - V2
     - The Liberty comparison ran only at typ and in one test, a listed
       miss, so any other figure could drift unseen. At slow setup is
       7.0 ps (rising) and 11.7 ps (falling) apart.
     - high
     - The comparison at both CI corners, one test for each figure.
     - tests/compare.test compare-liberty-CORNER-FIGURE, with the three
       setup gaps as listed misses and in plan:check:liberty_setup.
   * - V3
     - After a hit on QN with CLK high and D changed, QN is left
       undriven and Q drifts between the rails (0.62 V 10 ns after a
       26 fC hit with CLK held high), which a 5 ns clock never shows.
     - medium
     - A hit case with a long high phase and a bound on the time Q
       spends between the rails, and a resize that keeps QN driven.
     - Not built. Stated in the upset document, Section 3, and in the
       pending row plan:bench:upset_tmr.
   * - V4
     - The command stops on X, Y, Z, A, N1 and N2, which sit between the
       rails at some hits, though Section 5 of the plan counts X and Y
       as storage nodes and the TMR bench must hit every one.
     - medium
     - A rule for a node between the rails, such as both polarities and
       the lower charge.
     - Not built. Pending row plan:bench:upset_tmr.
   * - V5
     - The printed figures were tested only on a toy whose charges are
       all equal, so a change that printed the last entry instead of the
       least still passed.
     - medium
     - A test of the figures on unequal charges, the least first in one
       case and last in the other.
     - tests/upset.test upset-figures-least and upset-figures-none.
   * - V6
     - A least D to Q at the last probe of the first sweep passed,
       although the true least may lie above it.
     - low
     - Fail at either end of the sweep.
     - tests/compare.test compare-sweep-first, -last and -inside. No
       direct-probe test of the reported least D to Q is added.
   * - V7
     - The plan's Sections 9 and 10 still describe one row for each node
       and a Liberty agreement that is required. The datasheet's power
       and area aims are not in Section 4 of the plan.
     - low
     - Bring the plan in line with the built work.
     - Not done: the plan is not the project's to edit. Pending row
       plan:review:architecture.

6 Finding of the Liberty's hold
===============================

The Liberty's constraints were compared at their first grid point with
the cell in both stored states and at both ends of the load range.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A stored 1 was lost with D falling 72 to 96 ps after the edge
       (typ), which met the Liberty's hold of 71.9 ps.
     - high
     - Probes keep Q too, clocked in, at 1 fF and 0.3 pF.
     - Rows lib_setup_rise to lib_hold_rise.

7 Findings of the review of the hold repair
===========================================

A helper that had not built it read the characteriser's constraint
probes, the comparison bench's lib mode, their tests and the plan's
Sections 8 and 9, and ran decks of its own on the extracted cell at both
CI corners with ideal ramps, a 12 ns tail and a final check that the
cell had decided. The table below gives each finding as for Section 3.
F1 and F7 were mended after it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A stored 1 whose clock has stopped with D low is lost when D
       rises before the edge and falls after it, for holds up to
       100.5 ps at typ and 163 ps at slow, where the Liberty said 96.9
       and 153.1 ps.
     - high
     - The kept probe starts from the operating point with D at the
       other value, and D moves to the stored value before the edge.
     - bench::constraint_waves, the bench's keep condition and rows
       lib_hold_fall and lib_hold_rise.
   * - F2
     - With D arriving at the Liberty's setup and leaving at its hold,
       a stored 1 needs 108.5 ps of hold at typ and 176 ps at slow, and
       a changing Q is captured 1.21 times its settled CQ late.
     - high
     - Search hold with the arriving edge at the grid point's setup.
     - Not built. Pending row plan:check:liberty_interdependence.
   * - F3
     - After a long idle at the largest slews (2.507 ns) a changing Q
       needs 1% to 2% more hold than the Liberty gives (typ rising D 173
       against 170 ps, slow rising D 324 against 316 ps).
     - low
     - A history that starts from the operating point.
     - The idle history of bench::constraint_searches, and the bench's
       idle conditions.
   * - F4
     - In history high the settled CQ has the bridge on while a setup
       probe's own cycle does not, so setup for falling D at typ is
       65.6 ps against 48 to 50 ps from the probe's own cycle.
     - low
     - A settled CQ from the setup probe's own cycle.
     - bench::constraint_timing's reference, rows lib_setup_rise_over
       and lib_setup_fall_over.
   * - F5
     - A changing Q left between the rails after the longer run stops
       the corner, where the plan's Section 8 counts it as not captured.
     - low
     - Count it as not captured, as a kept Q already is.
     - Not built. Pending row plan:check:undecided_outcome.
   * - F6
     - The comparison bench takes the characteriser's histories, search
       code and storage nets, and runs at the first grid point alone, so
       it cannot find a history that neither models.
     - medium
     - A second bench with histories of its own.
     - Not built. F1 and F2 were found by the review's own decks.
   * - F7
     - The kept probe's extreme taken as max for a stored 1 passed every
       test, so a dip that recovers would count as kept.
     - low
     - A model cell whose kept Q dips and recovers.
     - tests/char.test kept-probe-1.3, which fails on that change.

8 Finding of the Liberty's setup and slow-slew hold
===================================================

The Liberty was compared both ways at the first grid point and at the
slowest data slew.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L2
     - Setups 7 to 23 ps longer than the cell needs, and a hold of
       rising D at data slew 2.507 ns short at both corners.
     - high
     - Own-cycle setup reference, every history at every grid point,
       idle, own-slew earlier edge, 1 ps.
     - Rows lib_*_over and lib_hold_rise_slowest_*.

9 Findings of the review of the setup and slow-slew hold repair
==============================================================

A helper that had not built it read the changed characteriser, the
comparison bench and Section 4 of the datasheet, and ran decks of its
own on the extracted cell at both CI corners, with ideal ramps, at data
and clock slews of 0.516 and 0.516 ns and of 1.263 ns and 18.6 ps, at
1 fF. All 16 setups and holds of the Liberty there lay within 2 ps or
5% of the longest its histories needed. The table gives each finding
as for Section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The holds assume a CLK low phase of 0.5 ns, and the Liberty gives
       no min_pulse_width. At slow, data slew 1.263 ns, the hold of
       rising D needs 199 to 200 ps with a 0.4 ns low phase against the
       Liberty's 147.5 ps.
     - high
     - State a CLK low min_pulse_width no shorter than the low phase of
       characterisation, or characterise at the shortest one stated.
     - Not built. Pending row plan:check:clock_low_phase.
   * - C2
     - Idle given the clocked-in pulse passed every test, and idle sets
       holds 7% to 24% longer than history low at the points checked.
     - medium
     - A waves test for idle.
     - tests/char.test waves-1.14 and waves-1.15, which fail on that
       change.
   * - C3
     - The old hold lower bound passed every test.
     - low
     - A test of the bounds at the slowest data slew.
     - tests/char.test bounds-1.1, which fails on that change.
   * - C4
     - The four constraint sessions of a cell use more cores where the
       plan's Section 13 meets the budget by running less, and on 2
       cores characterisation would take longer than its local times.
     - medium
     - Run less, or change the plan's budget and session rule.
     - Not built. Pending rows plan:budget:char_corner and
       plan:review:architecture.
   * - C5
     - A settled CQ with D moved while CLK is high gives setups up to
       5.2% longer at data and clock slew 0.516 ns.
     - low
     - Say which reference the Liberty takes.
     - Datasheet Section 4.
   * - C6
     - At slow data slews CQ moves by 0.06 to 0.1 ps per ps of setup,
       so 1 ps of settled CQ moves the setup by 10 to 17 ps, and the
       bench checks no setup there.
     - low
     - A setup point at data slew 1.263 ns in the bench.
     - Not built. Pending row plan:check:liberty_setup.
   * - C7
     - The plan's Section 8 still describes histories found once at the
       first grid point, a 5 ps bracket and one session per corner.
     - low
     - Update the plan.
     - Pending row plan:review:architecture.

