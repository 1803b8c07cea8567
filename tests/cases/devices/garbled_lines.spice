X3 Y nb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.143 pd=1.09 as=0.10187 ps=0.99 w=0.6.5 l=0.15
X3 Y nb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.143 pd=1.09 as=0.10187 ps=0.99 w=0.65
X3 Y nb VGND VNB sky130_fd_pr__nfet_01v8
X3 Y nb VGND sky130_fd_pr__nfet_01v8 ad=0.143 pd=1.09 as=0.10187 ps=0.99 w=0.65 l=0.15
X3 Y nb VGND VNB sky130_fd_pr__res_generic_po w=0.65 l=0.15
X3 Y nb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.143 pd=1.09 as=0.10187 ps=0.99 w=0.65 l=0.15 m=2
X3 Y nb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.143 pd=1.09 as=0.10187 ps=0.99 w=0.65 l=0.15 nf=1.5
X3 Y nb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.143 pd=1.09 as=0.10187 ps=0.99 w=0 l=0.15
X3 Y nb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.143 pd=1.09 as=0.10187 w=0.65 l=0.15
X3 Y nb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.143 pd=1.09 as=0.10187 ps=0.99 w=0.65 l=0.15 l=0.18
X3 Y nb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.143 pd=1.09 as=0.10187 ps=0.99 w=0.65 l=0.15 0.5
X3 Y nb VGND VNB sky130_fd_pr__nfet_01v8 ad=-0.143 pd=1.09 as=0.10187 ps=0.99 w=0.65 l=0.15
