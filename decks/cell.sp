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
