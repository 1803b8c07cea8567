* a21boi_1 with its parasitic capacitors only

.subckt sky130_fd_sc_hd__a21boi_1 A1 A2 B1_N VGND VNB VPB VPWR Y
C0 Y VGND 0.12552f
C1 a_27_413# VGND 0.12748f
R0 Y Y.n0 592.177
.ends
