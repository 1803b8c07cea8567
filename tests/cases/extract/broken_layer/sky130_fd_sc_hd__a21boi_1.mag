magic
tech sky130A
magscale 1 2
timestamp 1756970231
<< nwell >>
rect -38 261 xyz 582
<< pwell >>
rect 157 157 549 203
rect 59 21 549 157
rect 59 17 63 21
rect 29 -17 63 17
<< end >>
