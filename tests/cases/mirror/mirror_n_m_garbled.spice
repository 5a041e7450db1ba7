* mirror_n_m with the body node of XMOUT1 lost
.subckt mirror_n_m IN OUT VCAS VSS
XMREF1 SREF IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMREF2 SREF IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMREF3 SREF IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMREF4 SREF IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMOUT1 SOUT IN VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMOUT2 SOUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMOUT3 SOUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMOUT4 SOUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XCREF1 IN VCAS SREF VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XCREF2 IN VCAS SREF VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XCREF3 IN VCAS SREF VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XCREF4 IN VCAS SREF VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XCOUT1 OUT VCAS SOUT VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XCOUT2 OUT VCAS SOUT VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XCOUT3 OUT VCAS SOUT VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XCOUT4 OUT VCAS SOUT VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XDUM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XDUM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XDUM3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XDUM4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XDUM5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XDUM6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XDUM7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XDUM8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
.ends mirror_n_m
