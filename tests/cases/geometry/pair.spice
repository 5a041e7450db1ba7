* pair, ABBA over BAAB with a dummy at each row end
.subckt pair INP INN DP DN S VSS
XMP1 DP INP S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMP2 DP INP S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMP3 DP INP S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMP4 DP INP S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMN1 DN INN S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMN2 DN INN S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMN3 DN INN S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMN4 DN INN S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDUM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDUM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDUM3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDUM4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends pair
