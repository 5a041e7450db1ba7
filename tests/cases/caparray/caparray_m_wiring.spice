* caparray_m with wiring capacitors of chosen round values, in the form an extraction takes:
* every node's wiring to the others, and a substrate node tied to ground through a milliohm
.subckt caparray_m TOPA TOPB BOT VSS
XA1 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XA2 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XA3 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XA4 TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XB1 TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XB2 TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XB3 TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XB4 TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8
Cw0 BOT TOPA 48f
Cw1 BOT TOPB 47f
Cw2 BOT VSS 7f
Cw3 BOT untied_substrate 19f
Cw4 TOPA TOPB 8f
Cw5 TOPA VSS 7f
Cw6 TOPA untied_substrate 4f
Cw7 TOPB VSS 9f
Cw8 TOPB untied_substrate 5f
Cw9 VSS untied_substrate 48f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends caparray_m
