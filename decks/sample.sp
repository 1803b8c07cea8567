* egret seeded random transient of ${cell}
* ---------------------------------------------------------------------------
* sample.sp  Random transient for inner-net probabilities
* ---------------------------------------------------------------------------

.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}

* supplies
.param vdd=${vdd}
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0

* free-running clock and drawn inputs
${input_sources}

* cell
Xdut ${ports} ${cell}

.control
set wr_singlescale
set wr_vecnames
${points}
.endc
.end
