* mimarray_plain, 2 by 3 units in a ring of 14 dummies
.subckt mimarray_plain TOP BOT VSS
XCTOP_1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOP_2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOP_3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOP_4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOP_5 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOP_6 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends mimarray_plain
