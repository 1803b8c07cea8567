.. ---------------------------------------------------------------------------
.. datasheet.rst  Fresh tt library of egret-aging
.. ---------------------------------------------------------------------------

====================================
egret-aging: fresh library datasheet
====================================

1 Library
=========

The fresh library holds sky130_fd_sc_hd cells re-extracted from the kit's
layout and characterised in ngspice with the kit's combined models, one Liberty
file per cell under lib/tt/fresh/. No threshold shift is applied. Every table
value comes from the project's own ngspice runs on the C view, and units,
thresholds, slew derate, driver waveform, operating conditions and voltage maps
are read from the kit's tt Liberty. The method is given in doc/design.rst.

Table 1 lists the five cells. A non-unate arc is written as two timing groups,
one positive_unate and one negative_unate, as the kit's tt Liberty writes it.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Function
     - Area (um2)
     - Arcs
   * - sky130_fd_sc_hd__a21boi_1
     - Y = (!A1&B1_N) | (!A2&B1_N)
     - 7.5072
     - A1, A2 to Y negative unate; B1_N to Y positive unate
   * - sky130_fd_sc_hd__nor3_4
     - Y = !A&!B&!C
     - 16.2656
     - A, B, C to Y negative unate
   * - sky130_fd_sc_hd__mux2i_2
     - Y = (!A0&!S) | (!A1&S)
     - 13.7632
     - A0, A1 to Y negative unate; S to Y non-unate
   * - sky130_fd_sc_hd__ha_2
     - COUT = A&B; SUM = (A&!B) | (!A&B)
     - 15.0144
     - A, B to COUT positive unate; A, B to SUM non-unate
   * - sky130_fd_sc_hd__dfrtp_1
     - ff IQ: clocked_on CLK, next_state D, clear !RESET_B; Q = IQ
     - 25.024
     - CLK to Q rising_edge; RESET_B to Q clear; setup, hold, recovery,
       removal and minimum pulse widths (section 5)

2 Operating conditions
======================

Table 2 gives the conditions of every table.

.. list-table:: Conditions
   :header-rows: 1

   * - Item
     - Value
   * - Corner
     - tt, 1.8 V, 25 C (tt_025C_1v80)
   * - Netlist
     - C view of the kit layout, extracted with Magic (cthresh 0)
   * - Delay
     - 50% of the input to 50% of the output
   * - Slew
     - 20% to 80% of the output swing
   * - Input edge
     - straight ramp over the full swing, slew / 0.6 long
   * - Side state
     - the slowest state's delay and the largest slew of any state, at each
       entry
   * - Other output of ha_2
     - unloaded

The state chosen was the same at every entry of every table of the four
combinational cells (the states files in lib/tt/fresh/). Where an arc has more
than one allowed side state, Table 3 gives the states kept.

.. list-table:: Side states kept where there is a choice
   :header-rows: 1

   * - Arc
     - Delay rise, fall
     - Slew rise, fall
   * - a21boi_1 B1_N to Y
     - A1 high, A2 low (both)
     - A1 high, A2 low (both)
   * - mux2i_2 A0 to Y
     - A1 high; A1 low
     - A1 low; A1 high
   * - mux2i_2 A1 to Y
     - A0 high; A0 low
     - A0 low; A0 high

The other arcs have one allowed state: a21boi_1 A1 and A2 with the other A
and B1_N high, nor3_4 with the other inputs low, mux2i_2 S with A0 and A1
unequal (A0 high for the positive_unate half), ha_2 to COUT with the other
input high and to SUM with the other input low for the positive_unate half
and high for the negative_unate half.

3 Index grids
=============

Each output pin's delay grid starts from the kit's 7 by 7 index and was refined
against ngspice until bilinear lookup met 2.5% or 1 ps at every interval
centre and cell centre of the fresh tables, with no miss left. The grids of
a21boi_1, mux2i_2 and ha_2 were also refined against the ageing change of their
committed bins, to 10% of ngspice's change or 0.5 ps (doc/design.rst section
4), and those of nor3_4 and dfrtp_1 against the fresh cell alone. The grids are
frozen in lib/tt/grids.json. Table 4 gives the sizes and ngspice runs of
``python3 -m egret.characterise grids`` on 8 workers, on 2026-12-19 (nor3_4)
and 2026-12-20 (the others, a21boi_1, mux2i_2 and ha_2 with their bins, on a
shared machine). The flip-flop's constraint tables keep the kit's 3 by 3
grids (section 5).

.. list-table:: Refined delay grids
   :header-rows: 1

   * - Cell, output
     - Slew points
     - Load points
     - Refined against
     - Runs
     - Changes still past the bound
   * - a21boi_1 Y
     - 13
     - 12
     - fresh, b006, b336
     - 17,250
     - 4 (A1 to Y rise transition)
   * - nor3_4 Y
     - 13
     - 11
     - fresh
     - 3,150
     - not refined on the change
   * - mux2i_2 Y
     - 13
     - 13
     - fresh, b333
     - 15,000
     - 17 (A0 and A1 to Y rise transition)
   * - ha_2 COUT
     - 9
     - 7
     - fresh, b33
     - 1,768
     - 0
   * - ha_2 SUM
     - 9
     - 7
     - fresh, b33
     - 3,536
     - 0
   * - dfrtp_1 Q
     - 8
     - 9
     - fresh
     - 1,530
     - not refined on the change

A change still past the bound when its slew axis is full leaves its arc out of
the bin's Liberty (section 7).

Table 5 gives the committed tables against ngspice at the centre of every
grid cell, where the errors of both axes add (``python3 -m
egret.characterise.centres``). The rows of a21boi_1, mux2i_2 and ha_2 are of
runs on the grids of Table 4 on 2026-12-20 (2 workers), and those of nor3_4
and dfrtp_1 of the run on 2026-12-20 on the same files before this landing (3
workers). Each entry is the largest error of that kind of table over the
cell's arcs, and in parentheses the smallest margin to 2.5% or 1 ps (negative
is inside). No centre value of any cell is past the limit: a21boi_1 1,584
values, nor3_4 1,440, mux2i_2 2,304, ha_2 1,152 and dfrtp_1 336. The
nor3_4 C to Y fall reads -22.15% because that delay is a few picoseconds at
the slowest input edge, where the 1 ps floor governs.

.. list-table:: Largest error at the cell centres, % (margin in ps)
   :header-rows: 1

   * - Cell
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - a21boi_1
     - -0.59 (-2.04)
     - -1.24 (-0.86)
     - +0.73 (-1.25)
     - +2.44 (-0.26)
   * - nor3_4
     - -0.95 (-1.23)
     - -22.15 (-0.30)
     - -1.57 (-0.98)
     - +3.70 (-0.32)
   * - mux2i_2
     - -0.79 (-2.07)
     - -1.36 (-0.86)
     - -0.97 (-1.71)
     - +2.32 (-0.23)
   * - ha_2
     - -1.35 (-2.39)
     - -1.24 (-3.01)
     - +2.67 (-0.12)
     - -1.56 (-0.57)
   * - dfrtp_1
     - -1.53 (-4.89)
     - -2.04 (-2.87)
     - +0.17 (-0.94)
     - +2.30 (-0.18)

4 Pin capacitance
=================

Pin capacitance is the charge drawn over a full swing divided by the swing,
averaged over the distinct side states of the pin's arcs (for dfrtp_1 over the
states of doc/design.rst section 10). Table 6 gives the committed values (the
tables files in lib/tt/fresh/, written by the runs of ``make`` and of
``python3 -m egret.characterise tables`` on 2026-12-19 and 2026-12-20).

.. list-table:: Pin capacitance (fF)
   :header-rows: 1

   * - Pin
     - Rise
     - Fall
   * - a21boi_1 A1
     - 2.601
     - 2.623
   * - a21boi_1 A2
     - 2.365
     - 2.362
   * - a21boi_1 B1_N
     - 1.847
     - 1.847
   * - nor3_4 A
     - 9.381
     - 9.484
   * - nor3_4 B
     - 10.126
     - 10.204
   * - nor3_4 C
     - 9.327
     - 9.327
   * - mux2i_2 A0
     - 4.820
     - 4.819
   * - mux2i_2 A1
     - 4.733
     - 4.733
   * - mux2i_2 S
     - 6.760
     - 6.733
   * - ha_2 A
     - 3.620
     - 3.604
   * - ha_2 B
     - 3.400
     - 3.401
   * - dfrtp_1 CLK
     - 2.069
     - 2.071
   * - dfrtp_1 D
     - 2.151
     - 2.152
   * - dfrtp_1 RESET_B
     - 3.794
     - 3.931

5 Flip-flop
===========

dfrtp_1 is built as doc/design.rst section 10 gives. Its delay tables share the
Q grid of Table 4 (slew 0.01 to 1.5 ns, load 0.5 to 174.9 fF). CLK to Q is
299.6 to 1,822.4 ps rising and 347.0 to 1,165.6 ps falling over the grid, and
RESET_B to Q 159.7 to 1,345.5 ps. Table 7 gives the constraint tables at the
corners of the kit's 3 by 3 grid (0.01 and 1.5 ns on each axis; rows are the
CLK transition), from the committed tables file, written by ``python3 -m
egret.characterise tables sky130_fd_sc_hd__dfrtp_1`` on 2026-12-20.

.. list-table:: Constraints of dfrtp_1 (ps) at the grid corners
   :header-rows: 1

   * - Group, edge of the constrained pin
     - CLK 0.01, pin 0.01
     - CLK 0.01, pin 1.5
     - CLK 1.5, pin 0.01
     - CLK 1.5, pin 1.5
   * - setup_rising, D rise
     - 76.7
     - 268.1
     - -3.9
     - 152.8
   * - setup_rising, D fall
     - 112.3
     - 668.0
     - -57.1
     - 476.1
   * - hold_rising, D rise
     - -32.7
     - -188.0
     - 25.4
     - -114.3
   * - hold_rising, D fall
     - -25.9
     - -460.0
     - 139.2
     - -335.0
   * - recovery_rising, RESET_B rise
     - -201.7
     - 264.2
     - -445.3
     - -84.0
   * - removal_rising, RESET_B rise
     - 276.9
     - 699.2
     - 499.5
     - 899.4

The pulse widths are one-axis tables in the pin's own transition: CLK high
158.2, 309.6 and 438.0 ps, CLK low 236.8, 510.3 and 928.2 ps, and RESET_B low
294.9, 607.4 and 1,099.1 ps at 0.01, 0.5 and 1.5 ns. Recovery plus removal is
above zero at every entry.

Table 8 gives the dense check (``python3 -m egret.characterise.constraint_check
lib/tt/fresh/sky130_fd_sc_hd__dfrtp_1.json``, run on 2026-12-20 on 2
workers). The entries on the grid gate at 5% or 2 ps; the entries between
points are listed and stand on signoff/pending (egret:dfrtp_1:constraint_grids).

.. list-table:: Dense check of the fresh dfrtp_1 (ps)
   :header-rows: 1

   * - Table
     - Entry (transitions in ns)
     - Table
     - Dense
     - Limit
     - Excess
   * - setup_rising, D rise
     - CLK 0.01, D 0.5
     - 190.9
     - 190.7
     - 9.5
     - -9.3
   * - setup_rising, D rise
     - CLK 0.255, D 0.255 (between)
     - 94.0
     - 87.7
     - 4.4
     - listed, +1.9
   * - setup_rising, D fall
     - CLK 0.01, D 0.5
     - 334.5
     - 334.1
     - 16.7
     - -16.3
   * - setup_rising, D fall
     - CLK 0.255, D 0.255 (between)
     - 170.4
     - 157.6
     - 7.9
     - listed, +4.9
   * - hold_rising, D rise
     - CLK 0.01, D 0.5
     - -137.7
     - -138.0
     - 6.9
     - -6.6
   * - hold_rising, D rise
     - CLK 0.255, D 0.255 (between)
     - -55.8
     - -57.2
     - 2.9
     - -1.5
   * - hold_rising, D fall
     - CLK 0.01, D 0.5
     - -222.7
     - -222.8
     - 11.1
     - -11.0
   * - hold_rising, D fall
     - CLK 0.255, D 0.255 (between)
     - -74.0
     - -68.4
     - 3.4
     - listed, +2.1
   * - recovery_rising, RESET_B rise
     - CLK 0.01, RESET_B 0.5
     - -65.4
     - -65.6
     - 3.3
     - -3.2
   * - recovery_rising, RESET_B rise
     - CLK 0.255, RESET_B 0.255 (between)
     - -208.3
     - -231.0
     - 11.6
     - listed, +11.2
   * - removal_rising, RESET_B rise
     - CLK 0.01, RESET_B 0.5
     - 421.9
     - 421.5
     - 21.1
     - -20.7
   * - removal_rising, RESET_B rise
     - CLK 0.255, RESET_B 0.255 (between)
     - 411.6
     - 415.9
     - 20.8
     - -16.5
   * - min_pulse_width, CLK rise
     - CLK 0.5
     - 309.6
     - 309.1
     - 15.5
     - -15.0
   * - min_pulse_width, CLK rise
     - CLK 0.255 (between)
     - 233.9
     - 236.3
     - 11.8
     - -9.4
   * - min_pulse_width, CLK fall
     - CLK 0.5
     - 510.3
     - 510.0
     - 25.5
     - -25.3
   * - min_pulse_width, CLK fall
     - CLK 0.255 (between)
     - 373.5
     - 361.8
     - 18.1
     - -6.3
   * - min_pulse_width, RESET_B fall
     - RESET_B 0.5
     - 607.4
     - 607.0
     - 30.4
     - -30.0
   * - min_pulse_width, RESET_B fall
     - RESET_B 0.255 (between)
     - 451.2
     - 446.0
     - 22.3
     - -17.1

The run took 456 ngspice runs at a step cap of 0.25 ps. Every entry on the grid
is within its limit (worst: recovery, 3.2 ps inside). Between points, four
entries are past the bound: recovery by 11.2 ps (table -208.3 ps, dense
-231.0 ps at 0.255 ns on both axes), setup of D falling by 4.9 ps, hold of D
falling by 2.1 ps and setup of D rising by 1.9 ps.

A second, independent ngspice deck (tests/cases/hand_check/) reproduces one
CLK to Q delay and one setup value of the engine (tests/test_sequential.py).

6 Sign-off figures
==================

Table 9 gives the figures of ``signoff run signoff/fresh.toml`` (signoff 1.6c)
run in this working copy on 2026-12-20 on the committed samples of this
landing, after ``make rebuild`` (report in build/signoff/fresh/report.json of
that run). The last line was SIGNOFF PASS. The clean-clone CI runs of Table 13
gave the same verdict.

.. list-table:: signoff on the fresh samples
   :header-rows: 1

   * - Figure
     - Value
   * - Kit median error, pooled over the five cells
       (kit_median_error_tt_extracted_pct)
     - 7.42% of 8,236 entries (limit 10%); a21boi_1 is furthest, at 10.1%
   * - Kit median of the constraints (kit_median_error_tt_constraints_pct)
     - 12.5%, not judged by signoff, because the definitions of constraints
       vary between characterisers
   * - arcs
     - 163 of 163 items pass: 70 delay and 70 slew items, 14 capacitances, and
       setup, hold, recovery, removal and pulse-width items of dfrtp_1
   * - Worst delay or slew against signoff's ngspice
     - 3.19%, -1.36 ps (ha_2 A to SUM fall slew, negative_unate half, between
       points; limit 5% or 2 ps)
   * - rebuilt
     - a21boi_1 rebuilt from ngspice equals its committed file (0 entries
       differ)
   * - faults
     - rise and fall swapped on a21boi_1 A1 to Y caught by arcs (+167%); the
       negative_unate group of mux2i_2 S to Y dropped by the writer, caught by
       the project's timing-group check (python3 -m egret.liberty.check)

Signoff's constraint items compare each constraint with a run where the cell
works and one where it is disturbed, for example removal of RESET_B at CLK
10 ps and RESET_B 500 ps: the table gives 421.9 ps, the cell works at 443.0 ps
and is disturbed at 295.3 ps.

A second, independent ngspice deck (tests/test_hand_check.py) reproduces the
engine's a21boi_1 A1 to Y delays and slews at 0.1224745 ns and 6.164363 fF
within 1% and the A1 rise capacitance within 2%.

7 Aged bins
===========

Each aged bin shifts every transistor's threshold by the table of law1
(tests/cases/bti_shift_table.csv), which is a stated assumption and not a
calibrated model, because the kits carry no BTI data. A bin is named by one
digit per input, in Liberty pin order, from the seven stress levels (0 and 6 for
constant nets, 1 to 5 for p of 0.03, 0.15, 0.5, 0.85 and 0.97). The clock pin
of dfrtp_1 takes no digit: it is a free-running clock at p = 0.5, and the
inner nets of the flip-flop bins come from the sampled transient of
reports/sampling.rst. The bins are characterised on the grids frozen for their
fresh cells and committed under lib/tt/law1/. Table 10 lists them with their
largest delay change from the fresh cell, from the committed tables (written by
``make`` on 2026-12-19 for a21boi_1 and nor3_4 and by ``python3 -m
egret.characterise tables`` on 2026-12-20 for the others).

.. list-table:: Committed aged bins
   :header-rows: 1

   * - Bin
     - Stress
     - Largest delay change
     - Largest change relative to a fresh delay of 10 ps or more
   * - a21boi_1_b006
     - A1, A2 low, B1_N high (all constant)
     - +117.6 ps, A2 to Y rise at 1.5 ns, 76 fF (1821.4 to 1939.0 ps)
     - +13.4%, A1 to Y rise at 1.5 ns, 0.5 fF
   * - a21boi_1_b336
     - A1, A2 at 0.5, B1_N high (the NAND2 use)
     - +110.0 ps, A2 to Y rise at 1.5 ns, 76 fF
     - +11.8%, A1 to Y rise at 1.5 ns, 0.5 fF
   * - nor3_4_b300
     - A at 0.5, B, C low (the NOT use)
     - +102.5 ps, A to Y rise at 1.5 ns, 153.8 fF (1493.6 to 1596.1 ps)
     - +12.2%, B to Y rise at 1.5 ns, 0.5 fF (427.0 to 479.1 ps)
   * - nor3_4_b330
     - A, B at 0.5, C low (the NOR2 use)
     - +100.5 ps, A to Y rise at 1.5 ns, 153.8 fF
     - +18.0%, B to Y fall at 1.5 ns, 0.5 fF (36.6 to 43.2 ps)
   * - mux2i_2_b333
     - A0, A1, S at 0.5 (the MUX2 use)
     - +84.1 ps, S to Y rise (negative_unate half) at 1.5 ns, 108 fF
       (1486.6 to 1570.7 ps)
     - +10.1%, S to Y rise (negative_unate half) at 1.5 ns, 0.5 fF
   * - ha_2_b33
     - A, B at 0.5 (the XOR2 use)
     - +107.3 ps, A to SUM rise (negative_unate half) at 1.5 ns, 312.2 fF
     - +7.6%, A to SUM fall (positive_unate half) at 1.5 ns, 0.5 fF
   * - dfrtp_1_b36
     - D at 0.5, RESET_B high (the DFF use; CLK free-running)
     - +89.9 ps, CLK to Q rise at 1.5 ns, 174.9 fF (1822.4 to 1912.3 ps)
     - +4.9%, CLK to Q rise at 1.5 ns, 174.9 fF
   * - dfrtp_1_b35
     - D at 0.5, RESET_B at 0.97 (the DFF with reset use; CLK free-running)
     - +89.3 ps, CLK to Q rise at 1.5 ns, 174.9 fF; RESET_B to Q +34.9 ps at
       1.5 ns, 174.9 fF
     - +4.9%, CLK to Q rise at 1.5 ns, 174.9 fF

The fresh nor3_4 C to Y fall delay is negative at the two slowest input edges
and the two smallest loads of its grid, and in both nor3_4 bins it falls from
-15.3 to -22.6 ps at 1.5 ns and 1.3 fF. In the committed Liberty, the
cell_fall tables of a21boi_1_b006 A2 to Y and B1_N to Y and of a21boi_1_b336
B1_N to Y lie below the fresh cell's at every entry, by up to 5.9 ps
(a21boi_1_b006 A2 to Y at 1.5 ns and 0.5 fF, 111.6 ps fresh and 105.7 ps
aged), because in these bins the devices that conduct the falling edge carry
no shift and the shifted ones, the pull-up pfets among them, only oppose it,
and the invariant is held per conducting edge (doc/design.rst section 8), not
over a whole bin.

The flip-flop bins also move their constraints. In both, the setup of D
falling grows by up to 44.9 ps, the CLK low pulse width by up to 73.7 ps and
recovery falls by up to 22 ps. Removal grows by up to 21.5 ps in b36 and
40.0 ps in b35, and the RESET_B low pulse width by up to 10.3 ps in b36 and
52.2 ps in b35, where the reset devices carry stress (figures from the
committed tables, aged minus fresh at every entry).

Table 11 gives the figures of ``signoff run signoff/aged.toml`` (signoff 1.6c,
run in this working copy on 2026-12-20 on the eight committed bins, last line
SIGNOFF PASS), of the shift proof (``make proof`` on the eight bins,
reports/shift_proof.rst, 2026-12-20) and of the invariants. reports/aged.rst
is the main job's run of 2026-12-19 on the four bins of a21boi_1 and nor3_4,
on the grids before the a21boi_1 grid was refined against its bins. A
run of the same command on the six combinational bins, started on 2026-12-20,
was stopped after four of them to free the machine, so it wrote no report;
its log gave the figures quoted below for those four. mux2i_2_b333 and
ha_2_b33 have the scaling check at five entries only, as CI runs it.

.. list-table:: Sign-off and checks of the aged bins
   :header-rows: 1

   * - Figure
     - Value
   * - signoff aged.toml
     - SIGNOFF PASS; arcs 157 of 157 (signoff notes the arcs that the bins'
       records leave out), liberty 28 of 28, logic 9 of 9, rebuilt
       a21boi_1_b336 (0 entries differ), kit comparison not applicable
       (unlike_kit)
   * - Worst delay or slew against signoff's ngspice
     - 3.76%, -1.70 ps (ha_2_b33 A to SUM fall slew, negative_unate half,
       between points; limit 5% or 2 ps)
   * - Planted fault, shift table indexed by 1 - p
     - caught by the shift proof's table test on a21boi_1_b006
   * - Shift proof
     - 100 device and shift pairs, worst measured minus applied 0.0005 mV
       (limit 1 mV)
   * - Sampling of the flip-flop bins (reports/sampling.rst)
     - 2,000 cycles each; worst shift error from sampling 0.152 mV (b36) and
       0.144 mV (b35)
   * - Zero shift against fresh, a21boi_1_b336 (every entry)
     - 1,872 entries, worst 0.0038 ps (limit 0.1% or 0.1 ps; CI of 2026-12-21)
   * - Per-edge scaling, every entry (reports/aged.rst, 2026-12-19)
     - 3,696 delays of the four bins of a21boi_1 and nor3_4, none falls; 11 of
       32 arc edges and states not exercised (their conducting devices carry
       no shift). The stopped run of 2026-12-20 again found none falling in
       a21boi_1_b006 (990 delays), a21boi_1_b336 (990) and nor3_4_b300 (858).
   * - Per-edge scaling at five entries (CI, every combinational bin)
     - none falls in the six bins
   * - Whole-table scaling, a21boi_1_b006 A1 to Y fall, 1.5 ns, 0.5 fF
     - 98.83, 94.15, 89.77 and 85.68 ps at scales 0, 0.5, 1 and 1.5
   * - Binning error (reports/stress.rst)
     - 3.73 mV over p of 0.01 to 0.99, 9.65 mV up to 0.999

The per-edge scaling check is not built for the flip-flop bins
(signoff/pending, egret:aged:invariants_dfrtp_1).

The ageing-shift check compares each bin's change (aged minus fresh) with
ngspice's at points off the grid, to 10% of ngspice's change or 0.5 ps
(doc/design.rst section 8). Table 12 gives the runs of ``python3 -m
egret.aged.delta ... --record`` of 2026-12-20 that wrote the committed records
under lib/tt/law1/delta, each on 3 to 5 workers of a shared machine, and the
arcs that they leave out of the written Liberty. reports/delta.rst is the CI
sample on the eight bins, read against those records.

.. list-table:: Ageing-shift check of the committed bins
   :header-rows: 1

   * - Bins
     - Points
     - Changes
     - Past the bound
     - Arcs left out (worst error, limit)
   * - a21boi_1_b006, a21boi_1_b336
     - every interval centre, 419 a bin
     - 5,028 each
     - 2 each
     - A1 to Y (rise transition, +0.678 ps of 0.500 ps and +0.634 ps of
       0.500 ps at 0.559 ns, 6.16 fF)
   * - nor3_4_b300, nor3_4_b330
     - every interval centre, 382 a bin
     - 4,584 each
     - 37 each, one of them of the wrong sign
     - A, B and C to Y (C to Y rise transition, +2.284 ps of 0.730 ps and
       +2.258 ps of 0.685 ps at 0.969 ns, 31.9 fF)
   * - mux2i_2_b333
     - every interval centre, 456 points
     - 7,296
     - 17, one of them of the wrong sign
     - A0 and A1 to Y (rise transition, +1.005 ps and +1.305 ps of 0.500 ps
       at 0.374 ns, 3.0 fF)
   * - ha_2_b33
     - CI sample, 10 points
     - 120
     - 0
     - none
   * - dfrtp_1_b36
     - CI sample, 5 points
     - 30
     - 1
     - RESET_B to Q (cell fall, -0.513 ps of 0.500 ps at 0.01 ns, 120.4 fF)
   * - dfrtp_1_b35
     - CI sample, 5 points
     - 30
     - 0
     - none

The arcs left out change the aged mapping of acc4 (doc/design.rst section 9).
NAND2 takes the fresh a21boi_1, NOR2 and NOT the fresh nor3_4 and MUX2 the
fresh mux2i_2, because their bins leave out arcs that these uses time. XOR2
keeps ha_2_b33, DFFR keeps dfrtp_1_b35, and DFF keeps dfrtp_1_b36, whose arc
left out starts at RESET_B, which that use ties high. The ageing-shift misses
lie in the rise transition, along the slow-input and small-load diagonal of
doc/design.rst section 4, apart from C to Y cell rise of the nor3_4 bins and
RESET_B to Q cell fall of dfrtp_1_b36.

8 CI time
=========

Table 13 gives the time of each part of .ci/run on a clean clone with an empty
HOME on 2026-12-20, under ``taskset -c 0,1`` at commit 55533b1 with the rest
of the machine idle, and on all 8 cores at commit 5ccc9bf, which differs from
it only in documents and signoff/pending. The last column is the run on all 8
cores at commit 7c0ec7a of 2026-12-21, which adds the ageing-shift check and
the grids refined against the ageing change. The whole CI is bounded at 60
minutes on 2 cores, and that run has not been repeated on 2 cores since the
check was added (signoff/pending, egret:ci:two_cores). An earlier run under
``taskset -c 0,1`` at commit 3fc4ff5, while the other six cores were fully
loaded, took 3,750 s.

.. list-table:: CI parts (seconds)
   :header-rows: 1

   * - Part
     - 8 cores
     - 2 cores
     - 8 cores, this landing
   * - install
     - 4
     - 3
     - 3.0
   * - tools
     - 2.2
     - 1.5
     - 2.5
   * - extraction (five cells, two views)
     - 5.1
     - 3.8
     - 4.7
   * - aged netlists of the eight bins, with the sampled transients of the
       two flip-flop bins
     - 94.6
     - 76.0
     - 76.0
   * - unit tests
     - 505.9
     - 490.7
     - 614.2
   * - shift proof of the eight bins
     - 19.8
     - 18.2
     - 20.6
   * - rebuild of a21boi_1 and a21boi_1_b336 (1,980 runs, and 3,120 on the
       grid of this landing)
     - 123.2
     - 344.1
     - 198.2
   * - dense constraint check of dfrtp_1, entries on the grid
     - 413.1
     - 701.7
     - 428.7
   * - invariants (zero shift on every entry of a21boi_1_b336, scaling at
       five entries of each combinational bin)
     - 565.4
     - 1,301.9
     - 717.2
   * - timing groups of the committed Liberty
     - 1.2
     - 1.4
     - 2.0
   * - mapping of acc4, fresh and aged
     - 3.0
     - 3.3
     - 5.5
   * - signoff fresh.toml with its two faults
     - 19.0
     - 25.3
     - 30.7
   * - signoff aged.toml with its fault
     - 39.7
     - 51.2
     - 74.0
   * - ageing-shift check, CI sample of the eight bins
     - not run
     - not run
     - 481.3
   * - total
     - 1,802
     - 3,026
     - 2,665

The largest process held 364 MB in the 2-core run and 366 MB in the 8-core
run (``/usr/bin/time -v``). The resident memory of all processes on the
machine, sampled every 5 s, peaked at 492 MB and 1,024 MB, of which about
100 to 140 MB was there before each run. The unit tests run in one process,
so they take as long on 8 cores as on 2.

9 Device tables
===============

The own solver reads the transistors of the five cells from tables sampled in
ngspice at tt (doc/design.rst section 13). Table 14 lists the geometries with
the series resistance of each side, which the tables leave out and the solver
stamps, as measured from the kit's wrapper in the sampling run of 2026-12-21
(``python3 -m egret.devices sample --corner tt --jobs 2``, 122 s on 2 workers,
233 core seconds). Each table holds 125 by 97 by 29 points of Vgs, Vds and Vbs.

.. list-table:: Transistor geometries of the five cells
   :header-rows: 1

   * - Model
     - W (um)
     - L (um)
     - Devices
     - Series resistance a side (ohm)
   * - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - 14
     - 218.55
   * - sky130_fd_pr__nfet_01v8
     - 0.64
     - 0.15
     - 1
     - 127.47
   * - sky130_fd_pr__nfet_01v8
     - 0.65
     - 0.15
     - 29
     - 125.05
   * - sky130_fd_pr__pfet_01v8_hvt
     - 0.42
     - 0.15
     - 11
     - 782.84
   * - sky130_fd_pr__pfet_01v8_hvt
     - 0.64
     - 0.15
     - 7
     - 449.11
   * - sky130_fd_pr__pfet_01v8_hvt
     - 0.84
     - 0.15
     - 1
     - 319.79
   * - sky130_fd_pr__pfet_01v8_hvt
     - 1
     - 0.15
     - 29
     - 259.00
   * - sky130_fd_pr__special_nfet_01v8
     - 0.36
     - 0.15
     - 4
     - 0

Table 15 gives the checks of the tables against ngspice, from the runs that
reports/solver.rst names.

.. list-table:: Checks of the device tables
   :header-rows: 1

   * - Check
     - Bound
     - Worst
   * - drain current, 210 points a model off the grid
     - 1% of Id or 0.1% of Id at Vgs = Vds = 1.8 V
     - 0.178 of the bound (special_nfet_01v8 at Vgs 0.571, Vds 0.756 and
       Vbs 0.547 V), no miss in 630 points
   * - terminal charge along gate, drain and bulk ramps
     - 2% of the swing
     - 0.327% of the swing (special_nfet_01v8, bulk ramp, bulk charge)
   * - drain current with a gate source of +30 mV and -30 mV
     - as the drain current
     - 0.0102 of the bound (nfet_01v8, drain and source exchanged), no miss
       in 72 points
   * - node voltages of every vector, five cells, C and RC views, one bin each
     - 1 mV against ngspice .op
     - -0.341 mV (ha_2 RC view, a_389_47.t1), no node set by gmin, no
       failed vector
