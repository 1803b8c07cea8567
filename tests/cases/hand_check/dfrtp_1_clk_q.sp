* dfrtp_1 CLK to Q rising, second deck against the engine
* RESET_B is low at time zero with CLK high and D high, so both latches are
* reset. RESET_B rises at 0.1 ns and CLK falls at 0.5 ns, each over 20 ps.
* CLK then rises from 2 ns over a straight 0.2041242 ns ramp (0.1224745 ns
* from 20% to 80%), and Q, loaded with 9.35082 fF, rises. The step cap is
* 0.49999 ps rather than 0.5 ps, because ngspice can stop with a timestep too
* small at a corner lying a whole number of half steps after the one before.
* The test fills in the model and netlist paths.

.lib "@MODELS@" tt
.include "@NETLIST@"
.temp 25
.option method=gear reltol=1e-4

* supplies
Vvpwr     vpwr     0  1.8
Vvgnd     vgnd     0  0

* inputs
Vclk      clk      0  PWL(0 1.8  0.5n 1.8  0.52n 0  2n 0  2.2041242n 1.8)
Vd        d        0  1.8
Vreset_b  reset_b  0  PWL(0 0  0.1n 0  0.12n 1.8)

* load and cell
Cload     q        0  9.35082f
Xcell     clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1

.control
tran 0.49999p 4n 0 0.49999p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(q)
.endc
.end
