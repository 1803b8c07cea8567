* a21boi_1 A1 to Y arc, second deck against the engine
* A2 and B1_N are tied high, so Y is the inverse of A1. A1 makes one edge at
* 0.1 ns from its DC level, a straight 0.2041242 ns ramp over the full swing
* (0.1224745 ns from 20% to 80%). The test fills in the model and netlist
* paths and the two levels, and runs the deck once for each edge.

.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25

* supplies
Vvpwr  vpwr  0  1.8
Vvgnd  vgnd  0  0

* inputs
Va1    a1    0  PWL(0 @FROM@  0.1n @FROM@  0.3041242n @TO@)
Va2    a2    0  1.8
Vb1_n  b1_n  0  1.8

* load and cell
Cload  y     0  6.1643630f
Xcell  a1 a2 b1_n vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a21boi_1

.control
tran 0.5p 3n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(a1) v(y) i(va1)
.endc
.end
