* egret device table check of ${key}
* ---------------------------------------------------------------------------
* device_check.sp  Off-grid points, gate offsets or ramps of one geometry
* ---------------------------------------------------------------------------
* Source levels are physical, so a pfet deck holds the n-type levels negated.
* Every device is intrinsic (nrd=0 nrs=0). It has no drain or source area,
* as the grid copies of device.sp have none, except in the drain and bulk
* ramps, where it takes the areas of an extracted instance.

.lib "${models}" ${process}
.temp ${temp}
.option gmin=${gmin}

${devices}

.control
set filetype=binary
${analysis}
.endc
.end
