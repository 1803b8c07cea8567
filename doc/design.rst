.. ---------------------------------------------------------------------------
.. design.rst  Characterisation method as built
.. ---------------------------------------------------------------------------

==========================================
egret-aging: characterisation method
==========================================

This page gives the method of the fresh library as it is built, where it fills
in or changes the plan. The plan's own text stands where this page is silent.

1 Extraction
============

Magic loads each cell from the kit's .mag with the kit's magicrc and writes two
flat netlists in the kit's port order (tcl/extract.tcl). The C view holds the
devices and every coupling and ground capacitance (cthresh 0), and the RC view
adds the resistors of extresist. Before a netlist replaces an older one, its
port order, its device count (counting m and nf) and its set of device models
must equal the kit CDL's, the C view must hold a capacitor and the RC view a
resistor. A layout that Magic does not read from the given file fails, because
Magic otherwise falls back to the kit's copy of the same cell.

2 ngspice engine
================

One deck template serves every arc and side state of a cell (decks/cell.sp).
Every input pin is a ramp source between two levels set by alterparam, so a side
pin holds one level while the related pin makes one edge. Each input edge is a
run of its own from the DC operating point, because the inner nodes of a stack
keep the charge of an earlier edge long after the output has settled (nor3_4 A
to Y rise read 3% fast when it followed a rising edge). Every output has its own
load, set to zero on the outputs not being measured. A worker runs one ngspice
process over its share of the runs, with a reset between runs, in its own run
folder under build/runs, with one thread.

Table 1 gives the settings of a point.

.. list-table:: Settings of one point
   :header-rows: 1

   * - Setting
     - Value
   * - Input edge
     - straight ramp over the full swing, slew / 0.6 long (the kit's
       normalized_driver_waveform, checked to be that ramp)
   * - Run length after the end of the ramp
     - 1.5 ns plus 60 ns per pF of load
   * - Maximum time step
     - ramp / 50, at most 1 ps
   * - Delay
     - 50% of the input to 50% of the output
   * - Slew
     - 20% to 80% of the output swing
   * - Settled output
     - within 1% of the rail when the run ends
   * - Pin charge
     - integral of the input source's current over each edge and its settling

A 2 ps cap on the time step moved delays by up to 0.3% against a run at 0.5 ps,
and a 1 ps cap by 0.1% (20 points of a21boi_1 A2 to Y), so 1 ps is used. A point
fails when a measure is missing, reads as no finite number, when ngspice prints
an error for it, when the output has not settled, or when ngspice stops before
the point ends. A failed point fails its cell, and nothing is written for it.

3 Side states and pin capacitance
=================================

The side states of an arc are the input vectors of the other pins under which
the output follows the related pin, found from the cell's function. A non-unate
arc is measured per data state under rule 2 of section 10 when it is built. Each table
entry takes the slowest side state at that entry, and its slew is the slew of
that same state. Equal delays keep the first state in sorted order. The chosen
states of each table are recorded in the tables file.

Pin capacitance is the charge drawn from the input source over a full swing
divided by the swing, at the grid slew nearest 0.1 ns and the smallest load,
averaged over the side states of the pin's arc. rise_capacitance is taken on the
rising input edge and fall_capacitance on the falling one, and capacitance is
their mean.

4 Index grids
=============

Each cell has one grid, shared by all of its tables, starting from the kit's
index of that cell. Each round simulates every grid point and every interval
centre of both axes. A centre misses when the bilinear value of the grid misses
ngspice by more than 2.5% or 1 ps, whichever is larger, which is half of the
library's 5% or 2 ps budget. A miss on an interval centre of one axis, at a grid
value of the other, adds that centre to the axis. A miss at the centre of a grid
cell adds a point to each axis along which straight-line interpolation misses
too, or, where neither does alone, to the axis with the larger error. The worst
intervals are refined first, and an axis stops at 13 points. The grids are
refined once (``make grids``) and frozen in lib/tt/grids.json, with any miss
left after an axis is full.

5 Built files
=============

Every built file is keyed by corner, view and law as well as by cell, and the
fresh library takes the law name fresh. Table 2 lists the files.

.. list-table:: Built files
   :header-rows: 1

   * - File
     - Contents
   * - build/extract/VIEW/CELL.spice
     - extracted netlist
   * - build/CORNER/VIEW/LAW/tables/CELL.json
     - measured tables of one cell
   * - build/lib/CORNER/VIEW/fresh/CELL.lib
     - fresh Liberty of one cell
   * - build/CORNER/VIEW/LAW/aged/CELL_bCODE.spice and .json
     - aged netlist of one bin and its record of probabilities and shifts
   * - build/lib/CORNER/VIEW/LAW/aged/CELL_bCODE.lib
     - aged Liberty of one bin
   * - lib/CORNER/fresh/ and lib/CORNER/LAW/
     - committed samples (Liberty and tables), copied from the build by ``make``
   * - lib/CORNER/grids.json
     - frozen grids, written by ``make grids``

6 Threshold shift and aged netlists
===================================

The shift table of law1 (tests/cases/bti_shift_table.csv, written by
``python3 -m egret.stress table``) holds rows every 0.05 in p and, because the
law is steepest at the rails, more rows at 0.001, 0.005, 0.01, 0.02, 0.03 and
0.04 and their mirrors near 1. With rows only every 0.05 the lookup read
14.57 mV at p = 0.97, where the law gives 22.30 mV, and the worst binning error
over 0.01 to 0.99 was 9.71 mV. With the added rows it is 3.73 mV, the same as
binning on the formula itself (reports/stress.rst). The plan gives its limits of
3.7 mV and 9.7 mV to 0.1 mV, and the tests compare at that precision.

The gate probability of each transistor is the level of its input pin, or, for
an inner gate net, the probability that the net is high. That is found from one
ngspice operating point per input vector of a combinational cell, each vector
weighted by the product of its pin probabilities. A cell with state (dfrtp_1)
needs the seeded random transient of the plan instead, because its latches
have no unique operating point. Stack nodes between channels drive no gate and need
no probability. An inner gate net that sits between 10% and 90% of the supply at
an operating point fails the step.

An aged netlist is the C view renamed to the aged cell, with each gate moved to
a node behind a DC source that raises a pfet's gate by its shift and lowers
an nfet's gate by its shift. Its header
and a record beside it (.json) list every device with its gate net, probability
and shift. Aged netlists, tables and Liberty are keyed by corner, view, law and
bin (build/CORNER/VIEW/LAW/aged/CELL_bCODE.spice).

7 Shift proof
=============

For every distinct device and shift of the given records, ngspice sweeps Id
against Vg in 1 mV steps at a drain-source voltage of 50 mV and of 1.8 V in
magnitude, with and without the
source read from the aged netlist. The threshold is taken at 100 nA times W/L,
and the measured shift must equal the applied one within 1 mV. The proof alone
cannot see a wrong table lookup, since it measures what was applied, so its
test reads the expected shift from the table file with its own parsing and
interpolation.

8 Invariants
============

A bin written with the all-zero table (tests/cases/bti_shift_zero.csv, filed
under the law name zero) must reproduce the fresh tables of the same build
within 0.1% or 0.1 ps at every entry.

For each arc, side state and output edge of a bin, the shifts of the devices
that conduct that edge are scaled by 0, 0.5, 1 and 1.5 with the others held,
and no delay may fall. The devices that conduct an edge are the devices on a
path of conducting channels, in the final state, from the output to the rail it
ends at, together with, for each such device whose gate net switched, the
devices that conduct that gate net's own edge. A device that only turns off, or
that feeds charge in from a side node (the B1 pfet of a21boi_1 when A1 rises
and Y falls), is not among them. Only delays are gated, because a slower device
can legitimately narrow an output transition (a21boi_1_b336 A1 to Y rise
transition at 1.5 ns and 0.5 fF narrows from 193.4 ps to 189.5 ps as its
conducting pfets are scaled). An edge whose conducting devices all have a zero
shift is reported as not exercised. For this check the aged netlist is written
again with each shift source multiplied by a global parameter of its own
(1 in the deck unless scaled), so one ngspice process serves every scale. The committed aged
netlist is the same netlist at every scale of 1.

CI runs the zero-shift check on every entry of a21boi_1_b336 and the scaling
check at the four corners and the middle of each committed bin's grid. The main
job (``make invariants``) runs the scaling check on every entry and writes
reports/aged.rst, which also gives the whole-table change per edge.

9 Mapping
=========

Yosys lowers a design to $_NAND_, $_NOR_ and $_NOT_ (synth -noabc, then
abc -g cmos2), checks that no other gate is left, and a techmap
(tcl/techmap_gates.v) places NAND2 on a21boi_1 with B1_N tied high, NOR2 on
nor3_4 with C tied low and NOT on nor3_4 with B and C tied low. The cell of each
gate is a parameter, so the same map places the aged bins of those uses
(a21boi_1_b336, nor3_4_b330 and nor3_4_b300). The mapped netlist must hold only
cells of the given Liberty files, is proved equal to the RTL by a SAT miter on
the cells' Liberty functions, and is timed in OpenSTA against a 2 ns virtual
clock with no warning and no unconstrained endpoint.

10 Rules for parts not built yet
================================

The second review of the plan raised three cases, which change the plan for
parts that are not built yet. Their rules are stated here and stand on
signoff/pending until the parts are built.

* Fresh tables and every aged bin of an arc come from one engine. A gated check
  compares the aged-minus-fresh delay with ngspice on arcs and whole paths,
  with a bound relative to that change.
* A non-unate arc is written as two timing groups, positive_unate and
  negative_unate, each measured in its own data state with its own tables.
* Removal is the earliest RESET_B release after the clock edge for which Q
  stays low throughout with D high, within a stated glitch limit. The reference
  bisection uses the same criterion, and recovery plus removal must be
  positive.
