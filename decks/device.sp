* egret device sweeps of ${key}
* ---------------------------------------------------------------------------
* device.sp  Grid, junction and series resistance sweeps of one geometry
* ---------------------------------------------------------------------------
* Source levels are physical, so a pfet deck holds the n-type levels negated.
* The grid copies and junction devices are intrinsic (nrd=0 nrs=0), because
* the solver that reads the tables stamps the series resistors itself.

.lib "${models}" ${process}
.temp ${temp}
.option gmin=${gmin}

* grid copies, one per body level, on a shared drain and gate
Vd d 0 0
Vg g 0 0
${copies}

* junction devices, drain, gate and source at 0 V
Vj j 0 0
${junctions}

* wrapper as extracted, and the intrinsic device between explicit resistors
Vwd wd 0 ${drain_on}
Vwg wg 0 ${gate_on}
Vws ws 0 0
Xw wd wg ws 0 ${wrapper}
Ved ed 0 ${drain_on}
Red ed ei 1
Xe ei wg si 0 ${intrinsic}
Res si es 1
Ves es 0 0

.control
set filetype=binary

* series resistors from the wrapper's drops at the on bias
op
let gate = v(wg)
let drain = v(wd)
let source_current = i(vws)
let drain_current = i(vwd)
let inner_vgs = ${wrapper_vgs}
let inner_vds = ${wrapper_vds}
write resistance.raw gate drain source_current drain_current inner_vgs inner_vds
let inner_source = gate - ${sign} * inner_vgs
let inner_drain = inner_source + ${sign} * inner_vds
let source_resistance = inner_source / source_current
let drain_resistance = (drain - inner_drain) / (-drain_current)
* ngspice warns on a resistor of 0 ohm (the special nfet has no series
* resistance), so 1 nohm is added to both
alter res = source_resistance + 1e-9
alter red = drain_resistance + 1e-9

* both devices at half the drain bias
alter vwd dc = ${drain_check}
alter ved dc = ${drain_check}
op
${topology_lets}
write topology.raw ${topology_vectors}

* junction sweep
save j
${junction_saves}
dc Vj ${junction_sweep}
write junction.raw

* grid sweep, drain inner
save d g
${grid_saves}
dc Vd ${drain_sweep} Vg ${gate_sweep}
write grid.raw
.endc
.end
