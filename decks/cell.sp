* egret cell deck ${cell}, every arc and side state
* ---------------------------------------------------------------------------
* cell.sp  Combinational arcs, one edge per point
* ---------------------------------------------------------------------------
* One process serves every point below with alterparam and reset. Each input
* is a ramp source between two levels, so a side pin holds one level and
* the related pin makes one edge from its DC operating point.

.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
* Gear at reltol 1e-4 keeps delay, slew and ageing change within 0.006 ps of
* gear at 1e-6 on a21boi_1, where ngspice's defaults stray by up to 0.031 ps
* (reports/deck_options.rst). The ageing change is a difference of two runs.
.option method=gear reltol=1e-4

* supplies
.param vdd=${vdd}
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0

* input edges, each a straight ramp over the full swing, slew/${slew_span} long
.param slew=1e-10 t1=1e-10
.param ramp={slew/${slew_span}}
${input_sources}

* loads and cell
${loads}
Xdut ${ports} ${cell}

.control
${points}
.endc
.end
