* mimarray, 2 by 4 units split ABAB over BABA in a ring of 16 dummies
.subckt mimarray TOPA TOPB BOT VSS
XCTOPA_1 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOPA_2 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOPA_3 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOPA_4 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOPB_1 TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOPB_2 TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOPB_3 TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCTOPB_4 TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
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
XCDUM15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCDUM16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends mimarray
