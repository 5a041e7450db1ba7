* pair_n_m with the body node of XMN3 lost
.subckt pair_n_m INP INN DP DN S VSS
XMP1 DP INP S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMP2 DP INP S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMP3 DP INP S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMP4 DP INP S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMP5 DP INP S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMP6 DP INP S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMP7 DP INP S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMP8 DP INP S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMN1 DN INN S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMN2 DN INN S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMN3 DN INN S sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMN4 DN INN S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMN5 DN INN S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMN6 DN INN S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMN7 DN INN S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XMN8 DN INN S VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XDUM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XDUM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XDUM3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XDUM4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XDUM5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XDUM6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XDUM7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
XDUM8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5
.ends pair_n_m
