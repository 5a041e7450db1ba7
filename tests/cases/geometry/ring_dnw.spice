* ring_dnw, nfet in an isolated p-well with a substrate ring
.SUBCKT ring_dnw D G S VPW VNW SUB
XM1 D G S VPW sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ENDS ring_dnw
