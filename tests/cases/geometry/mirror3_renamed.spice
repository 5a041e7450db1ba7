* mirror3_renamed, whose subcircuit keeps the name mirror3
.subckt mirror3 IN OUT1 OUT2 OUT3 VCAS VSS
XMREF_1 SREF IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMREF_2 SREF IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMREF_3 SREF IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMREF_4 SREF IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMOUT1_1 SOUT1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMOUT1_2 SOUT1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMOUT1_3 SOUT1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMOUT1_4 SOUT1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMOUT2_1 SOUT2 IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMOUT2_2 SOUT2 IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMOUT3_1 SOUT3 IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCREF_1 IN VCAS SREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCREF_2 IN VCAS SREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCREF_3 IN VCAS SREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCREF_4 IN VCAS SREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCOUT1_1 OUT1 VCAS SOUT1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCOUT1_2 OUT1 VCAS SOUT1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCOUT1_3 OUT1 VCAS SOUT1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCOUT1_4 OUT1 VCAS SOUT1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCOUT2_1 OUT2 VCAS SOUT2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCOUT2_2 OUT2 VCAS SOUT2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XCOUT3_1 OUT3 VCAS SOUT3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDUM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDUM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends mirror3_renamed
