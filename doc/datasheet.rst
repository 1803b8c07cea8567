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

Table 1 lists the cells built so far.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Function (Y)
     - Area (um2)
     - Arcs
   * - sky130_fd_sc_hd__a21boi_1
     - (!A1&B1_N) | (!A2&B1_N)
     - 7.5072
     - A1, A2 to Y negative unate; B1_N to Y positive unate
   * - sky130_fd_sc_hd__nor3_4
     - !A&!B&!C
     - 16.2656
     - A, B, C to Y negative unate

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
     - the slowest at each entry

The side state chosen was the same at every entry of every table. For
a21boi_1 B1_N to Y it is A1 high and A2 low for both edges.

3 Index grids
=============

Each cell's grid starts from the kit's 7 by 7 index and was refined once
against ngspice until bilinear lookup met 2.5% or 1 ps at every interval
centre, with no miss left. The grids are frozen in lib/tt/grids.json. Table 3
gives the sizes from the run of ``make grids`` on 2026-12-19 (8 workers).

.. list-table:: Refined grids
   :header-rows: 1

   * - Cell
     - Slew points
     - Load points
     - Runs
     - Seconds
   * - a21boi_1
     - 11
     - 9
     - 3,570
     - 125
   * - nor3_4
     - 13
     - 11
     - 3,150
     - 308

4 Pin capacitance
=================

Pin capacitance is the charge drawn over a full swing divided by the swing.
Table 4 gives the committed values (the tables files in lib/tt/fresh/, written by ``make``
on 2026-12-19).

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

5 Sign-off figures
==================

Table 5 gives the figures of ``signoff run signoff/fresh.toml`` as run by
``make test`` in .ci/run on a clean clone of commit 5f20414, on 2026-12-19
(report in build/signoff/fresh/report.json of that run). The committed samples
were the same in that commit as here. The last line was SIGNOFF PASS.

.. list-table:: signoff on the fresh samples
   :header-rows: 1

   * - Figure
     - Value
   * - Kit median error, pooled (kit_median_error_tt_extracted_pct)
     - 9.13% of 2,904 entries (limit 10%); a21boi_1 alone 10.2%
   * - arcs
     - 54 of 54 items pass (48 delay and slew items, 6 capacitances)
   * - Worst delay or slew against signoff's ngspice
     - 1.34% (nor3_4 C to Y fall slew, between points)
   * - rebuilt
     - a21boi_1 rebuilt from ngspice equals its committed file
   * - faults
     - rise and fall swapped on a21boi_1 A1 to Y caught by arcs (+167%)

A second, independent ngspice deck (tests/test_hand_check.py) reproduces the
engine's A1 to Y delays and slews at 0.1224745 ns and 6.164363 fF within 1%
and the A1 rise capacitance within 2%.

6 Aged bins
===========

Each aged bin shifts every transistor's threshold by the table of law1
(tests/cases/bti_shift_table.csv), which is a stated assumption and not a
calibrated model, because the kits carry no BTI data. A bin is named by one
digit per input, in Liberty pin order, from the seven stress levels (0 and 6 for
constant nets, 1 to 5 for p of 0.03, 0.15, 0.5, 0.85 and 0.97). The bins are
characterised on the grids frozen for their fresh cells and committed under
lib/tt/law1/. Table 6 lists them with their largest delay change from the fresh
cell, from the committed tables (written by ``make`` on 2026-12-19).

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
     - +47.6%, C to Y fall at 1.5 ns, 1.3 fF (-15.3 to -22.6 ps)
   * - nor3_4_b330
     - A, B at 0.5, C low (the NOR2 use)
     - +100.5 ps, A to Y rise at 1.5 ns, 153.8 fF
     - +47.6%, C to Y fall at 1.5 ns, 1.3 fF

The relative change of the nor3_4 C to Y fall is large because that delay is
negative and small at the slowest input edge.

Table 7 gives the figures of ``signoff run signoff/aged.toml`` and of the
project's own checks, from ``make test`` in .ci/run on a clean clone on
2026-12-19 at commit 278e69e, the shift proof from ``python3 -m egret.aged
proof`` on the four bins (reports/shift_proof.rst), and the scaling check on
every entry from ``make invariants`` (reports/aged.rst, 984 s on 8 workers).

.. list-table:: Sign-off and checks of the aged bins
   :header-rows: 1

   * - Figure
     - Value
   * - signoff aged.toml
     - SIGNOFF PASS; arcs 108 of 108, liberty 16 of 16, logic 4 of 4, rebuilt
       a21boi_1_b336, kit comparison not applicable (unlike_kit)
   * - Planted fault, shift table indexed by 1 - p
     - caught by the shift proof's table test on a21boi_1_b006
   * - Shift proof
     - 22 device and shift pairs, worst measured minus applied 0.0004 mV
       (limit 1 mV)
   * - Zero shift against fresh, a21boi_1_b336
     - 1,188 entries, worst 0.0038 ps (limit 0.1% or 0.1 ps)
   * - Per-edge scaling, every entry of the four bins (reports/aged.rst)
     - 3,696 delays, none falls; 11 of 32 arc edges and states not exercised
       (their conducting devices carry no shift)
   * - Whole-table scaling, a21boi_1_b006 A1 to Y fall, 1.5 ns, 0.5 fF
     - 98.83, 94.15, 89.77 and 85.68 ps at scales 0, 0.5, 1 and 1.5
   * - Binning error (reports/stress.rst)
     - 3.73 mV over p of 0.01 to 0.99, 9.65 mV up to 0.999

7 CI time
=========

Table 8 gives the time of each part of .ci/run on a clean clone with an empty
HOME, on this machine (8 cores) and under ``taskset -c 0,1``, both on
2026-12-19 at commit 4bf8fb1.

.. list-table:: CI parts (seconds)
   :header-rows: 1

   * - Part
     - 8 cores
     - 2 cores
   * - install
     - 2
     - 2
   * - tools
     - 0.1
     - 0.1
   * - extraction (five cells, two views)
     - 2.5
     - 2.8
   * - aged netlists of the four bins
     - 18.7
     - 26.1
   * - unit tests (613)
     - 134.6
     - 178.7
   * - shift proof of the four bins
     - 5.5
     - 6.2
   * - rebuild of a21boi_1 and a21boi_1_b336 (1,980 runs)
     - 65.6
     - 276.2
   * - invariants (zero shift on every entry, scaling at five entries)
     - 194.2
     - 527.6
   * - mapping of cmp4, fresh and aged
     - 2.6
     - 2.6
   * - signoff fresh.toml with its fault
     - 7.5
     - 6.8
   * - signoff aged.toml with its fault
     - 34.2
     - 32.7
   * - total
     - 469
     - 1063
