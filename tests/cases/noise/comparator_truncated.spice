* The comparator netlist cut off inside its subcircuit, in the middle of a device line.
.subckt comparator VDD VSS VIN RAMP AZ SAMPLE IBN OUT
*.PININFO VDD:B VSS:B VIN:I RAMP:I AZ:I SAMPLE:I IBN:I OUT:O
XsmbP sampleb SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0
+ sd=0 mult=1 m=1
XsmbN sampleb SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0
+ sd=0 mult=1 m=1
XinN x SAMPLE VIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XinP x sampleb VIN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
XrpP x SAMPLE RAMP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=
