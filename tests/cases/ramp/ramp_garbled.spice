* ramp with the continuation mark of Xsc6's last line lost
.subckt ramp VDD VSS RESET TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RAMP IBN
*.PININFO VDD:B VSS:B RESET:I TRIM12:I TRIM11:I TRIM10:I TRIM9:I TRIM8:I TRIM7:I TRIM6:I TRIM5:I TRIM4:I TRIM3:I TRIM2:I TRIM1:I
*+ TRIM0:I RAMP:O IBN:O
Xm1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm2_1 vp vn deg VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm2_2 vp vn deg VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm2_3 vp vn deg VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm2_4 vp vn deg VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm2_5 vp vn deg VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm2_6 vp vn deg VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm2_7 vp vn deg VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xm2_8 vp vn deg VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xrref deg VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=245 mult=1
Xmirror vp vn IBN c0 c1 c2 c3 c4 c5 c6 fref vcas VDD mirror_ramp_p
Xsup1 su1 VSS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsup2 su2 VSS su1 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsup3 su3 VSS su2 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsup4 su4 VSS su3 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsup5 su5 VSS su4 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsup6 su6 VSS su5 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsup7 su7 VSS su6 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsup8 su8 VSS su7 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsup9 su9 VSS su8 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsup10 su10 VSS su9 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsup11 su11 VSS su10 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsup12 su12 VSS su11 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsup13 su13 VSS su12 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsup14 su14 VSS su13 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsup15 su15 VSS su14 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsup16 su16 VSS su15 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsup17 su17 VSS su16 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsup18 su18 VSS su17 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsup19 su19 VSS su18 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsup20 st VSS su19 VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsen1 st vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xsen2 st vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xsen3 st vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xsen4 st vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xsinj vp st VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xscas vcas st VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xvcn vcas vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xvcs1 vcas vcas stack VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xvcs2 vcas vcas stack VDD sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xvct1 stack vcas mid VDD sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xvct2 mid vcas VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xv2n vcas2 IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xv2s vcas2 vcas2 stack2 VDD sky130_fd_pr__pfet_01v8 L=3 W=2.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xv2t1 stack2 vcas2 mid2 VDD sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xv2t2 mid2 vcas2 VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsc0 c0 TRIM6 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsc1 c1 TRIM7 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsc2 c2 TRIM8 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsc3 c3 TRIM9 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsc4 c4 TRIM10 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsc5 c5 TRIM11 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
Xsc6 c6 TRIM12 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
mult=1 m=1
Xnfr fref fref VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xnfc vpf fref VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xfine vpf f0 f1 f2 f3 f4 f5 vcas VDD mirror_fine_p
Xsf0 f0 TRIM0 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsf1 f1 TRIM1 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsf2 f2 TRIM2 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsf3 f3 TRIM3 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsf4 f4 TRIM4 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xsf5 f5 TRIM5 IBN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1
+ m=1
Xib1 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xib2 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xib3 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xib4 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xib5 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xib6 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xib7 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xib8 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xro1 rin IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xro2 rin IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xro3 rin IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xro4 rin IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xro5 rin IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xro6 rin IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xro7 rin IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xro8 rin IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1
Xout rin RAMP vcas2 VDD mirror_p_m
Xcap RAMP VSS VSS caparray_l
Xreset RAMP RESET VSS VSS VDD VSS ring_dnw_reset
.ends
