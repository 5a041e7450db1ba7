* comparator with the VCAS node of Xmirror lost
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
XrpN x sampleb RAMP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
XrpP x SAMPLE RAMP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xcp x VSS g1 VSS caparray_m
Xcn VSS VSS g2 VSS caparray_m
Xcl vl AZ vbn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xcmp dp vl sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
Xcmn dn vl sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
Xpair g1 g2 dp dn s VDD pair_p_m
XazP g1 AZ dp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XazN g2 AZ dn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xrdiff dp dn VSS sky130_fd_pr__res_xhigh_po W=0.35 L=440 mult=1
XldP1 dp vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldP2 dp vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldP3 dp vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldP4 dp vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldP5 dp vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldP6 dp vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldP7 dp vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldN1 dn vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldN2 dn vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldN3 dn vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldN4 dn vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldN5 dn vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldN6 dn vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XldN7 dn vl VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xc2 g3 dp sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
Xm3 d3 g3 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xaz2 g3 AZ d3 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xm4 n4 d3 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
XoutP OUT n4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
XoutN OUT n4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xibn bin IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xmirror bin s d3 n4 vbn VDD mirror_cmp_p
Xvbn vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xvcn vcas vbn VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xvcs1 vcas vcas stack VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xvcs2 vcas vcas stack VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xvct1 stack vcas mid VDD sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xvct2 mid vcas VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
.ends
