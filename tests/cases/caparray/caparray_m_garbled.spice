* caparray_m with the bottom-plate node of XCTOPB_2 lost
.subckt caparray_m TOPA TOPB BOT VSS
XCTOPA_1 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCTOPA_2 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCTOPA_3 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCTOPA_4 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCTOPB_1 TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCTOPB_2 TOPB sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCTOPB_3 TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCTOPB_4 TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XCDUM16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
.ends caparray_m
