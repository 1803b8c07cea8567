.. ---------------------------------------------------------------------------
.. design_review.rst  Findings on the plan and what covers them
.. ---------------------------------------------------------------------------

==========================
egret-aging: design review
==========================

1 Findings of the first review
==============================

The plan had one review before design work, with the requirements, the plan
and the signoff manual, and eleven findings were raised. Each is listed below
with the failing case, its severity, the fix, and the test or run that covers
it. A finding whose part is not built yet names the build step that will add
its test, and its part stands on signoff/pending.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ABC cannot map a small accumulator onto the five cells. It wants a
       two-input gate and an inverter and skips ha_2 as a two-output cell.
     - Blocks mapping and every later step.
     - Yosys lowers to internal gates and a project techmap places them with
       tied pins (NAND2 on a21boi_1, NOR2 and NOT on nor3_4, XOR2 on ha_2 SUM,
       MUX2 on mux2i_2 with a NOT).
     - tests/test_mapping.py and ``make mapping`` in CI: cmp4
       (tests/cases/design/cmp4.v) mapped onto the fresh cells and onto the
       aged bins a21boi_1_b336, nor3_4_b330 and nor3_4_b300, each proved equal
       to the RTL and timed in OpenSTA with no warning. XOR2, MUX2 and
       dfflibmap are not built yet (pending row egret:mapping:techmap).
   * - 2
     - Scaling the whole shift table lowers the a21boi_1 A1 to Y fall delay
       (43.9 ps to 27.4 ps at 1.5 ns and 0.5 fF), because the shifted pfets
       fight the pull-down less.
     - The invariant as first written fails on correct physics.
     - The invariant is checked per edge, scaling only the devices that
       conduct that edge. The whole-table change is reported as a histogram.
     - egret/aged/invariants.py with tests/test_invariants.py. CI checks
       every committed bin at five entries, the main job every entry
       (reports/aged.rst), which also names the whole-table case: a21boi_1_b006
       A1 to Y fall at 1.5 ns and 0.5 fF falls as the table is scaled.
   * - 3
     - BSIM4's .op charges are intrinsic only. For a 0.65 um nfet the
       overlap and junction charge is about four times the intrinsic part.
     - Wrong result (solver fast by tens of percent).
     - Overlap charges and integrated capbd and capbs are added to the device
       tables, and one device per model is compared with a slow ngspice ramp.
     - Not built yet (build step 4). Pending row egret:solver:device_tables.
   * - 4
     - Evenly spaced stress levels round a net at p = 0.88 to 1, giving 0 mV
       where the law gives 28.2 mV.
     - Wrong result (ageing decided by rounding).
     - Seven levels, two of them for constant nets only, each net rounded by
       shift distance.
     - tests/test_stress.py (hand case p = 0.88, both orders of near ties,
       binning error over 0.01 to 0.99 and up to 0.999) and the binning error
       table in reports/stress.rst.
   * - 5
     - With ha_2's SUM arcs removed OpenSTA reads the library without a
       warning and the worst path shrinks from 1.03 ns to 0.78 ns.
     - Wrong result, silent.
     - The engine is chosen per arc, and the STA step fails on a relinked cell
       that lacks an arc of its fresh twin or on an unconstrained endpoint.
     - Not built yet (build step 7). Pending row egret:study:sta. The Liberty
       writer already refuses an output pin with no arc
       (tests/test_liberty.py).
   * - 6
     - A solver within its own 5% plus bilinear error on a grid refined
       against the solver put the Liberty 6.5% off ngspice between points.
     - Blocks the switch to the solver.
     - One budget of 5% or 2 ps against ngspice. The grid is refined against
       ngspice to 2.5% or 1 ps on the fresh cell and frozen. The solver may
       write an arc only within the other 2.5%.
     - Grid refinement: egret/characterise/grid.py with tests/test_grid.py,
       frozen grids in lib/tt/grids.json (made by ``make grids``), judged by
       signoff arcs on and between points. The solver part is not built yet
       (pending row egret:solver:engine).
   * - 7
     - The solver check on every point of every table is about 39 minutes of
       ngspice on 2 cores.
     - CI budget overrun.
     - CI runs a fixed sample, and the full set runs in the main job.
     - CI prints the time of each part (``part NAME: N s``). The solver sample
       is not built yet (pending row egret:solver:engine).
   * - 8
     - The five fresh cells and 15 aged bins from ngspice take about 30
       minutes on 2 cores before signoff starts.
     - CI budget overrun.
     - One Liberty file per cell and bin, small samples committed under lib/
       as generated files, a fixed sample rebuilt in CI and compared whole by
       signoff's [[rebuilt]].
     - signoff/fresh.toml [[rebuilt]] on sky130_fd_sc_hd__a21boi_1, rebuilt by
       ``make rebuild`` in CI. Bisection for constraints is not built yet
       (pending row egret:cells:sky130_fd_sc_hd__dfrtp_1).
   * - 9
     - Plain numpy tricubic evaluation costs 85 us to 324 us per point and
       Newton iteration, two to four times ngspice at fixed steps.
     - Budget overrun of the main job.
     - Precomputed coefficients, batches per cell, adaptive steps, and the
       engine chosen per arc by measured accuracy and speed.
     - Not built yet (build step 5). Pending row egret:solver:engine.
   * - 10
     - A load 1000 times too large fails its points, so their arcs fall back
       to ngspice and signoff arcs never turns from pass to fail.
     - The planted fault could not be caught.
     - A command fault on the project's own solver check, limited to
       a21boi_1 A1 to Y at four unseen points.
     - Not built yet (build step 5). Pending row
       egret:faults:solver_capacitance.
   * - 11
     - A second corner or shift law would find the tt, first-law files under
       the same names and reuse them.
     - Wrong result at later mode changes.
     - Every built file is keyed by corner, view and law as well as cell and
       bin.
     - egret/paths.py with tests/test_paths.py (two corners, two laws and two
       views give distinct paths). Aged netlists, tables and Liberty carry
       corner, view, law and bin.

2 Cases of the second review
============================

A second reading of the plan raised three cases. Nothing was simulated for
them, and each part they concern is not built yet, so each rule is written
into the pending row of its part.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - A fall delay of 100 ps ages by about 1.5 ps. Fresh written as 102 ps and
       aged as 99.5 ps each pass a 5% bound, yet the library then says that
       ageing speeds the cell up. No check bounds the shift itself.
     - Wrong result (the delivered data can have the wrong sign).
     - Fresh and every bin of an arc come from one engine, and a gated check
       compares aged-minus-fresh delay with ngspice on arcs and whole paths,
       with a bound relative to that change.
     - Not built yet (build step 2). Pending row egret:aged:delta_check.
   * - 13
     - ha_2 SUM rises through two stages when A rises with B low and through
       three when A falls with B high. One cell_rise table keeps the slower,
       and the path check (which sets B as the arc implies) sees the other.
     - Path check bound unreliable, and the wrong edge may be timed as worst.
     - Each non-unate arc is written as a positive_unate and a
       negative_unate timing group, each from its own data state.
     - Not built yet (build step 3). Pending row egret:nonunate:timing_groups.
       The arcs of a21boi_1 and nor3_4 are all unate.
   * - 14
     - Bisection of removal on a 10% CLK to Q pushout finds the recovery
       limit instead, because with removal met Q never rises.
     - Wrong constraint, passed by its own reference check.
     - Removal is the earliest RESET_B release after the edge for which Q
       stays low throughout, with D high and a stated glitch limit. The
       reference bisection uses the same criterion, and recovery plus removal
       must be positive.
     - Not built yet (build step 3). Pending row egret:dfrtp_1:removal.

3 Review of the changed method
==============================

The method as built (doc/design.rst) was read against the plan, the
requirements and the signoff manual, without the code, with short ngspice runs
at tt and ss_100C_1v60 and signoff runs on kit Liberty cut down to ha_2 and
dfrtp_1. Sixteen findings were raised.

.. list-table:: Findings on the changed method
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - ha_2 with only the positive_unate groups of A and B to SUM passes
       signoff liberty and arcs (the missing groups are only noted), so a
       writer that keys timing groups by pin pair drops a path silently.
     - High
     - An own check that every non-unate arc has one positive_unate and one
       negative_unate group, and a planted fault that drops one.
     - Not built yet (build step 3). Added to pending row
       egret:nonunate:timing_groups.
   * - 16
     - At ss_100C_1v60 a21boi_1 B1_N to Y at 158.7 fF and a 10 ps input is
       at 98.1% of the rail when the settle time ends, so the point fails, and
       a failed point fails the whole cell.
     - Medium
     - Settle until the output is settled, limited by count, or scale the
       settle time with the transition; let a failed point fail its arc.
     - Not built yet (build step 10). Added to pending rows
       egret:corners:ss_100C_1v60 and egret:characterise:failed_point. At tt
       the tightest case needs 4.27 ns of the 6.06 ns allowed.
   * - 17
     - The settle time did not say whether it counts from the start or the
       end of the ramp. From the start, a21boi_1 B1_N at 1.5 ns fails.
     - Medium
     - It counts from the end of the ramp, as egret/characterise/arcs.py
       (run_times) already did.
     - doc/design.rst section 2, tests/test_arcs.py
       (test_run_times_leave_room_to_settle).
   * - 18
     - signoff pools every timing entry for the kit median. a21boi_1 alone
       reads about 10% on the kit grid, against a bar that cannot be pending.
     - Medium
     - The pooled figure is reported in the datasheet with each run, and a
       cell that pushes it past 10% is left out and listed.
     - signoff run of signoff/fresh.toml in CI
       (kit_median_error_tt_extracted_pct).
   * - 19
     - In bin b606 the a21boi_1 B1_N fall delay changes by only -0.45 to
       -0.80 ps, while two integrator settings differ by up to 0.12 ps, so a
       purely relative bound on the aged change is undefined or unmeetable.
     - Medium
     - The bound is the larger of a share of the ngspice change and an
       absolute floor, on signed values.
     - Not built yet (build step 2). Added to pending row
       egret:aged:delta_check.
   * - 20
     - ha_2 has two kit load indices whose union already holds 13 points,
       and dfrtp_1 has delay, constraint and pulse-width tables of different
       shapes, so one grid per cell cannot hold.
     - Medium
     - One grid per output pin and table kind.
     - Not built yet (build step 3). Added to pending rows of ha_2 and
       dfrtp_1. a21boi_1 and nor3_4 have one output and one table kind.
   * - 21
     - The plan's aged netlist path and lib/tt/grids.json have no view, and
       the tables path has no bin code, so C and RC netlists or two bins
       could share a file.
     - Medium
     - Aged netlists and aged tables carry view and bin code when built. The
       grids are refined on the C view only, which grids.json records, and
       the RC view writes no library.
     - Not built yet (build step 2). Added to pending row egret:aged:netlists.
   * - 22
     - If a bin built later misses the solver's 2.5%, one engine per arc
       would force the fresh library and every bin of the arc to be rebuilt.
     - Medium
     - The engine of an arc is fixed once, and a later bin that misses is a
       failed bin.
     - Not built yet (build step 6). Added to pending row
       egret:solver:engine.
   * - 23
     - The removal rule gave no glitch limit, no observation window, and
       ruled out a negative removal, which signoff accepts.
     - Medium
     - Glitch limit at most 10% of VDD, window to the next clock edge plus
       the CLK to Q delay, sign not restricted.
     - Not built yet (build step 3). Added to pending row
       egret:dfrtp_1:removal.
   * - 24
     - Points cost 0.33 s to 1.2 s each, 1.3 to 2.7 times the plan's
       figures.
     - Low
     - The cost is measured and reported, not promised.
     - CI part times in the datasheet.
   * - 25
     - The three B1_N fall side states of a21boi_1 lie within 0.5% in delay
       while their slews differ by up to 27%, and in bin b606 an exact tie
       switched one entry's state.
     - Low
     - Keep the neighbours' state where another lies within the engine's
       noise. Not done yet.
     - Pending row egret:characterise:side_state_ties.
   * - 26
     - With COUT unloaded, ha_2 A to SUM is up to 3.5% slower than with
       COUT at the same load.
     - Low
     - State the convention or load the other output alike.
     - Not built yet (build step 3). Added to pending row of ha_2.
   * - 27
     - Grid misses left when an axis is full are frozen with no consequence.
     - Low
     - A built cell whose frozen grid still misses fails the tests.
     - tests/test_grids_frozen.py.
   * - 28
     - Pin charge over a settled swing depends only on the two DC states, so
       the slew and load of the capacitance point do not matter. ha_2 A (two
       outputs) and dfrtp_1 D (no delay arc) are not defined.
     - Low
     - Define the capacitance point of those pins when they are built.
     - Not built yet (build step 3). Added to pending rows of ha_2 and
       dfrtp_1.
   * - 29
     - The CDL names nfet_01v8 where Magic writes sky130_fd_pr__nfet_01v8.
     - Low
     - Already handled. The extraction check strips the prefix.
     - tests/test_extract.py.
   * - 30
     - The side-state definition of section 3 still merges both data states
       of a non-unate arc.
     - Low
     - Section 3 now defers non-unate arcs to rule 2 of section 6.
     - doc/design.rst section 3.

4 Findings while building the aged bins
=======================================

Two findings came from the tests of the shift table.

.. list-table:: Findings while building the aged bins
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - With rows only every 0.05 the linear lookup reads 14.57 mV at
       p = 0.97 where the law gives 22.30 mV, and the worst binning error is
       9.71 mV over 0.01 to 0.99 and 14.08 mV up to 0.999, against the plan's
       3.7 mV and 9.7 mV.
     - Wrong result (shifts near the rails off by a third).
     - Rows added at 0.001, 0.005, 0.01 to 0.04 and their mirrors, where the
       law is steepest. The worst errors are then 3.73 mV and 9.65 mV, those
       of binning on the formula itself.
     - tests/test_stress.py and reports/stress.rst (``python3 -m egret.stress
       report``).
   * - 32
     - Binning on the formula itself gives 3.73 mV over 0.01 to 0.99, so the
       plan's "at most 3.7 mV" holds only as a figure to 0.1 mV.
     - Low (a stated figure, not a fault in the levels).
     - The tests compare the worst error with 3.7 mV and 9.7 mV at the 0.1 mV
       to which the plan gives them, and the report prints the unrounded
       figures.
     - tests/test_stress.py.

5 Review of the aged-cell method
================================

The new sections of doc/design.rst (shift table, gate probabilities, aged
netlists, shift proof, invariants and mapping) were read against the plan, the
requirements and the signoff manual, without the code, with short ngspice runs
on a21boi_1_b336 that reproduce the committed tables. Twelve findings were
raised.

.. list-table:: Findings on the aged-cell method
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - a21boi_1_b336 A1 to Y rise at 1.5 ns and 0.5 fF: as the conducting
       pfets are scaled, cell_rise grows (405.6 to 480.7 ps) but
       rise_transition narrows (193.4 to 189.5 ps), so "no entry falls" read
       over transitions fails on correct physics.
     - Medium
     - Only cell_rise and cell_fall are gated. Transitions and capacitance
       are reported, not gated.
     - doc/design.rst section 8, reports/aged.rst.
   * - 34
     - The text read as one global scale on every source, which would scale
       the whole table.
     - Medium
     - Each source has a parameter of its own. The text now says so, and
       that the committed netlist is the scalable one at every scale of 1.
     - tests/test_aged_netlist.py (scalable sources),
       tests/test_invariants.py (real scaling of a21boi_1_b336).
   * - 35
     - If the expected shift were read at the record's own p, a wrong inner
       net probability (a_27_413# of a21boi_1) or swapped shifts between
       devices of one geometry would pass.
     - Medium
     - The table test works out each gate's p from the bin digits and the
       cell's schematic, checks the record's p against it, and reads the
       expected shift at that p.
     - tests/test_shift_proof.py (test_shift_matches_table).
   * - 36
     - For dfrtp_1 the conducting-device recursion loops through the latch
       feedback, the final state has no unique operating point, constraints
       have no output edge, and the keeper is never scaled.
     - Medium
     - Not built yet (build step 3). Added to pending row of dfrtp_1.
     - Pending row egret:cells:sky130_fd_sc_hd__dfrtp_1.
   * - 37
     - The zero table named no law, and a zero build filed under law1 would
       overwrite the netlist that signoff simulates.
     - Medium
     - The zero build is filed under the law name zero, and the file says so.
     - tests/cases/bti_shift_zero.csv, egret/aged/invariants.py (ZERO_LAW).
   * - 38
     - The zero check compared with the committed fresh tables at 0.1%, where
       [[rebuilt]] allows 1%, so a tool drift of 0.3% would fail it on a
       correct writer.
     - Low
     - The zero check compares with the fresh tables of the same build, and
       fails when they are missing.
     - ``python3 -m egret.aged.invariants --zero`` in CI after the rebuild.
   * - 39
     - Placing NOT on nor3_4_b330 instead of b300 passes the SAT proof and
       OpenSTA, while B's pfets then age at 35.6 mV instead of 40.
     - Medium
     - The cell check of the mapping requires a pin tied to 1'b0 to carry
       digit 0, one tied to 1'b1 digit 6, and a pin on a net a toggling digit.
     - tests/test_mapping.py
       (test_bin_whose_digits_disagree_with_its_ties_fails).
   * - 40
     - The example of a side-node device named the wrong edge (the B1 pfet
       conducts the rise when A1 falls).
     - Low
     - The example now names the A1 rise with Y falling.
     - doc/design.rst section 8.
   * - 41
     - Between p = 0.999 and 1 the linear table falls to 0 where the law is
       still 11.3 mV at 0.9995, so an inner net there gets about 5 mV too
       little.
     - Low
     - None yet. No committed bin has a gate between 0.999 and 1, and
       dfrtp_1's sampled probabilities will need it.
     - Pending row egret:aged:table_last_interval.
   * - 42
     - In b006 every Y fall edge is conducted by nfets at 0 mV, so the
       scaling check of that edge sees four equal netlists.
     - Low
     - Such edges are counted as not exercised in the report.
     - reports/aged.rst, table 2.
   * - 43
     - The added table rows change the requirement's 0.05 steps, and
       comparing at 0.1 mV accepts up to 3.749 mV.
     - Low
     - Recorded as a change of the requirement in finding 31. The worst
       error is printed unrounded (3.73 mV).
     - reports/stress.rst.
   * - 44
     - A stale section reference, the operating points not limited to
       combinational cells, and no CI budget line for the zero build and the
       scaling sample.
     - Low
     - The reference and the limit are in doc/design.rst, and every CI part
       prints its time.
     - CI log (``part NAME: N s``) and doc/datasheet.rst section 7.
