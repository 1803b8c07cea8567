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
it. A finding whose part is not built yet names the step of doc/design.rst
Table 7 that will add its test, and its part stands on signoff/pending.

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
     - tests/test_mapping.py and ``make mapping`` in CI: acc4
       (tests/cases/design/acc4.v, every use including flip-flops with and
       without reset) mapped onto the fresh cells and onto the aged bins of
       doc/design.rst Table 3, each proved equal to the RTL by Yosys's
       equivalence commands and timed in OpenSTA with no warning and no
       unconstrained endpoint. The combinational cmp4 is mapped in the tests.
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
     - egret/devices/sample.py (doc/design.rst section 13). tests/test_devices.py
       holds the slope of each table's gate charge against ngspice's AC gate
       capacitance at three biases of an nfet and a pfet. The charge check of
       reports/solver.rst section 2 holds one device per model to slow
       ngspice ramps.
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
     - Not built yet (step 7 of doc/design.rst Table 7). Pending row
       egret:study:sta. The Liberty writer already refuses an output pin with
       no arc (tests/test_liberty.py).
   * - 6
     - A solver within its own 5% plus bilinear error on a grid refined
       against the solver put the Liberty 6.5% off ngspice between points.
     - Blocks the switch to the solver.
     - One budget of 5% or 2 ps against ngspice. The grid is refined against
       ngspice to 2.5% or 1 ps on the fresh cell and frozen. The solver may
       write an arc only within the other 2.5%.
     - Grid refinement: egret/characterise/grid.py with tests/test_grid.py,
       frozen grids in lib/tt/grids.json (made by ``make grids``), judged by
       signoff arcs on and between points. The committed tables are checked
       at every grid cell centre against 2.5% or 1 ps by
       egret/characterise/centres.py (tests/test_centres.py, with a table
       whose axis centres pass and whose cell centre fails), and the run of
       2026-12-20 found no miss in the five cells (doc/datasheet.rst Table 5).
       The solver part is not built yet (pending row egret:solver:engine).
   * - 7
     - The solver check on every point of every table is about 39 minutes of
       ngspice on 2 cores.
     - CI budget overrun.
     - CI runs a fixed sample, and the full set runs in the main job.
     - CI prints the time of each part (``part NAME: N s``). With the five
       cells and eight bins, .ci/run on a clean clone took 3,026 s under
       ``taskset -c 0,1`` with the rest of the machine idle and 1,802 s on 8
       cores on 2026-12-20 (doc/datasheet.rst section 8); a 2-core run with
       the other six cores loaded took 3,750 s. The solver sample is not
       built yet (pending row egret:solver:engine).
   * - 8
     - The five fresh cells and 15 aged bins from ngspice take about 30
       minutes on 2 cores before signoff starts.
     - CI budget overrun.
     - One Liberty file per cell and bin, small samples committed under lib/
       as generated files, a fixed sample rebuilt in CI and compared whole by
       signoff's [[rebuilt]].
     - signoff/fresh.toml [[rebuilt]] on sky130_fd_sc_hd__a21boi_1, rebuilt by
       ``make rebuild`` in CI. Constraints of dfrtp_1 by bisection with 12
       steps over 2 ns (egret/characterise/sequential.py,
       tests/test_sequential.py), one entry on the grid of each table against
       a dense bisection in CI (``python3 -m egret.characterise.constraint_check
       --entries grid``, 702 s on 2 cores), and the entries between points in
       the main job.
   * - 9
     - Plain numpy tricubic evaluation costs 85 us to 324 us per point and
       Newton iteration, two to four times ngspice at fixed steps.
     - Budget overrun of the main job.
     - Precomputed coefficients, batches per cell, adaptive steps, and the
       engine chosen per arc by measured accuracy and speed.
     - The coefficients and the batched evaluation are built
       (egret/devices/hermite.py). ``make bench`` gives the time of one
       evaluation in reports/solver.rst section 3, which is still above 10 us
       a point at batch 49 (pending row egret:devices:speed). The transient,
       its steps and the engine choice are not built yet (step 5 of
       doc/design.rst Table 7, pending row egret:solver:engine).
   * - 10
     - A load 1000 times too large fails its points, so their arcs fall back
       to ngspice and signoff arcs never turns from pass to fail.
     - The planted fault could not be caught.
     - A command fault on the project's own solver check, limited to
       a21boi_1 A1 to Y at four unseen points.
     - Not built yet (step 5 of doc/design.rst Table 7). Pending row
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
     - Not landed. The arc part is built on branch issue8
       (egret/aged/delta.py with tests/test_delta.py), with the bound of
       finding 19 at 10% or 0.5 ps. Its fixed sample on the eight committed
       bins, run on 2026-12-20, found no change of the wrong sign in 500 and
       two past the bound: a21boi_1_b336 A1-Y fall_transition by 0.051 ps
       and dfrtp_1_b36 RESET_B-Q cell_fall by 0.013 ps. Every interval
       centre of a21boi_1_b336 gave 9 misses in 3,096 changes, all in
       transition tables. Pending row egret:aged:delta_check.
   * - 13
     - ha_2 SUM rises through two stages when A rises with B low and through
       three when A falls with B high. One cell_rise table keeps the slower,
       and the path check (which sets B as the arc implies) sees the other.
     - Path check bound unreliable, and the wrong edge may be timed as worst.
     - Each non-unate arc is written as a positive_unate and a
       negative_unate timing group, each from its own data state.
     - tests/test_cells.py (the halves and their data states against the
       kit's groups), tests/test_tables.py (each half run only in its own
       state), tests/test_liberty.py (two groups read back from the Liberty
       and through OpenSTA).
   * - 14
     - Bisection of removal on a 10% CLK to Q pushout finds the recovery
       limit instead, because with removal met Q never rises.
     - Wrong constraint, passed by its own reference check.
     - Removal is the earliest RESET_B release after the edge for which Q
       stays low throughout, with D high and a stated glitch limit. The
       reference bisection uses the same criterion, and recovery plus removal
       must be positive.
     - egret/characterise/sequential.py and tests/test_sequential.py (the
       glitch rule, recovery plus removal above zero at every entry), and the
       dense check on the same criterion (egret/characterise/constraint_check.py).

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
     - ``python3 -m egret.liberty.check`` on every committed Liberty file in
       CI, with tests/test_liberty_check.py, and the [[fault]]
       dropped_timing_group of signoff/fresh.toml
       (tests/faults/dropped_timing_group.patch).
   * - 16
     - At ss_100C_1v60 a21boi_1 B1_N to Y at 158.7 fF and a 10 ps input is
       at 98.1% of the rail when the settle time ends, so the point fails, and
       a failed point fails the whole cell.
     - Medium
     - Settle until the output is settled, limited by count, or scale the
       settle time with the transition; let a failed point fail its arc.
     - Not built yet (step 10 of doc/design.rst Table 7). Added to pending rows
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
     - Not built yet (step 2 of doc/design.rst Table 7). Added to pending row
       egret:aged:delta_check.
   * - 20
     - ha_2 has two kit load indices whose union already holds 13 points,
       and dfrtp_1 has delay, constraint and pulse-width tables of different
       shapes, so one grid per cell cannot hold.
     - Medium
     - One grid per output pin and table kind.
     - lib/tt/grids.json holds one grid per output pin, with
       tests/test_grids_frozen.py and tests/test_tables.py (each arc on its
       own output's grid). dfrtp_1's constraint and pulse-width tables keep
       the kit's own grids (doc/design.rst section 4).
   * - 21
     - The plan's aged netlist path and lib/tt/grids.json have no view, and
       the tables path has no bin code, so C and RC netlists or two bins
       could share a file.
     - Medium
     - Aged netlists and aged tables carry view and bin code when built. The
       grids are refined on the C view only, which grids.json records, and
       the RC view writes no library.
     - Not built yet (step 2 of doc/design.rst Table 7). Added to pending row
       egret:aged:netlists.
   * - 22
     - If a bin built later misses the solver's 2.5%, one engine per arc
       would force the fresh library and every bin of the arc to be rebuilt.
     - Medium
     - The engine of an arc is fixed once, and a later bin that misses is a
       failed bin.
     - Not built yet (step 6 of doc/design.rst Table 7). Added to pending row
       egret:solver:engine.
   * - 23
     - The removal rule gave no glitch limit, no observation window, and
       ruled out a negative removal, which signoff accepts.
     - Medium
     - Glitch limit at most 10% of VDD, window to the next clock edge plus
       the CLK to Q delay, sign not restricted.
     - doc/design.rst section 10 and tests/test_sequential.py (a peak just
       past 10% of VDD fails and one just under passes, recovery plus
       removal above zero). The committed removal and recovery tables hold
       negative entries.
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
     - Each entry takes the slowest state's delay and the largest slew of
       any state, so a near-tie in delay no longer switches the slew. The
       same rule let the dfrtp_1 Q grid close at 8 by 9 points, where the
       slew of the slowest state left misses of 5.9 ps at 13 by 13.
     - tests/test_arcs.py (worst in both orders), tests/test_tables.py and
       doc/design.rst section 3.
   * - 26
     - With COUT unloaded, ha_2 A to SUM is up to 3.5% slower than with
       COUT at the same load.
     - Low
     - State the convention or load the other output alike.
     - The convention (other output unloaded) is stated in doc/design.rst
       section 3 and tested in tests/test_tables.py. signoff arcs judges
       ha_2 with it (worst 3.2%, A to SUM negative_unate fall slew between
       points).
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
     - doc/design.rst sections 3 and 10; tests/test_tables.py (ha_2 A
       averaged over the states of both outputs' arcs) and
       tests/test_sequential.py (dfrtp_1 D, CLK and RESET_B).
   * - 29
     - The CDL names nfet_01v8 where Magic writes sky130_fd_pr__nfet_01v8.
     - Low
     - Already handled. The extraction check strips the prefix.
     - tests/test_extract.py.
   * - 30
     - The side-state definition of section 3 still merges both data states
       of a non-unate arc.
     - Low
     - Section 3 now states the split of a non-unate pair itself.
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
     - Not built yet. The per-edge scaling check refuses a cell with latches
       and the committed flip-flop bins are left out of it.
     - Pending row egret:aged:invariants_dfrtp_1.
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
     - None yet. A sampled probability there is looked up in the table and
       listed with its difference from law1 in the aged record and
       reports/sampling.rst. No gate of a committed bin lies there.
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
     - CI log (``part NAME: N s``) and doc/datasheet.rst section 8.

6 Review of the method of the three new cells
=============================================

The changed sections of doc/design.rst (side states, grids per output, the
flip-flop, mapping) were read against the requirements and the plan, without
the code, with short ngspice runs on the extracted netlists that reproduce
committed entries within 0.5 ps. Five findings were raised.

.. list-table:: Findings on the method of the three new cells
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 45
     - mux2i_2 A0 to Y fall at 1.5 ns and 0.5 fF: the table took the slew
       of the slowest-delay state (A1 low, 178 ps) where A1 high gives
       232 ps, 30% more. dfrtp_1 RESET_B to Q did the same.
     - High
     - Each entry takes the slowest state's delay and the largest slew of
       any state, and both states are recorded. The grids were refined
       again under the rule (a21boi_1 and mux2i_2 kept theirs, dfrtp_1 Q
       closed at 8 by 9).
     - tests/test_arcs.py, tests/test_tables.py, doc/design.rst section 3.
   * - 46
     - The constraint tables on the kit's 3 by 3 grids missed ngspice
       between points: setup rise at CLK 10 ps and D 200 ps read 121.0 ps
       against 135.6 ps (-10.8%), hold rise at 200 ps and 10 ps read
       -11.9 ps against +0.4 ps.
     - High
     - None yet. The grids stay the kit's, as the issue that built the
       flip-flop sets them. A trial refinement (doc/design.rst section 4)
       still missed by 9.7 ps at 5 by 5 points, at 14 runs a lattice point.
       The miss is measured in CI and listed.
     - The dense check's entries between points, printed by
       ``python3 -m egret.characterise.constraint_check`` in CI, and
       pending row egret:dfrtp_1:constraint_grids.
   * - 47
     - The dense check ran the same deck at one grid entry per table, where
       the 12-step bisection can only be 0.49 ps off, so it could not see a
       grid that misses between points.
     - Medium
     - The check also runs the centre of each table's first cell against
       the table's bilinear value. That entry is printed and does not gate,
       because of finding 46.
     - tests/test_constraint_check.py (what gates), and the check in CI.
   * - 48
     - The text said a run passes when Q "reaches its new rail"; the tables
       follow a 50% crossing within the pushout plus Q on its rail at the
       end. A RESET_B pulse of 0.34 ns at 200 ps slew clears Q within the
       pushout and lets it come back.
     - Low
     - doc/design.rst section 10 states both parts of the rule; such a
       bounce fails on the end-of-run rail.
     - tests/test_sequential.py (test_pushout_pass, level off the rail).
   * - 49
     - dfrtp_1_b35 drew D high in 51.5% and RESET_B high in 96.65% of the
       cycles, while its pin devices take the levels 0.5 and 0.97.
     - Low
     - None. A pin takes its bin's level by the definition of the bin, and
       the draw's departure is part of the sampling error of the inner
       nets, which reports/sampling.rst gives per net.
     - reports/sampling.rst.

7 Findings while building the three new cells
=============================================

The following came from the project's own runs, from the tests written for
the new parts, and from signoff.

.. list-table:: Findings while building the three new cells
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 50
     - signoff arcs failed dfrtp_1 removal at CLK 10 ps and RESET_B 500 ps:
       the table gave 347.2 ps, and from CLK low with the reset held long Q
       still rises at 364.5 ps. The bisection had started from CLK high,
       0.45 ns before the edge, which left the stack node under the reset
       device charged; with CLK low from the operating point Q rises up to a
       release at 400 ps and stays low at 450 ps.
     - High
     - A run that holds the reset starts from the operating point with CLK
       at its own level (doc/design.rst section 10).
     - tests/test_sequential.py (test_held_reset_starts_at_the_clock_level)
       and signoff arcs on the committed dfrtp_1 files.
   * - 51
     - The Liberty writer wrote a clear arc that carried a cell_rise table,
       or a recovery check with a fall_constraint, without that table and
       without an error.
     - Medium
     - The writer refuses a table that its timing type does not carry.
     - tests/test_liberty.py (clear_with_rise, recovery_with_fall).
   * - 52
     - After the writer took per-arc indexes, the planted fault
       rise_fall_swapped no longer applied, so signoff's faults check would
       have failed on every run.
     - Medium
     - The patch was written again against the new writer; both planted
       writer faults are applied by signoff on every run.
     - signoff run of signoff/fresh.toml (faults).
   * - 53
     - tests/test_bad_input.py's failed-run case passed for the wrong
       reason: its grids file in the old form stopped the run before
       ngspice was called.
     - Low
     - The case uses the grid per output pin and checks that the failure
       is the ngspice one.
     - tests/test_bad_input.py.
   * - 54
     - dfflibmap legalises every flip-flop of a module, not only the ones
       selected, so mapping the registers with and without reset onto two
       bins in two calls placed both on the first.
     - Medium
     - The two groups are selected by name before the first dfflibmap.
     - tests/test_mapping.py (every use placed on its own bin).
   * - 55
     - With one reset cycle before the sample, the release of the reset
       fell into the first sampled cycle, and RESET_B at a constant high
       read p = 0.999995, inside the last table interval.
     - Low
     - A second warm-up cycle, drawn like the others, precedes the sample.
     - tests/test_sampling.py (constant nets stay exactly 0 or 1).
   * - 56
     - With a step cap of exactly 1 ps ngspice stopped with "timestep too
       small" on pulse-width runs at 1.5 ns, and one such stop failed every
       point of that worker's batch.
     - Medium
     - The flip-flop runs cap the step at 0.99999 ps. The combinational
       decks keep 1 ps, where no such stop was seen.
     - tests/test_sequential.py (test_odd_step).
   * - 57
     - mux2i_2 alone lies 10.39% from the kit's tables at the median (our
       tables faster), past the 10% bar of the pooled figure.
     - Low
     - None needed: the bar is on the pooled median of the five cells,
       7.08% in the run named in doc/datasheet.rst. The extracted widths of
       every cell were compared with the kit's CDL and agree.
     - signoff run of signoff/fresh.toml (reference).

8 Review of the ageing-change grids and the arcs left out
==========================================================

The change of doc/design.rst sections 4 and 8 (grids refined against the
ageing change of the committed bins, the ageing-shift check, and arcs that
miss it leaving the written Liberty) was read against the requirements alone,
without the code and without simulation. Eighteen findings were raised. The
rows below give each with what covers it.

.. list-table:: Findings on the ageing-change grids and the arcs left out
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 58
     - The constraint and pulse-width tables of dfrtp_1 miss ngspice
       between points (setup rise 19.6 ps, recovery 26.8 ps at CLK 255 ps
       and 1.5 ns) and are still written, where a model that misses must
       leave the library.
     - High
     - Refine these tables too, or leave a table that still misses out of
       the Liberty and list it.
     - Not done. The miss stands on signoff/pending
       (egret:dfrtp_1:constraint_grids), as it did before this change.
   * - 59
     - The dense constraint check runs the first cell of each table only,
       while the known worst points lie in the last row.
     - High
     - Run every interval and cell centre of each constraint table in the
       main job.
     - Not done; named in egret:dfrtp_1:constraint_grids.
   * - 60
     - If the main job ran interval centres only, a miss at a cell centre
       found by CI would never be written to a record.
     - High (if so)
     - None needed: the main job's points (``--points all``) are every
       point of the lattice off the grid, cell centres included, which
       contains the CI sample. The wording of doc/design.rst section 8 now
       says so.
     - tests/test_delta.py (test_sample_holds_the_last_interval_of_both_axes:
       the sample lies within the points of ``--points all``).
   * - 61
     - The aged tables themselves are never held to 2.5% or 1 ps between
       points; a fresh error of 0.9 ps plus a change error of 0.5 ps puts
       an aged table 1.4 ps off.
     - High
     - Hold the committed bins to the cell-centre check as well.
     - Not done. signoff's aged configuration re-simulates every arc of
       the eight bins, on and between points, against 5% or 2 ps (SIGNOFF
       PASS in CI). The cell-centre check of the bins is listed on
       signoff/pending (egret:aged:centres).
   * - 62
     - A miss left when an axis holds 13 points stays in grids.json only.
     - Medium
     - Such a miss of a fresh table fails the frozen-grid test, and such a
       miss of a change must have its arc left out by the bin's record. The
       grid file keeps every miss left (finding 77).
     - tests/test_grids_frozen.py.
   * - 63
     - The ageing change of the flip-flop's setup, hold, recovery and
       removal tables is never compared with ngspice.
     - Medium
     - Compare them at points off the grid with a bisection per point.
     - Not done; listed on signoff/pending (egret:aged:delta_constraints).
   * - 64
     - A use whose bin leaves an arc out is timed on the fresh cell, which
       hides the lost ageing from the figure of the design.
     - Medium
     - The mapping prints a note per such use, and signoff/pending names
       the use and the arc.
     - tests/test_mapping.py (notes printed); egret:aged:left_out.
   * - 65
     - The cost of the check in CI is not stated against the 60 minutes on
       2 cores.
     - Medium
     - The CI log gives the time of the check, and doc/datasheet.rst gives
       it from a named run.
     - CI log (delta-check part): 481 s on 8 cores on 2026-12-21. The
       2-core time is not measured (egret:ci:two_cores).
   * - 66
     - Nothing shows that the diagonal misses of a21boi_1 can be removed
       within 13 points; A1 to Y would then leave both a21boi_1 bins and
       every NAND2 would be timed fresh.
     - Medium
     - Run the refinement and name the result.
     - ``make grids`` on 2026-12-20: the slew axis of a21boi_1 Y is full
       and four change misses remain (A1 to Y rise transition, both bins),
       so A1 to Y leaves both bins' Liberty and NAND2 is mapped on the
       fresh cell (doc/datasheet.rst).
   * - 67
     - A second law's record could overwrite the first's.
     - Medium
     - None needed: records are kept under lib/CORNER/LAW/delta, and a
       missing or garbled record fails the check.
     - tests/test_delta.py (record path, missing and garbled records).
   * - 68
     - The fresh cell-centre check runs only in the main job.
     - Medium
     - Compare the fresh runs of the CI sample with the fresh tables.
     - Not done; the main job's check stands (make centres).
   * - 69
     - An arc left out could never be measured again.
     - Medium
     - None needed: the check reads the tables files, which keep every
       arc, not the Liberty.
     - tests/test_delta.py (records read, arcs of the tables compared).
   * - 70
     - The integrator settings must be the same for the tables, the
       refinement and the checks.
     - Low
     - None needed: all of them run the same deck templates (decks/cell.sp,
       decks/seq.sp) through one runner.
     - tests/test_delta.py (library change equals the difference of the
       committed tables at one point in ngspice).
   * - 71
     - Nothing ties the arcs left out to signoff/pending.
     - Low
     - A test compares each record with the row egret:aged:left_out.
     - tests/test_delta.py (committed records named on pending).
   * - 72
     - Several rules were stated loosely: the middle cell of an even count,
       the grid of a cell against the grid of a pin, and the bins that take
       part in the refinement.
     - Low
     - The middle of n intervals is the one at index (n - 1) // 2, every
       output pin has its own grid, and the refinement takes the committed
       combinational bins of the Makefile.
     - tests/test_delta.py (sample points); doc/design.rst section 4.
   * - 73
     - The invariants report of a law with no committed bin could pass
       having judged nothing.
     - Low
     - Fail on a law with no bin.
     - tests/test_invariants.py (law without bins fails, report without a
       bin fails).
   * - 74
     - The report and the tests of the check were not stated.
     - Low
     - reports/delta.rst gives histograms per bin and names the worst
       point; tests cover a point just past each limit, the worst in both
       orders, and missing and garbled inputs.
     - tests/test_delta.py, reports/delta.rst.
   * - 75
     - grids.json can go stale after a change of the law table or of the
       committed bins.
     - Low
     - grids.json names the law and the bins that refined each cell, and a
       test requires them to be committed bins.
     - tests/test_grids_frozen.py. A change of the law's table is not
       detected.

9 Findings while building the ageing-shift check
================================================

The rows below were found while the refinement against the ageing change, the
ageing-shift check and the arcs left out were built. Rows 83 and 84 were found
afterwards, when the readers of the record and the deck templates were read
again.

.. list-table:: Findings while building the ageing-shift check
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 76
     - Refined against its two bins, the nor3_4 grid gave the slew point
       1.288 ns to 0.374 ns, and the fresh C to Y fall then missed 2.5% or
       1 ps by 0.043 ps at the cell centre of 1.288 ns and 4.72 fF (cell-centre
       check of 2026-12-20).
     - High
     - nor3_4 keeps its grid refined on the fresh cell alone. A refinement
       that meets the fresh tables first is not built.
     - ``make grids`` refines nor3_4 without bins; egret:grids:change_first.
   * - 77
     - The grid file kept the 20 worst misses left, so the fresh C to Y
       miss of nor3_4 was not among those stored and the frozen-grid test
       did not see it.
     - Medium
     - The refinement stores every miss left.
     - tests/test_grids_frozen.py on the file as written by ``make grids``.
   * - 78
     - The Liberty writer took a record of another corner or law of the
       same bin, and a record whose error was text stopped with a traceback.
     - Medium
     - The record must state the bin, corner and law of the tables, and its
       figures must be numbers.
     - tests/test_liberty.py (bad records).
   * - 79
     - egret.liberty.check counted combinational groups only, so a flip-flop
       bin whose record leaves out CLK to Q passed with the group still
       written.
     - Medium
     - Left-out pairs are looked up among the groups of every timing type.
     - tests/test_liberty_check.py (dfrtp_1_b35 pass and fault).
   * - 80
     - A record whose left_out was an object or a string, or held a pin that
       is not text, was read as leaving nothing out or stopped with a
       traceback.
     - Low
     - Such a record is reported as garbled.
     - tests/test_liberty_check.py (garbled records).
   * - 81
     - The input pin of an arc left out had no timing table left to take its
       max_transition from, so the writer stopped.
     - Medium
     - Pin limits span every measured arc, left-out arcs included.
     - tests/test_liberty.py (limits with arcs left out).
   * - 82
     - A use whose bin leaves out an arc from an input that the use ties to a
       constant (RESET_B of dfrtp_1_b36 in the DFF use, C of nor3_4 in NOR2
       and NOT) carries no path through it, so falling back to the fresh cell
       there would lose ageing for nothing.
     - Low
     - A use falls back only for an arc that it times, and the mapping's
       check of the fresh cell's arcs does not ask for an arc from a tied
       input or to an open output.
     - tests/test_mapping.py (tied inputs, uses against the techmap).
   * - 83
     - The ageing-shift record was read in four places with four rules.
       egret.liberty.check and the mapping read a missing record as leaving
       nothing out, so a bin written before its check was timed whole, and
       neither held the record to its corner and law.
     - Medium
     - One reader (egret.aged.delta.load_record) serves the check, the
       Liberty writer, egret.liberty.check and the mapping. A missing or
       garbled record, or one of another bin, corner or law, fails in each.
     - tests/test_delta.py, tests/test_liberty.py,
       tests/test_liberty_check.py and tests/test_mapping.py (missing and
       garbled records).
   * - 84
     - The reason for the integration options of the deck templates
       (``method=gear reltol=1e-4``) was written nowhere.
     - Low
     - The options were run against a tight reference, and the deck
       templates and doc/design.rst section 2 give the reason from that run.
     - reports/deck_options.rst.

10 Device tables and the table DC operating point
=================================================

The rows below cover the second review of the solver plan, whose five cases
concern the device tables and the solver, and the findings on the method as
built (doc/design.rst section 13). That method was read against the
requirements by a reviewer given only the requirements and the method, who
ran short ngspice decks of single devices and of a21boi_1 and dfrtp_1 to show
each case.

.. list-table:: Findings on the device tables and the DC operating point
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 85
     - A two-term fit of capbd of nfet_01v8 W 0.65 to sweeps at two areas
       and perimeters predicts nor3_4's commonest junction at 0.216 fF
       against 0.283 fF, -24% at 0 V (second review of the solver plan,
       case 12).
     - High
     - Area, sidewall and gate-edge terms per geometry from three junction
       devices, checked on a fourth device taken from a Magic netlist.
     - tests/test_devices.py (a21boi_1 X1 and X0 against the fit from -1 V to
       0.6 V). Capacitance is within 1e-6 at every level. Current misses at
       0.5 V and 0.6 V by up to 6.7e-4, because the kit's 50 ohm body
       resistors carry it; these four cases are listed misses (pending row
       egret:devices:junction_forward).
   * - 86
     - Pass devices of dfrtp_1 reach Vgs of -1.86 V and output overshoot on
       nor3_4 reaches Vbs of +0.21 V and |Vgs| of 2.01 V, outside the first
       planned ranges (second review of the solver plan, case 13).
     - High
     - Vgs from -2.2 V to 2.4 V, Vds from 0 to 2.4 V and Vbs from -2.2 V to
       0.6 V, coarser below -0.2 V, and a point outside the table fails.
     - doc/design.rst Table 8; tests/test_hermite.py (just past each end of
       each axis fails, exactly at the end passes). The DC operating point of
       dfrtp_1 with RESET_B low lies inside the tables (reports/solver.rst
       section 1). The transient check on nor3_4's fastest edge comes with
       the transient (pending row egret:solver:engine).
   * - 87
     - A bilinear table can pass at every one-axis interval centre and miss
       at a cell centre (second review of the solver plan, case 14).
     - High
     - Grids refined at cell centres, each share 2.5% or 1 ps.
     - Built with the grids (doc/design.rst section 4, tests/test_centres.py,
       doc/datasheet.rst Table 5).
   * - 88
     - Nodes between two off devices are set by femtoamp currents and gmin
       (second review of the solver plan, case 15).
     - High
     - Junction currents tabulated and gmin stamped across each junction; a
       node that misses 1 mV passes only without a path to a rail and where
       ngspice moves by more than the miss under a tenfold gmin.
     - reports/solver.rst section 1: every node of every vector of the five
       cells, both views and one bin each, within 1 mV of ngspice .op, with
       no node needing the gmin rule. a21boi_1 a_384_47# with A1 and A2 low
       and B1_N high reads 23.022 mV from the tables against 23.253 mV in
       ngspice, which moves to 4.752 mV at gmin 1e-11 S (run of 2026-12-21).
   * - 89
     - A solver miss could stand on the pending list instead of failing CI
       (second review of the solver plan, case 16).
     - High
     - The solver check fails CI on any miss in its committed list.
     - Not built yet (step 5 of doc/design.rst Table 7, pending row
       egret:solver:engine).
   * - 90
     - With drain, source and bulk held at 0 V, ngspice's qd and qs are equal
       along the whole gate ramp (-0.3830 fC each), so a table with qd and
       qs exchanged, or with wrong charges along Vds and Vbs, passed the
       charge check.
     - High
     - A drain ramp (Vds 0 to 1.8 V, gate off) and a bulk ramp (Vbs 0 to
       -1.8 V) on each model's device, with the junction areas of an
       extracted instance, compared on all four terminals.
     - egret/devices/table_check.py, reports/solver.rst section 2;
       tests/test_table_check.py (a table with qd and qs exchanged passes the
       gate ramp and misses the drain ramp).
   * - 91
     - Nothing held the junction tables to ngspice, since the DC check sees
       only gmin at leakage nodes and the gate ramp keeps every junction at
       0 V.
     - High
     - The fourth-device test of the junction fit and the drain and bulk
       ramps of row 90.
     - tests/test_devices.py (a21boi_1 X1 and X0), and the ramps of
       reports/solver.rst section 2 (with the junction charge zeroed, qd and
       qb miss on both ramps in tests/test_table_check.py).
   * - 92
     - The series resistors move the on current of nfet_01v8 W 0.65 by 5.3%
       (295.3 uA against 311.9 uA at Vgs = Vds = 1.8 V), and no check sees
       them at DC, where static CMOS carries only leakage. The special nfet
       has none, so an inner node would get a conductance of 1/0.
     - Medium
     - The sampling run compares the wrapper as extracted with the intrinsic
       device between resistors of the measured values, and a device whose
       resistance is 0 gets no inner node.
     - Sampling run of 2026-12-21: largest inner-voltage difference 5e-13 V
       against 0.1 mV, every geometry. tests/test_dc.py (a hand calculation
       with series resistors). The transient check will see them in delays
       (pending row egret:solver:engine).
   * - 93
     - A pfet offset of the wrong sign moves a node of a21boi_1 by less than
       1 mV at shifts near 10 mV, so the DC check of the bins barely holds the
       Vgs offset.
     - Medium
     - An offset check: 12 points a model with a series gate source of +30 mV
       and -30 mV against the table with its offset, one with drain and
       source exchanged.
     - reports/solver.rst section 2; tests/test_table_check.py (the wrong
       sign misses by more than 5 times the bound).
   * - 94
     - The rule for nodes set by gmin judged their path to a rail at the
       solution under test, and at such nodes ngspice itself moves by about
       60 mV under a tenfold gmin.
     - Medium
     - Paths are judged at ngspice's solution.
     - egret/devices/operating.py. The run of reports/solver.rst section 1
       needed the rule for no node.
   * - 95
     - Newton ended on the size of its last step alone.
     - Low
     - A vector also needs every free node left with at most 1 nA, and one
       that rests on the iteration limit fails.
     - tests/test_dc.py (residual limit, a node held at the limit, the
       Newton count just past in both directions).
   * - 96
     - Five quantities of eight geometries take 3.41 GB of the 4 GB, and the
       time of one evaluation was not stated.
     - Low
     - ``make bench`` gives the time at batches 1, 49 and 490 and on nor3_4's
       RC view, and the memory, in reports/solver.rst section 3.
     - reports/solver.rst section 3. The time misses 10 us a point on this
       machine (pending row egret:devices:speed). Storing eight values a
       node instead of 64 a cell was not tried.
   * - 97
     - GIDL is left out: an off pfet_hvt of W 1 at |Vdg| of 1.8 V carries
       1.5 pA of GIDL against 5.8 fA of channel current.
     - Low
     - None in this step.
     - Not modelled. The DC check passes within 1 mV without it
       (reports/solver.rst section 1).
   * - 98
     - The -0.2 V joint of the Vgs axis held no deliberate point of the
       current check.
     - Low
     - Ten points a model in the two Vgs intervals beside the joint.
     - reports/solver.rst section 2. Every such point lies below the 0.1%
       floor, where the relative error of the table reaches 67% below 1 pA,
       so the floor and not the table carries them.
