* sky130_fd_sc_hd__dfrtp_1 cut off before its subcircuit line
X0 a_805_47# a_761_289# a_639_47# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
