* egret operating points of ${cell}, one per input vector
* ---------------------------------------------------------------------------
* op.sp  DC operating points of a cell
* ---------------------------------------------------------------------------
* Each input is a DC source set by alterparam; every node of the cell is
* printed after each operating point.

.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
${options}

* supplies
.param vdd=${vdd}
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0

* inputs
${input_sources}

* cell
Xdut ${ports} ${cell}

.control
${points}
.endc
.end
