* proof_faulty: hand-written aged netlist for the shift proof tests
* X0 is correct, X1 has its shift source the wrong way round, X2 is shifted
* past the end of the gate sweep and X3 names a model that is not in the kit.
.subckt proof_faulty A VGND VNB VPB VPWR Y
X0 Y shift_X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Vshift_X0 shift_X0 A 0.040000000
X1 Y shift_X1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Vshift_X1 shift_X1 A 0.012000000
X2 Y shift_X2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Vshift_X2 shift_X2 A -2.000000000
X3 Y shift_X3 VGND VNB sky130_fd_pr__nfet_01v8_nokit ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Vshift_X3 shift_X3 A -0.012000000
.ends
