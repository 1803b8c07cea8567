magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 250 xyz 560
<< pwell >>
rect 20 20 540 200
<< end >>
