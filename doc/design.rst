.. ---------------------------------------------------------------------------
.. design.rst  Characterisation method as built
.. ---------------------------------------------------------------------------

==========================================
egret-aging: characterisation method
==========================================

Each sky130_fd_sc_hd cell is extracted from the kit's layout, run in ngspice on
refined index grids and written as Liberty, fresh and in aged bins whose
transistors carry a threshold shift from a stated law. The project is built in
the ten steps of Table 7 (section 11), and this page gives the method of the
parts built so far. A part that is not built yet stands on signoff/pending
under its step.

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
   * - Integration
     - ``method=gear reltol=1e-4``, other options at ngspice's defaults

A 2 ps cap on the time step moved delays by up to 0.3% against a run at 0.5 ps,
and a 1 ps cap by 0.1% (20 points of a21boi_1 A2 to Y), so 1 ps is used. A point
fails when a measure is missing, reads as no finite number, when ngspice prints
an error for it, when the output has not settled, or when ngspice stops before
the point ends. A failed point fails its cell, and nothing is written for it.

The integration options were run against a tight reference at 4 by 4 points of
a21boi_1 and its bin a21boi_1_b336, every arc and side state, one worker for
each set (``python3 -m egret.characterise.options``, reports/deck_options.rst,
run of 2026-12-21). Against gear at reltol 1e-6, gear at 1e-4 is within
0.004 ps in delay and slew and 0.006 ps in the ageing change, and ngspice's
defaults (trapezoidal at 1e-3) are within 0.031 ps and 0.030 ps. Trapezoidal
and gear at 1e-6 differ by up to 0.022 ps in slew, which is how well the
reference itself is known. Every set is thus far inside the 0.5 ps floor of the
ageing-shift check, so gear at 1e-4 is a margin of about eight over the
defaults, bought with about 16% more time a run in that run. seq.sp carries
the same options, so that every table and check runs one integrator, and the
flip-flop was not part of the study.

3 Side states and pin capacitance
=================================

The side states of an arc are the input vectors of the other pins under which
the output follows the related pin, found from the cell's function. A pin pair
whose sense differs between side states is non-unate (mux2i_2 S to Y, ha_2 A
and B to SUM). It is written as two timing groups, one positive_unate and one
negative_unate, each measured only in the side states that give its sense, as
the kit's Liberty writes it. A path checker that sets the side inputs as an
arc implies then meets the same stage count as the table (ha_2 SUM rises
through two stages when A rises with B low and through three when A falls with
B high). Each table entry takes the delay of the slowest side state of its
group at that entry and the largest slew of any of those states. Taking the
slew of the slowest state alone makes a transition table jump where two states
cross in delay but differ in slew. dfrtp_1 RESET_B to Q refined that way filled
13 by 13 points and still missed bilinear by 5.9 ps, and the three B1_N states
of a21boi_1 lie within 0.5% in delay and up to 27% apart in slew, so noise
could switch an entry's slew. Equal values keep the first state in sorted
order. The states chosen for the delays and for the slews of each table are
recorded in the tables file.

Every output has its own load, and an output that is not being measured is
left unloaded. On ha_2 this reads A and B to SUM up to 3.5% slower than with
COUT at the same load as SUM (doc/design_review.rst, finding 26), and the
committed tables keep that convention.

Pin capacitance is the charge drawn from the input source over a full swing
divided by the swing. A settled swing draws a charge set by the two DC states
alone, so it is taken at one point of each arc, the grid slew nearest 0.1 ns
and the smallest load of the arc's output grid. Each pin is averaged over the
distinct side states of all its arcs, each state taken from the first arc that
runs it, so ha_2 A is averaged over B low (SUM only switches) and B high (both
outputs switch). The states and points used are recorded per pin.
rise_capacitance is taken on the rising input edge and fall_capacitance on the
falling one, and capacitance is their mean.

4 Index grids
=============

Each output pin has one delay grid, shared by all the delay tables of that
output, starting from the kit's index of that output. ha_2 therefore has one
grid for COUT and one for SUM, because the kit's two load indices together
already hold 13 points. Each round simulates every grid point, every interval
centre of both axes and every cell centre. A centre misses when the bilinear
value of the grid misses ngspice by more than 2.5% or 1 ps, whichever is
larger, which is half of the library's 5% or 2 ps budget. A miss on an interval
centre of one axis, at a grid value of the other, adds that centre to the axis.
A miss at the centre of a grid cell adds a point to each axis along which
straight-line interpolation misses too, or, where neither does alone, to the
axis with the larger error. The worst intervals are refined first, and an axis
stops at 13 points. The grids are refined once (``make grids``) and frozen in
lib/tt/grids.json, with any miss left after an axis is full.

The grids of a21boi_1, mux2i_2 and ha_2 also serve their committed bins. Each
round runs every bin of the cell under law1 at the same points, and the change of
every delay and slew (aged minus fresh) counts as a table of its own, held to
the bound of the ageing-shift check (section 8): 10% of ngspice's change or
0.5 ps, whichever is larger. Grids refined on the fresh cell alone met 2.5% or
1 ps on each table, yet the difference of two tables missed ngspice's change at
16 of 6,192 interval centres of the two a21boi_1 bins, by up to 1.1 ps. The
misses lie along a diagonal of slow input and small load (0.374 ns and 2.7 fF
to 0.863 ns and 10.2 fF on A1 to Y rise transition), where the output edge
ends near the corner of the input ramp and a shifted pfet moves that corner
across it. A change that still misses when its axis holds 13 points leaves
its arc out of the bin's Liberty (section 8).

The grids of nor3_4 and dfrtp_1 are refined on the fresh cell alone. For
nor3_4 the change took a slew point that the fresh tables need, because the
refinement ranks every miss by its excess alone: the grid refined against its
two bins (13 by 13, 11,250 runs) dropped 1.288 ns for 0.374 ns, and the fresh
C to Y fall then missed 2.5% or 1 ps by 0.043 ps at the cell centre of 1.288 ns
and 4.72 fF. A refinement that serves the fresh tables first is not built
(signoff/pending, egret:grids:change_first). The flip-flop's refinement
against its two bins is about 4,600 runs at about 10 core-seconds each, and a
trial on 2026-12-20 was stopped after 73 runs. The bins of both cells rely on
the ageing-shift check alone. A second law is not part of the refinement, so
its bins are judged by the ageing-shift check on the grids of law1.

The main job checks the committed fresh tables again at the centre of every
grid cell (``python3 -m egret.characterise.centres``), where the errors of
both axes add, against the same 2.5% or 1 ps, and fails on any miss. A cell
centre that misses during refinement gives its point to each axis along which
straight-line interpolation through the cell's edge centres misses too, so
both axes can gain a point, and to the axis with the larger one-axis error
where neither line misses alone.

The constraint and pulse-width tables of dfrtp_1 keep the kit's own 3 by 3
and 3 point grids (0.01, 0.5 and 1.5 ns on each axis). They are exact at their
entries but miss ngspice between them. A trial refinement on 2026-12-20, with a
bisection at every interval and cell centre, found setup rise off bilinear by
19.6 ps and recovery by 26.8 ps at CLK 255 ps and a constrained transition of
1.5 ns, and the setup and hold grid still missed by 9.7 ps at 5 by 5 points.
Each lattice point costs a bisection of 14 runs, so the trial was not kept in
the flow. The miss stands on signoff/pending (egret:dfrtp_1:constraint_grids),
and the dense check of section 10 measures it at the first cell of every table
(doc/design_review.rst, finding 46).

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
     - frozen delay grid of each output pin, written by ``make grids``

6 Threshold shift and aged netlists
===================================

The shift table of law1 (tests/cases/bti_shift_table.csv, written by
``python3 -m egret.stress table``) holds rows every 0.05 in p and, because the
law is steepest at the rails, more rows at 0.001, 0.005, 0.01, 0.02, 0.03 and
0.04 and their mirrors near 1. With rows only every 0.05 the lookup read
14.57 mV at p = 0.97, where the law gives 22.30 mV, and the worst binning error
over 0.01 to 0.99 was 9.71 mV. With the added rows it is 3.73 mV, the same as
binning on the formula itself (reports/stress.rst). The limits of the binning
error are 3.7 mV over 0.01 to 0.99 and 9.7 mV up to 0.999, both given to
0.1 mV, and the tests compare at that precision.

Every shift table lists the p of each of its rows in header lines that begin
``# rows:``, and the loader refuses a table whose rows differ from that list,
naming the file and each missing or extra p. The law1 table is also compared
with the rows its generator writes. The steps that read a shift table
(egret.aged.netlist, egret.aged.sampling and egret.aged.invariants) take
``--law NAME`` and ``--shift-table PATH``, which defaults to the law's
committed table, so that a second law is named by its table file without a
change to the code. A law with no committed table and no ``--shift-table``
fails, naming the law.

The gate probability of each transistor is the level of its input pin, or, for
an inner gate net, the probability that the net is high. For a combinational
cell that is found from one ngspice operating point per input vector, each
vector weighted by the product of its pin probabilities. dfrtp_1 takes them
from a seeded random transient instead, because its latches have no unique
operating point (reports/sampling.rst gives its settings, the sampling error
of every net and the rule for a p between the last two table rows). Stack
nodes between channels drive no gate and need no probability. An inner gate
net that sits between 10% and 90% of the supply at an operating point fails
the step.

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
within 0.1% or 0.1 ps at every entry. The report follows ``--corner`` and
``--law`` and counts the committed bins of lib/CORNER/LAW.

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

The ageing-shift check (``python3 -m egret.aged.delta``) bounds the change
itself. At points off the grid, the library's change (the bilinear value of the
bin's table minus that of the fresh cell's) is compared with ngspice's change
(the aged netlist's value minus the fresh netlist's, with the side-state rule
of the library) for every arc edge of every delay and transition table, both
halves of a non-unate arc included. The library's change must lie within 10%
of ngspice's change or 0.5 ps, whichever is larger, and must have its sign
wherever ngspice's change exceeds 0.5 ps. The floor is needed because a change
of well under a picosecond is common (a21boi_1 B1_N fall changes by -0.45 to
-0.80 ps in b606), and two integrator settings move it by up to 0.12 ps.

An arc that misses leaves the bin's written Liberty, both halves of a
non-unate arc together, and the bin's record (lib/tt/law1/delta/BIN.json)
names it with its worst miss. The Liberty writer takes the record
(``--leave-out``), and an output whose every arc is left out keeps its pin
without a timing group. egret.liberty.check requires the arc to be absent. The
mapping puts a use whose bin leaves out an arc that the use times on its fresh
cell, because OpenSTA drops the paths through a missing arc without a warning.
An arc from an input that the use ties to a constant, or to an output that it
leaves open, carries no path there and keeps the bin. Every arc
left out stands on signoff/pending by name with its error. The main job
(``make delta``) runs every point of the lattice off the grid (every interval
centre of one axis at a grid value of the other, and every cell centre) of
every committed bin, rewrites
the records and reports/delta.rst, and writes the bins' Liberty again. CI runs
five points a pin on every committed bin (the centres of the first, middle and
last cells, the centre of the last slew interval at the largest load and the
centre of the last load interval at the smallest slew) and fails on a miss
whose arc the committed record does not leave out. The constraint and
pulse-width tables of dfrtp_1 are not part of this check, and the path part
comes with the path check (step 7 of Table 7).

9 Mapping
=========

Yosys lowers a design to its internal gates (synth -noabc, dfflegalize to the
two flip-flop types, then abc -g with only the gates that have a use), checks
that no other gate is left, and a techmap (tcl/techmap_gates.v) places each
gate on a tied cell. Table 3 lists the uses. dfflibmap then places dfrtp_1 for
every register, once for the registers with an asynchronous active-low reset
and once for those without, whose RESET_B is tied high. The cell of each use is
a parameter, so the same map places the aged bins of those uses.

.. list-table:: Gate uses and their aged bins
   :header-rows: 1

   * - Use
     - Cell
     - Tied pins
     - Aged bin
   * - NAND2
     - a21boi_1
     - B1_N high
     - a21boi_1_b336
   * - NOR2
     - nor3_4
     - C low
     - nor3_4_b330
   * - NOT
     - nor3_4
     - B and C low
     - nor3_4_b300
   * - XOR2
     - ha_2 (SUM)
     - none, COUT open
     - ha_2_b33
   * - MUX2
     - mux2i_2 and a NOT
     - none
     - mux2i_2_b333
   * - DFF with reset
     - dfrtp_1
     - none
     - dfrtp_1_b35
   * - DFF
     - dfrtp_1
     - RESET_B high
     - dfrtp_1_b36

The design is tests/cases/design/acc4.v, a 4-bit accumulator with an operand
select, a compare flag, four registers without reset and five with reset,
which uses every row of Table 3. The mapped netlist must hold only cells of the
given Liberty files, with no open input (an open output such as COUT is
allowed). It is proved equal to the RTL with Yosys's equivalence commands
(equiv_make, equiv_simple, equiv_induct, equiv_status -assert) on cell models
built from the Liberty functions and ff groups, and any unproven signal fails
the step. OpenSTA times it with a 2 ns clock on its clock port and input and
output delays on every other port, the reset included, and fails on any
warning, on an unconstrained endpoint, and on a register whose data pin lacks
setup or hold or whose untied RESET_B lacks recovery or removal.

10 Flip-flop
============

dfrtp_1 is characterised in the same ngspice engine with its own deck template
(decks/seq.sp), in which every input is a piecewise-linear source of up to 12
corners. A latch has no unique operating point, so every run starts from the
reset state: at time zero RESET_B is low and CLK high, which clears both
latches. RESET_B is released at 0.1 ns, and fast preparatory edges (20 ps
ramps, 0.4 ns apart) then bring the cell to the state that the run needs. A
run that holds the reset (recovery, removal) starts instead from the operating
point with RESET_B low and CLK low, the state of a reset held long. Its master
then follows D while the reset only cuts its feedback, and the stack node
under the reset device sits where leakage sets it. Coming from CLK high
0.45 ns earlier left that node charged, and removal read 347 ps at CLK 10 ps
and RESET_B 500 ps where a reset held long needs about 420 ps. Where
Q must start high, a CLK pulse captures D high first, with 60 ns per pF of load
added to let Q settle. The measured edge follows, a straight ramp of
slew / 0.6 as for the combinational cells, and Q must sit within 1% of its
starting rail before the edge and of its final rail when the run ends.

Table 4 lists the timing groups. CLK to Q is measured with RESET_B high, Q
rising with D high and falling with D low. RESET_B to Q is measured from Q
high in the four states of CLK and D, and takes the slowest state's delay and
the largest slew of any state, as the combinational arcs do. The delay grid of
Q is refined as in section 4 and shared by both arcs.

.. list-table:: Timing groups of dfrtp_1
   :header-rows: 1

   * - Group
     - Pin
     - Related pin
     - Tables
   * - rising_edge, non_unate
     - Q
     - CLK
     - cell_rise, cell_fall, rise_transition, fall_transition
   * - clear, positive_unate
     - Q
     - RESET_B
     - cell_fall, fall_transition
   * - setup_rising, hold_rising
     - D
     - CLK
     - rise_constraint, fall_constraint
   * - recovery_rising, removal_rising
     - RESET_B
     - CLK
     - rise_constraint
   * - min_pulse_width (related_output_pin Q)
     - CLK
     - CLK
     - rise_constraint (high pulse), fall_constraint (low pulse)
   * - min_pulse_width (related_output_pin Q)
     - RESET_B
     - RESET_B
     - fall_constraint (low pulse)

The constraints are found by bisection on the kit's constraint grids (CLK
transition by the constrained pin's transition, 3 by 3, and 3 points for the
pulse widths), with Q at the smallest load of its grid (0.5 fF).
A run passes when Q crosses 50% of the swing no later than 10% past the
reference CLK to Q delay, which is run at the same slews with the constrained
edge far from the clock edge, and sits on its new rail when the run ends. A
pulse that clears Q and lets it come back therefore fails. Each bisection takes 12 steps over a window of 2 ns, which resolves
0.5 ps. Both window ends are run first, and an entry whose ends do not bracket
a pass and a fail, or whose limit lands on a window end, has failed and gets no
value. Table 5 gives the windows. All entries of all tables move one round at
a time, so 13 rounds of ngspice runs serve a cell.

.. list-table:: Bisection windows (ns)
   :header-rows: 1

   * - Check
     - Window
   * - setup
     - -0.5 to 1.5
   * - hold
     - -1 to 1
   * - recovery
     - -1 to 1
   * - removal
     - -0.5 to 1.5
   * - pulse widths
     - 0 to 2

For hold the D edge follows the clock edge and the captured value is the one
before it. Recovery is the latest release of RESET_B before the clock edge for
which the edge still captures D high within the pushout. Removal cannot use the
pushout, because with removal met Q never rises. It is the earliest release of
RESET_B, relative to the clock edge, for which Q stays low throughout with D
high, its peak at most 10% of VDD, watched until the end of the clock's high
phase plus the reference CLK to Q delay. Its sign is not restricted, and
recovery plus removal must be above zero at every entry or the cell fails.

A pulse width is taken between the pulse's 50% crossings. A pulse shorter than
its own ramps is a triangle whose sides keep the slew, so it peaks short of the
rail and still crosses 50% exactly the width apart. Its apex is cut flat over
1 ps, because ngspice stopped with "timestep too small" at the sharp turn of a
triangle on CLK at 1.5 ns. Each pulse-width entry is run in two side states (D
low and high for CLK, CLK low and high for RESET_B) and the larger is kept.
The step cap of the flip-flop runs is 0.99999 ps rather than 1 ps, because a
corner half a picosecond past a whole number of steps stopped ngspice on
pulse-width runs at 1.5 ns.

The pin capacitance of each input is the charge over a full swing divided by
the swing, at the grid slew nearest 0.1 ns, averaged over the states of Table
6.

.. list-table:: Pin charge states of dfrtp_1
   :header-rows: 1

   * - Pin
     - States averaged
   * - CLK
     - RESET_B high, D low and high, Q equal to D so that it does not switch
   * - D
     - RESET_B high, Q low, CLK low and high
   * - RESET_B
     - D high, CLK low and high, falling from Q high and rising from reset

An own check (``python3 -m egret.characterise.constraint_check``) runs two
entries of each constraint table again with a dense bisection (16 steps over
the same window and a step cap of 0.25 ps). One lies on the grid, at the first
CLK transition and the middle constrained transition (the middle transition
of a pulse width). The other lies off it, at the centre of the table's first
cell (first interval), where the table's bilinear value is compared. The
entries on the grid must lie within 5% or 2 ps of the dense value. The entries
between points are printed with their excess and do not gate, because the
kit's grids are known to miss there (section 4). The main job (``make``) runs
both entries of every table of the fresh file and of the two flip-flop bins.
CI runs the entries on the grid of the fresh file (``--entries grid``), because
each dense entry takes about 25 runs of several seconds each and both entries
of one file took about 23 minutes on 2 workers.

11 Build steps
==============

The project is built in the ten steps of Table 7. Steps 1 and 3 are built.
Step 2 is built except for the path part of the ageing-shift check (section
12), its comparison of the flip-flop's constraint tables and the cell-centre
check of the bins. Step 4 is built (section 13) except for what its pending
rows name. Every row of signoff/pending that belongs to a step names
it, as does every finding of doc/design_review.rst whose part is not built
yet.

.. list-table:: Build steps
   :header-rows: 1
   :widths: 6 60 34

   * - Step
     - Builds
     - Rows of signoff/pending
   * - 1
     - Extraction, the ngspice engine, the grids and the Liberty writer, with
       the first cells a21boi_1 and nor3_4
     - none
   * - 2
     - Shift table, stress levels, aged netlists, shift proof, invariants,
       the aged bins, their mapping and the ageing-shift check
     - egret:aged:delta_check, egret:aged:delta_constraints,
       egret:aged:centres
   * - 3
     - The remaining cells mux2i_2, ha_2 and dfrtp_1, the flip-flop with its
       constraint and pulse-width tables
     - none
   * - 4
     - Device tables with overlap and junction charges, their tricubic
       interpolation and the table DC operating point
     - egret:devices:junction_forward, egret:devices:speed
   * - 5
     - Own transient solver, its check against ngspice on unseen points and
       its benchmark
     - egret:solver:engine, egret:faults:solver_capacitance
   * - 6
     - Engine choice per arc, fixed once
     - egret:solver:engine
   * - 7
     - Mapping of the study design, relinking, ageing STA, relink
       completeness and the path check
     - egret:study:sta
   * - 8
     - Proxies: workloads, signal probability, flip-flop sampling and MISR
     - egret:study:proxies
   * - 9
     - Prediction: SVR, Kendall tau, aliasing and the study report
     - egret:study:prediction, egret:faults:tau_ties_concordant
   * - 10
     - Corners ss_100C_1v60 and ff_n40C_1v95, hdll twins of the cells and the
       second shift law
     - egret:corners:ss_100C_1v60, egret:corners:ff_n40C_1v95,
       egret:hdll:twins, egret:law:second

12 Rules for parts not built yet
================================

One rule of the second review (doc/design_review.rst section 2, case 12)
changes parts that are not built yet: fresh tables and every aged bin of an
arc come from one engine, and a gated check compares the aged-minus-fresh
delay with ngspice on whole paths as well as on arcs, with a bound relative to
that change. The arc part is built (section 8). The path part stands on
signoff/pending (egret:aged:delta_check) until the path check is built.

13 Device tables and DC operating point
=======================================

The own solver reads the transistors from tables sampled in ngspice. The five
cells hold 96 transistors, but only 8 geometries (model, w, l, nf), because
Magic gives nearly every device its own junction areas and perimeters and the
netlists carry no nf. Each geometry is swept once in one deck
(decks/device.sp, ``python3 -m egret.devices sample``): 29 copies of the
intrinsic device, one for each Vbs level, share a drain and a gate source, and
one DC sweep of the drain inside the gate gives the drain current, the
substrate current and the intrinsic charges of every copy at every point. The
tables are written to build/CORNER/devices and are never committed. Table 8
gives the axes, in n-type sign. A pfet is stored with its voltages and values
negated, as ngspice reports them, and a negative Vds is served by exchanging
drain and source.

.. list-table:: Axes of the device tables
   :header-rows: 1

   * - Axis
     - Range (V)
     - Step
     - Levels
   * - Vgs
     - -2.2 to 2.4
     - 0.1 V up to -0.2 V, 25 mV above
     - 125
   * - Vds
     - 0 to 2.4
     - 25 mV
     - 97
   * - Vbs
     - -2.2 to 0.6
     - 0.1 V
     - 29
   * - Junction voltage
     - -4.6 to 0.6
     - 25 mV
     - 209

The sampled device is the BSIM4 card without the wrapper's series drain and
source resistors (nrd = nrs = 0), because the solver stamps those resistors
itself with an inner node on each side. Their values are measured in the same
deck from the wrapper's inner voltages at Vgs = Vds = 1.8 V, and the wrapper
as extracted is compared with the intrinsic device between resistors of those
values at half the drain bias. The charges that BSIM4 reports are intrinsic,
so the overlap capacitances that ngspice reports at each point are integrated
over the voltage that each depends on (Vgs, Vgd and Vgb) and added, and the
bulk charge follows from conservation. The junctions are affine in area and
perimeter, so three junction devices of other areas and perimeters give the
area, sidewall and gate-edge terms of each junction's charge (capbd and capbs
integrated) and current over the junction axis. ngspice's gmin of 1e-12 S is
left out of the junction current and stamped by the solver across each
junction, as ngspice does.

Interpolation is tensor-product cubic Hermite in the three axes
(egret/devices/hermite.py). Node slopes come from the parabola through each
node and its neighbours, so the tables reproduce quadratics exactly, and the
64 coefficients of every table cell and quantity are computed once and stored
in single precision. The tables of several geometries sit in one array, so one
evaluation of every device of a batch is one gather and a dot product, giving
each quantity and its three partials. A point outside an axis fails, and a
threshold shift enters as an offset on Vgs.

The DC operating point (egret/devices/dc.py) is a modified nodal analysis of
the extracted netlist: the transistors from the tables with their series
resistors and junctions, the resistors of the RC view, and no capacitors. The
gate source of each device in an aged netlist becomes its Vgs offset. Newton
starts every free node at half the supply, moves no node by more than 0.2 V in
one iteration, holds the iterates within 0.15 V of the rails and ends when no
node moves by more than 0.1 uV. A vector that does not converge in 100
iterations is solved again along a ramp of the supply and inputs in 10 steps,
and one that still fails is a failed vector, never a value.

Four checks hold the tables to ngspice, each written to its section of
reports/solver.rst by the command that its run line names. The drain current
at 210 bias points a model off the grid, some in the last interval of each
axis and ten beside the -0.2 V joint of Vgs, must lie within 1% of Id or 0.1%
of the device's current at Vgs = Vds = 1.8 V. The terminal charges of one
device a model, with the junction areas of an extracted instance, must follow
the integrated terminal currents of three slow ngspice ramps (gate, drain and
bulk) within 2% of each ramp's swing. The drain current with a series gate
source of +30 mV and -30 mV must match the table with its Vgs offset, to the
current check's bound. Every node voltage of every input vector of the five
cells (dfrtp_1 with RESET_B low), on the C and RC views and on one committed
bin of each cell, must lie within 1 mV of ngspice .op on the same netlist. A
node between two off devices is set by femtoamp currents, so one that misses
passes only where it has no path to a rail through resistors and devices whose
gate drive exceeds half the supply at ngspice's solution, and ngspice's own
value moves by more than the miss when gmin is raised tenfold.

The solver serves the cells and views of a committed list
(egret/devices/__init__.py), which holds a21boi_1 and nor3_4 on the C view.
CI samples their four geometries and holds them, with their bins
a21boi_1_b336 and nor3_4_b330, to the table and DC checks, so that a miss
there fails CI. The main job (``make devices``) samples every geometry and
runs every check on every cell and view. The cells and views outside the list
stand on signoff/pending with their measured errors. ``make bench`` times one
evaluation of every device against a per-device loop on one core.
