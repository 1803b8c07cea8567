* egret sequential deck ${cell}, delays, constraints and pin charge
* ---------------------------------------------------------------------------
* seq.sp  Flip-flop runs from the reset operating point
* ---------------------------------------------------------------------------
* One process serves every point below with alterparam and reset. Every
* input is a PWL source whose corners are parameters, so each point sets its
* own preparatory edges, measured edges and pulses. RESET_B is low at time
* zero in every point, which gives the cell one DC operating point.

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

* inputs, each a PWL of ${corners} corners with ramps slew/${slew_span} long
${input_sources}

* load and cell
.param load_q=0
Cload_q Q 0 {load_q}
Xdut ${ports} ${cell}

* crossing probe
* A measure of an edge that Q never makes would fail the whole point, so the
* probe is Q plus a full-swing step just before the run ends. Its first
* crossing is the edge of Q, or the step where Q did not switch.
.param t_kick=1 kick=0
Vkick kick 0 PWL(0 0 {t_kick} 0 {t_kick+1e-12} {kick})
Eprobe probe kick Q 0 1

.control
${points}
.endc
.end
