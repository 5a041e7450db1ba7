v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -80 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=VIN}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=RAMP}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=AZ}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=SAMPLE}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=IBN}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=OUT}
T {LOCAL CONTROL} -60 -80 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=smbP
W=0.84
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
N 80 30 80 0 {lab=VDD}
C {devices/lab_pin.sym} 80 0 1 0 {name=l1 sig_type=std_logic lab=VDD}
N 40 60 10 60 {lab=SAMPLE}
C {devices/lab_pin.sym} 10 60 0 0 {name=l2 sig_type=std_logic lab=SAMPLE}
N 80 90 80 120 {lab=sampleb}
C {devices/lab_pin.sym} 80 120 3 0 {name=l3 sig_type=std_logic lab=sampleb}
N 80 60 110 60 {lab=VDD}
C {devices/lab_pin.sym} 110 60 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=smbN
W=0.42
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 80 190 80 160 {lab=sampleb}
C {devices/lab_pin.sym} 80 160 1 0 {name=l5 sig_type=std_logic lab=sampleb}
N 40 220 10 220 {lab=SAMPLE}
C {devices/lab_pin.sym} 10 220 0 0 {name=l6 sig_type=std_logic lab=SAMPLE}
N 80 250 80 280 {lab=VSS}
C {devices/lab_pin.sym} 80 280 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 80 220 110 220 {lab=VSS}
C {devices/lab_pin.sym} 110 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {INPUT NETWORK} 360 -80 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=inN
W=0.84
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 480 30 480 0 {lab=x}
C {devices/lab_pin.sym} 480 0 1 0 {name=l9 sig_type=std_logic lab=x}
N 440 60 410 60 {lab=SAMPLE}
C {devices/lab_pin.sym} 410 60 0 0 {name=l10 sig_type=std_logic lab=SAMPLE}
N 480 90 480 120 {lab=VIN}
C {devices/lab_pin.sym} 480 120 3 0 {name=l11 sig_type=std_logic lab=VIN}
N 480 60 510 60 {lab=VSS}
C {devices/lab_pin.sym} 510 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 220 0 0 {name=inP
W=1.68
L=0.35
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt
}
N 480 190 480 160 {lab=VIN}
C {devices/lab_pin.sym} 480 160 1 0 {name=l13 sig_type=std_logic lab=VIN}
N 440 220 410 220 {lab=sampleb}
C {devices/lab_pin.sym} 410 220 0 0 {name=l14 sig_type=std_logic lab=sampleb}
N 480 250 480 280 {lab=x}
C {devices/lab_pin.sym} 480 280 3 0 {name=l15 sig_type=std_logic lab=x}
N 480 220 510 220 {lab=VDD}
C {devices/lab_pin.sym} 510 220 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=rpN
W=0.84
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 660 30 660 0 {lab=x}
C {devices/lab_pin.sym} 660 0 1 0 {name=l17 sig_type=std_logic lab=x}
N 620 60 590 60 {lab=sampleb}
C {devices/lab_pin.sym} 590 60 0 0 {name=l18 sig_type=std_logic lab=sampleb}
N 660 90 660 120 {lab=RAMP}
C {devices/lab_pin.sym} 660 120 3 0 {name=l19 sig_type=std_logic lab=RAMP}
N 660 60 690 60 {lab=VSS}
C {devices/lab_pin.sym} 690 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 220 0 0 {name=rpP
W=1.68
L=0.35
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8_lvt
}
N 660 190 660 160 {lab=RAMP}
C {devices/lab_pin.sym} 660 160 1 0 {name=l21 sig_type=std_logic lab=RAMP}
N 620 220 590 220 {lab=SAMPLE}
C {devices/lab_pin.sym} 590 220 0 0 {name=l22 sig_type=std_logic lab=SAMPLE}
N 660 250 660 280 {lab=x}
C {devices/lab_pin.sym} 660 280 3 0 {name=l23 sig_type=std_logic lab=x}
N 660 220 690 220 {lab=VDD}
C {devices/lab_pin.sym} 690 220 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {caparray_m.sym} 960 40 0 0 {name=Xcp}
N 860 40 830 40 {lab=x}
C {devices/lab_pin.sym} 830 40 0 0 {name=l25 sig_type=std_logic lab=x}
N 860 60 830 60 {lab=VSS}
C {devices/lab_pin.sym} 830 60 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 1060 40 1090 40 {lab=g1}
C {devices/lab_pin.sym} 1090 40 0 1 {name=l27 sig_type=std_logic lab=g1}
N 1060 60 1090 60 {lab=VSS}
C {devices/lab_pin.sym} 1090 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {caparray_m.sym} 960 220 0 0 {name=Xcn}
N 860 220 830 220 {lab=VSS}
C {devices/lab_pin.sym} 830 220 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 860 240 830 240 {lab=VSS}
C {devices/lab_pin.sym} 830 240 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 1060 220 1090 220 {lab=g2}
C {devices/lab_pin.sym} 1090 220 0 1 {name=l31 sig_type=std_logic lab=g2}
N 1060 240 1090 240 {lab=VSS}
C {devices/lab_pin.sym} 1090 240 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {STAGE ONE} -60 400 0 0 0.6 0.6 {}
C {pair_p_m.sym} 100 500 0 0 {name=Xpair}
N 0 500 -30 500 {lab=g1}
C {devices/lab_pin.sym} -30 500 0 0 {name=l33 sig_type=std_logic lab=g1}
N 0 520 -30 520 {lab=g2}
C {devices/lab_pin.sym} -30 520 0 0 {name=l34 sig_type=std_logic lab=g2}
N 0 540 -30 540 {lab=dp}
C {devices/lab_pin.sym} -30 540 0 0 {name=l35 sig_type=std_logic lab=dp}
N 200 500 230 500 {lab=dn}
C {devices/lab_pin.sym} 230 500 0 1 {name=l36 sig_type=std_logic lab=dn}
N 200 520 230 520 {lab=s}
C {devices/lab_pin.sym} 230 520 0 1 {name=l37 sig_type=std_logic lab=s}
N 200 540 230 540 {lab=VDD}
C {devices/lab_pin.sym} 230 540 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=azP
W=0.42
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 420 490 420 460 {lab=g1}
C {devices/lab_pin.sym} 420 460 1 0 {name=l39 sig_type=std_logic lab=g1}
N 380 520 350 520 {lab=AZ}
C {devices/lab_pin.sym} 350 520 0 0 {name=l40 sig_type=std_logic lab=AZ}
N 420 550 420 580 {lab=dp}
C {devices/lab_pin.sym} 420 580 3 0 {name=l41 sig_type=std_logic lab=dp}
N 420 520 450 520 {lab=VSS}
C {devices/lab_pin.sym} 450 520 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 520 0 0 {name=azN
W=0.42
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 580 490 580 460 {lab=g2}
C {devices/lab_pin.sym} 580 460 1 0 {name=l43 sig_type=std_logic lab=g2}
N 540 520 510 520 {lab=AZ}
C {devices/lab_pin.sym} 510 520 0 0 {name=l44 sig_type=std_logic lab=AZ}
N 580 550 580 580 {lab=dn}
C {devices/lab_pin.sym} 580 580 3 0 {name=l45 sig_type=std_logic lab=dn}
N 580 520 610 520 {lab=VSS}
C {devices/lab_pin.sym} 610 520 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 740 520 0 0 {name=rlp
W=0.35
L=130
model=res_xhigh_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
N 740 550 740 580 {lab=dp}
C {devices/lab_pin.sym} 740 580 3 0 {name=l47 sig_type=std_logic lab=dp}
N 740 490 740 460 {lab=vr}
C {devices/lab_pin.sym} 740 460 1 0 {name=l48 sig_type=std_logic lab=vr}
N 720 520 690 520 {lab=VSS}
C {devices/lab_pin.sym} 690 520 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 880 520 0 0 {name=rln
W=0.35
L=130
model=res_xhigh_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
N 880 550 880 580 {lab=dn}
C {devices/lab_pin.sym} 880 580 3 0 {name=l50 sig_type=std_logic lab=dn}
N 880 490 880 460 {lab=vr}
C {devices/lab_pin.sym} 880 460 1 0 {name=l51 sig_type=std_logic lab=vr}
N 860 520 830 520 {lab=VSS}
C {devices/lab_pin.sym} 830 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {COMMON-MODE LOOP} -60 700 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 800 0 0 {name=cl
W=0.42
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 60 770 60 740 {lab=vl}
C {devices/lab_pin.sym} 60 740 1 0 {name=l53 sig_type=std_logic lab=vl}
N 20 800 -10 800 {lab=AZ}
C {devices/lab_pin.sym} -10 800 0 0 {name=l54 sig_type=std_logic lab=AZ}
N 60 830 60 860 {lab=vbn}
C {devices/lab_pin.sym} 60 860 3 0 {name=l55 sig_type=std_logic lab=vbn}
N 60 800 90 800 {lab=VSS}
C {devices/lab_pin.sym} 90 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 800 0 0 {name=cmp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 180 770 180 740 {lab=dp}
C {devices/lab_pin.sym} 180 740 1 0 {name=l57 sig_type=std_logic lab=dp}
N 180 830 180 860 {lab=vl}
C {devices/lab_pin.sym} 180 860 3 0 {name=l58 sig_type=std_logic lab=vl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=cmn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 300 770 300 740 {lab=dn}
C {devices/lab_pin.sym} 300 740 1 0 {name=l59 sig_type=std_logic lab=dn}
N 300 830 300 860 {lab=vl}
C {devices/lab_pin.sym} 300 860 3 0 {name=l60 sig_type=std_logic lab=vl}
C {sky130_fd_pr/nfet_01v8.sym} 440 800 0 0 {name=sk1
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 460 770 460 740 {lab=vr}
C {devices/lab_pin.sym} 460 740 1 0 {name=l61 sig_type=std_logic lab=vr}
N 420 800 390 800 {lab=vl}
C {devices/lab_pin.sym} 390 800 0 0 {name=l62 sig_type=std_logic lab=vl}
N 460 830 460 860 {lab=VSS}
C {devices/lab_pin.sym} 460 860 3 0 {name=l63 sig_type=std_logic lab=VSS}
N 460 800 490 800 {lab=VSS}
C {devices/lab_pin.sym} 490 800 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 570 800 0 0 {name=sk2
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 590 770 590 740 {lab=vr}
C {devices/lab_pin.sym} 590 740 1 0 {name=l65 sig_type=std_logic lab=vr}
N 550 800 520 800 {lab=vl}
C {devices/lab_pin.sym} 520 800 0 0 {name=l66 sig_type=std_logic lab=vl}
N 590 830 590 860 {lab=VSS}
C {devices/lab_pin.sym} 590 860 3 0 {name=l67 sig_type=std_logic lab=VSS}
N 590 800 620 800 {lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=sk3
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 720 770 720 740 {lab=vr}
C {devices/lab_pin.sym} 720 740 1 0 {name=l69 sig_type=std_logic lab=vr}
N 680 800 650 800 {lab=vl}
C {devices/lab_pin.sym} 650 800 0 0 {name=l70 sig_type=std_logic lab=vl}
N 720 830 720 860 {lab=VSS}
C {devices/lab_pin.sym} 720 860 3 0 {name=l71 sig_type=std_logic lab=VSS}
N 720 800 750 800 {lab=VSS}
C {devices/lab_pin.sym} 750 800 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 830 800 0 0 {name=sk4
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 850 770 850 740 {lab=vr}
C {devices/lab_pin.sym} 850 740 1 0 {name=l73 sig_type=std_logic lab=vr}
N 810 800 780 800 {lab=vl}
C {devices/lab_pin.sym} 780 800 0 0 {name=l74 sig_type=std_logic lab=vl}
N 850 830 850 860 {lab=VSS}
C {devices/lab_pin.sym} 850 860 3 0 {name=l75 sig_type=std_logic lab=VSS}
N 850 800 880 800 {lab=VSS}
C {devices/lab_pin.sym} 880 800 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=sk5
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 980 770 980 740 {lab=vr}
C {devices/lab_pin.sym} 980 740 1 0 {name=l77 sig_type=std_logic lab=vr}
N 940 800 910 800 {lab=vl}
C {devices/lab_pin.sym} 910 800 0 0 {name=l78 sig_type=std_logic lab=vl}
N 980 830 980 860 {lab=VSS}
C {devices/lab_pin.sym} 980 860 3 0 {name=l79 sig_type=std_logic lab=VSS}
N 980 800 1010 800 {lab=VSS}
C {devices/lab_pin.sym} 1010 800 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1090 800 0 0 {name=sk6
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1110 770 1110 740 {lab=vr}
C {devices/lab_pin.sym} 1110 740 1 0 {name=l81 sig_type=std_logic lab=vr}
N 1070 800 1040 800 {lab=vl}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l82 sig_type=std_logic lab=vl}
N 1110 830 1110 860 {lab=VSS}
C {devices/lab_pin.sym} 1110 860 3 0 {name=l83 sig_type=std_logic lab=VSS}
N 1110 800 1140 800 {lab=VSS}
C {devices/lab_pin.sym} 1140 800 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 800 0 0 {name=sk7
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1240 770 1240 740 {lab=vr}
C {devices/lab_pin.sym} 1240 740 1 0 {name=l85 sig_type=std_logic lab=vr}
N 1200 800 1170 800 {lab=vl}
C {devices/lab_pin.sym} 1170 800 0 0 {name=l86 sig_type=std_logic lab=vl}
N 1240 830 1240 860 {lab=VSS}
C {devices/lab_pin.sym} 1240 860 3 0 {name=l87 sig_type=std_logic lab=VSS}
N 1240 800 1270 800 {lab=VSS}
C {devices/lab_pin.sym} 1270 800 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 1000 0 0 {name=sk8
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 460 970 460 940 {lab=vr}
C {devices/lab_pin.sym} 460 940 1 0 {name=l89 sig_type=std_logic lab=vr}
N 420 1000 390 1000 {lab=vl}
C {devices/lab_pin.sym} 390 1000 0 0 {name=l90 sig_type=std_logic lab=vl}
N 460 1030 460 1060 {lab=VSS}
C {devices/lab_pin.sym} 460 1060 3 0 {name=l91 sig_type=std_logic lab=VSS}
N 460 1000 490 1000 {lab=VSS}
C {devices/lab_pin.sym} 490 1000 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 570 1000 0 0 {name=sk9
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 590 970 590 940 {lab=vr}
C {devices/lab_pin.sym} 590 940 1 0 {name=l93 sig_type=std_logic lab=vr}
N 550 1000 520 1000 {lab=vl}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l94 sig_type=std_logic lab=vl}
N 590 1030 590 1060 {lab=VSS}
C {devices/lab_pin.sym} 590 1060 3 0 {name=l95 sig_type=std_logic lab=VSS}
N 590 1000 620 1000 {lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=sk10
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 720 970 720 940 {lab=vr}
C {devices/lab_pin.sym} 720 940 1 0 {name=l97 sig_type=std_logic lab=vr}
N 680 1000 650 1000 {lab=vl}
C {devices/lab_pin.sym} 650 1000 0 0 {name=l98 sig_type=std_logic lab=vl}
N 720 1030 720 1060 {lab=VSS}
C {devices/lab_pin.sym} 720 1060 3 0 {name=l99 sig_type=std_logic lab=VSS}
N 720 1000 750 1000 {lab=VSS}
C {devices/lab_pin.sym} 750 1000 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 830 1000 0 0 {name=sk11
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 850 970 850 940 {lab=vr}
C {devices/lab_pin.sym} 850 940 1 0 {name=l101 sig_type=std_logic lab=vr}
N 810 1000 780 1000 {lab=vl}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l102 sig_type=std_logic lab=vl}
N 850 1030 850 1060 {lab=VSS}
C {devices/lab_pin.sym} 850 1060 3 0 {name=l103 sig_type=std_logic lab=VSS}
N 850 1000 880 1000 {lab=VSS}
C {devices/lab_pin.sym} 880 1000 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=sk12
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 980 970 980 940 {lab=vr}
C {devices/lab_pin.sym} 980 940 1 0 {name=l105 sig_type=std_logic lab=vr}
N 940 1000 910 1000 {lab=vl}
C {devices/lab_pin.sym} 910 1000 0 0 {name=l106 sig_type=std_logic lab=vl}
N 980 1030 980 1060 {lab=VSS}
C {devices/lab_pin.sym} 980 1060 3 0 {name=l107 sig_type=std_logic lab=VSS}
N 980 1000 1010 1000 {lab=VSS}
C {devices/lab_pin.sym} 1010 1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1090 1000 0 0 {name=sk13
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1110 970 1110 940 {lab=vr}
C {devices/lab_pin.sym} 1110 940 1 0 {name=l109 sig_type=std_logic lab=vr}
N 1070 1000 1040 1000 {lab=vl}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=l110 sig_type=std_logic lab=vl}
N 1110 1030 1110 1060 {lab=VSS}
C {devices/lab_pin.sym} 1110 1060 3 0 {name=l111 sig_type=std_logic lab=VSS}
N 1110 1000 1140 1000 {lab=VSS}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1000 0 0 {name=sk14
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1240 970 1240 940 {lab=vr}
C {devices/lab_pin.sym} 1240 940 1 0 {name=l113 sig_type=std_logic lab=vr}
N 1200 1000 1170 1000 {lab=vl}
C {devices/lab_pin.sym} 1170 1000 0 0 {name=l114 sig_type=std_logic lab=vl}
N 1240 1030 1240 1060 {lab=VSS}
C {devices/lab_pin.sym} 1240 1060 3 0 {name=l115 sig_type=std_logic lab=VSS}
N 1240 1000 1270 1000 {lab=VSS}
C {devices/lab_pin.sym} 1270 1000 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {STAGE TWO} 1400 400 0 0 0.6 0.6 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 520 0 0 {name=c2a model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 1480 490 1480 460 {lab=ga}
C {devices/lab_pin.sym} 1480 460 1 0 {name=l117 sig_type=std_logic lab=ga}
N 1480 550 1480 580 {lab=dp}
C {devices/lab_pin.sym} 1480 580 3 0 {name=l118 sig_type=std_logic lab=dp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 520 0 0 {name=c2b model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 1600 490 1600 460 {lab=gb}
C {devices/lab_pin.sym} 1600 460 1 0 {name=l119 sig_type=std_logic lab=gb}
N 1600 550 1600 580 {lab=dn}
C {devices/lab_pin.sym} 1600 580 3 0 {name=l120 sig_type=std_logic lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 1760 620 0 0 {name=sa
W=2
L=1
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1780 590 1780 560 {lab=d3}
C {devices/lab_pin.sym} 1780 560 1 0 {name=l121 sig_type=std_logic lab=d3}
N 1740 620 1710 620 {lab=ga}
C {devices/lab_pin.sym} 1710 620 0 0 {name=l122 sig_type=std_logic lab=ga}
N 1780 650 1780 680 {lab=s2}
C {devices/lab_pin.sym} 1780 680 3 0 {name=l123 sig_type=std_logic lab=s2}
N 1780 620 1810 620 {lab=VSS}
C {devices/lab_pin.sym} 1810 620 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 620 0 0 {name=sb
W=2
L=1
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1920 590 1920 560 {lab=db}
C {devices/lab_pin.sym} 1920 560 1 0 {name=l125 sig_type=std_logic lab=db}
N 1880 620 1850 620 {lab=gb}
C {devices/lab_pin.sym} 1850 620 0 0 {name=l126 sig_type=std_logic lab=gb}
N 1920 650 1920 680 {lab=s2}
C {devices/lab_pin.sym} 1920 680 3 0 {name=l127 sig_type=std_logic lab=s2}
N 1920 620 1950 620 {lab=VSS}
C {devices/lab_pin.sym} 1950 620 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 460 0 0 {name=lda
W=0.42
L=1
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
N 1780 430 1780 400 {lab=VDD}
C {devices/lab_pin.sym} 1780 400 1 0 {name=l129 sig_type=std_logic lab=VDD}
N 1740 460 1710 460 {lab=db}
C {devices/lab_pin.sym} 1710 460 0 0 {name=l130 sig_type=std_logic lab=db}
N 1780 490 1780 520 {lab=d3}
C {devices/lab_pin.sym} 1780 520 3 0 {name=l131 sig_type=std_logic lab=d3}
N 1780 460 1810 460 {lab=VDD}
C {devices/lab_pin.sym} 1810 460 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 460 0 0 {name=ldb
W=0.42
L=1
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
N 1920 430 1920 400 {lab=VDD}
C {devices/lab_pin.sym} 1920 400 1 0 {name=l133 sig_type=std_logic lab=VDD}
N 1880 460 1850 460 {lab=db}
C {devices/lab_pin.sym} 1850 460 0 0 {name=l134 sig_type=std_logic lab=db}
N 1920 490 1920 520 {lab=db}
C {devices/lab_pin.sym} 1920 520 3 0 {name=l135 sig_type=std_logic lab=db}
N 1920 460 1950 460 {lab=VDD}
C {devices/lab_pin.sym} 1950 460 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2060 620 0 0 {name=az2a
W=0.42
L=0.5
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 2080 590 2080 560 {lab=ga}
C {devices/lab_pin.sym} 2080 560 1 0 {name=l137 sig_type=std_logic lab=ga}
N 2040 620 2010 620 {lab=AZ}
C {devices/lab_pin.sym} 2010 620 0 0 {name=l138 sig_type=std_logic lab=AZ}
N 2080 650 2080 680 {lab=d3}
C {devices/lab_pin.sym} 2080 680 3 0 {name=l139 sig_type=std_logic lab=d3}
N 2080 620 2110 620 {lab=VSS}
C {devices/lab_pin.sym} 2110 620 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 620 0 0 {name=az2b
W=0.42
L=0.5
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 2220 590 2220 560 {lab=gb}
C {devices/lab_pin.sym} 2220 560 1 0 {name=l141 sig_type=std_logic lab=gb}
N 2180 620 2150 620 {lab=AZ}
C {devices/lab_pin.sym} 2150 620 0 0 {name=l142 sig_type=std_logic lab=AZ}
N 2220 650 2220 680 {lab=db}
C {devices/lab_pin.sym} 2220 680 3 0 {name=l143 sig_type=std_logic lab=db}
N 2220 620 2250 620 {lab=VSS}
C {devices/lab_pin.sym} 2250 620 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=t2_1
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1780 770 1780 740 {lab=s2}
C {devices/lab_pin.sym} 1780 740 1 0 {name=l145 sig_type=std_logic lab=s2}
N 1740 800 1710 800 {lab=vbn}
C {devices/lab_pin.sym} 1710 800 0 0 {name=l146 sig_type=std_logic lab=vbn}
N 1780 830 1780 860 {lab=VSS}
C {devices/lab_pin.sym} 1780 860 3 0 {name=l147 sig_type=std_logic lab=VSS}
N 1780 800 1810 800 {lab=VSS}
C {devices/lab_pin.sym} 1810 800 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1890 800 0 0 {name=t2_2
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1910 770 1910 740 {lab=s2}
C {devices/lab_pin.sym} 1910 740 1 0 {name=l149 sig_type=std_logic lab=s2}
N 1870 800 1840 800 {lab=vbn}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l150 sig_type=std_logic lab=vbn}
N 1910 830 1910 860 {lab=VSS}
C {devices/lab_pin.sym} 1910 860 3 0 {name=l151 sig_type=std_logic lab=VSS}
N 1910 800 1940 800 {lab=VSS}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 800 0 0 {name=t2_3
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 2040 770 2040 740 {lab=s2}
C {devices/lab_pin.sym} 2040 740 1 0 {name=l153 sig_type=std_logic lab=s2}
N 2000 800 1970 800 {lab=vbn}
C {devices/lab_pin.sym} 1970 800 0 0 {name=l154 sig_type=std_logic lab=vbn}
N 2040 830 2040 860 {lab=VSS}
C {devices/lab_pin.sym} 2040 860 3 0 {name=l155 sig_type=std_logic lab=VSS}
N 2040 800 2070 800 {lab=VSS}
C {devices/lab_pin.sym} 2070 800 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 800 0 0 {name=t2_4
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 2170 770 2170 740 {lab=s2}
C {devices/lab_pin.sym} 2170 740 1 0 {name=l157 sig_type=std_logic lab=s2}
N 2130 800 2100 800 {lab=vbn}
C {devices/lab_pin.sym} 2100 800 0 0 {name=l158 sig_type=std_logic lab=vbn}
N 2170 830 2170 860 {lab=VSS}
C {devices/lab_pin.sym} 2170 860 3 0 {name=l159 sig_type=std_logic lab=VSS}
N 2170 800 2200 800 {lab=VSS}
C {devices/lab_pin.sym} 2200 800 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2280 800 0 0 {name=t2_5
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 2300 770 2300 740 {lab=s2}
C {devices/lab_pin.sym} 2300 740 1 0 {name=l161 sig_type=std_logic lab=s2}
N 2260 800 2230 800 {lab=vbn}
C {devices/lab_pin.sym} 2230 800 0 0 {name=l162 sig_type=std_logic lab=vbn}
N 2300 830 2300 860 {lab=VSS}
C {devices/lab_pin.sym} 2300 860 3 0 {name=l163 sig_type=std_logic lab=VSS}
N 2300 800 2330 800 {lab=VSS}
C {devices/lab_pin.sym} 2330 800 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2410 800 0 0 {name=t2_6
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 2430 770 2430 740 {lab=s2}
C {devices/lab_pin.sym} 2430 740 1 0 {name=l165 sig_type=std_logic lab=s2}
N 2390 800 2360 800 {lab=vbn}
C {devices/lab_pin.sym} 2360 800 0 0 {name=l166 sig_type=std_logic lab=vbn}
N 2430 830 2430 860 {lab=VSS}
C {devices/lab_pin.sym} 2430 860 3 0 {name=l167 sig_type=std_logic lab=VSS}
N 2430 800 2460 800 {lab=VSS}
C {devices/lab_pin.sym} 2460 800 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {OUTPUT STAGE} 1400 1000 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1120 0 0 {name=m4
W=0.42
L=0.5
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
N 1500 1090 1500 1060 {lab=VDD}
C {devices/lab_pin.sym} 1500 1060 1 0 {name=l169 sig_type=std_logic lab=VDD}
N 1460 1120 1430 1120 {lab=d3}
C {devices/lab_pin.sym} 1430 1120 0 0 {name=l170 sig_type=std_logic lab=d3}
N 1500 1150 1500 1180 {lab=n4}
C {devices/lab_pin.sym} 1500 1180 3 0 {name=l171 sig_type=std_logic lab=n4}
N 1500 1120 1530 1120 {lab=VDD}
C {devices/lab_pin.sym} 1530 1120 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1120 0 0 {name=s4_1
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1640 1090 1640 1060 {lab=n4}
C {devices/lab_pin.sym} 1640 1060 1 0 {name=l173 sig_type=std_logic lab=n4}
N 1600 1120 1570 1120 {lab=vbn}
C {devices/lab_pin.sym} 1570 1120 0 0 {name=l174 sig_type=std_logic lab=vbn}
N 1640 1150 1640 1180 {lab=VSS}
C {devices/lab_pin.sym} 1640 1180 3 0 {name=l175 sig_type=std_logic lab=VSS}
N 1640 1120 1670 1120 {lab=VSS}
C {devices/lab_pin.sym} 1670 1120 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1120 0 0 {name=s4_2
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1780 1090 1780 1060 {lab=n4}
C {devices/lab_pin.sym} 1780 1060 1 0 {name=l177 sig_type=std_logic lab=n4}
N 1740 1120 1710 1120 {lab=vbn}
C {devices/lab_pin.sym} 1710 1120 0 0 {name=l178 sig_type=std_logic lab=vbn}
N 1780 1150 1780 1180 {lab=VSS}
C {devices/lab_pin.sym} 1780 1180 3 0 {name=l179 sig_type=std_logic lab=VSS}
N 1780 1120 1810 1120 {lab=VSS}
C {devices/lab_pin.sym} 1810 1120 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1120 0 0 {name=outP
W=0.84
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
N 1920 1090 1920 1060 {lab=VDD}
C {devices/lab_pin.sym} 1920 1060 1 0 {name=l181 sig_type=std_logic lab=VDD}
N 1880 1120 1850 1120 {lab=n4}
C {devices/lab_pin.sym} 1850 1120 0 0 {name=l182 sig_type=std_logic lab=n4}
N 1920 1150 1920 1180 {lab=OUT}
C {devices/lab_pin.sym} 1920 1180 3 0 {name=l183 sig_type=std_logic lab=OUT}
N 1920 1120 1950 1120 {lab=VDD}
C {devices/lab_pin.sym} 1950 1120 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1120 0 0 {name=outN
W=0.42
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 2060 1090 2060 1060 {lab=OUT}
C {devices/lab_pin.sym} 2060 1060 1 0 {name=l185 sig_type=std_logic lab=OUT}
N 2020 1120 1990 1120 {lab=n4}
C {devices/lab_pin.sym} 1990 1120 0 0 {name=l186 sig_type=std_logic lab=n4}
N 2060 1150 2060 1180 {lab=VSS}
C {devices/lab_pin.sym} 2060 1180 3 0 {name=l187 sig_type=std_logic lab=VSS}
N 2060 1120 2090 1120 {lab=VSS}
C {devices/lab_pin.sym} 2090 1120 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {BIAS} -60 1120 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1240 0 0 {name=ibn
W=1
L=4
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 80 1210 80 1180 {lab=bin}
C {devices/lab_pin.sym} 80 1180 1 0 {name=l189 sig_type=std_logic lab=bin}
N 40 1240 10 1240 {lab=IBN}
C {devices/lab_pin.sym} 10 1240 0 0 {name=l190 sig_type=std_logic lab=IBN}
N 80 1270 80 1300 {lab=VSS}
C {devices/lab_pin.sym} 80 1300 3 0 {name=l191 sig_type=std_logic lab=VSS}
N 80 1240 110 1240 {lab=VSS}
C {devices/lab_pin.sym} 110 1240 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {mirror_cmp_p.sym} 360 1220 0 0 {name=Xmirror}
N 260 1220 230 1220 {lab=bin}
C {devices/lab_pin.sym} 230 1220 0 0 {name=l193 sig_type=std_logic lab=bin}
N 260 1240 230 1240 {lab=s}
C {devices/lab_pin.sym} 230 1240 0 0 {name=l194 sig_type=std_logic lab=s}
N 260 1260 230 1260 {lab=vbn}
C {devices/lab_pin.sym} 230 1260 0 0 {name=l195 sig_type=std_logic lab=vbn}
N 460 1220 490 1220 {lab=vcas}
C {devices/lab_pin.sym} 490 1220 0 1 {name=l196 sig_type=std_logic lab=vcas}
N 460 1240 490 1240 {lab=VDD}
C {devices/lab_pin.sym} 490 1240 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 1240 0 0 {name=vbn
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 680 1210 680 1180 {lab=vbn}
C {devices/lab_pin.sym} 680 1180 1 0 {name=l198 sig_type=std_logic lab=vbn}
N 640 1240 610 1240 {lab=vbn}
C {devices/lab_pin.sym} 610 1240 0 0 {name=l199 sig_type=std_logic lab=vbn}
N 680 1270 680 1300 {lab=VSS}
C {devices/lab_pin.sym} 680 1300 3 0 {name=l200 sig_type=std_logic lab=VSS}
N 680 1240 710 1240 {lab=VSS}
C {devices/lab_pin.sym} 710 1240 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1240 0 0 {name=vcn
W=0.42
L=8
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 820 1210 820 1180 {lab=vcas}
C {devices/lab_pin.sym} 820 1180 1 0 {name=l202 sig_type=std_logic lab=vcas}
N 780 1240 750 1240 {lab=vbn}
C {devices/lab_pin.sym} 750 1240 0 0 {name=l203 sig_type=std_logic lab=vbn}
N 820 1270 820 1300 {lab=VSS}
C {devices/lab_pin.sym} 820 1300 3 0 {name=l204 sig_type=std_logic lab=VSS}
N 820 1240 850 1240 {lab=VSS}
C {devices/lab_pin.sym} 850 1240 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 1240 0 0 {name=vcs1
W=1
L=4
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
N 960 1210 960 1180 {lab=stack}
C {devices/lab_pin.sym} 960 1180 1 0 {name=l206 sig_type=std_logic lab=stack}
N 920 1240 890 1240 {lab=vcas}
C {devices/lab_pin.sym} 890 1240 0 0 {name=l207 sig_type=std_logic lab=vcas}
N 960 1270 960 1300 {lab=vcas}
C {devices/lab_pin.sym} 960 1300 3 0 {name=l208 sig_type=std_logic lab=vcas}
N 960 1240 990 1240 {lab=VDD}
C {devices/lab_pin.sym} 990 1240 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1240 0 0 {name=vcs2
W=1
L=4
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
N 1100 1210 1100 1180 {lab=stack}
C {devices/lab_pin.sym} 1100 1180 1 0 {name=l210 sig_type=std_logic lab=stack}
N 1060 1240 1030 1240 {lab=vcas}
C {devices/lab_pin.sym} 1030 1240 0 0 {name=l211 sig_type=std_logic lab=vcas}
N 1100 1270 1100 1300 {lab=vcas}
C {devices/lab_pin.sym} 1100 1300 3 0 {name=l212 sig_type=std_logic lab=vcas}
N 1100 1240 1130 1240 {lab=VDD}
C {devices/lab_pin.sym} 1130 1240 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1240 0 0 {name=vct1
W=0.42
L=10
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
N 1240 1210 1240 1180 {lab=mid}
C {devices/lab_pin.sym} 1240 1180 1 0 {name=l214 sig_type=std_logic lab=mid}
N 1200 1240 1170 1240 {lab=vcas}
C {devices/lab_pin.sym} 1170 1240 0 0 {name=l215 sig_type=std_logic lab=vcas}
N 1240 1270 1240 1300 {lab=stack}
C {devices/lab_pin.sym} 1240 1300 3 0 {name=l216 sig_type=std_logic lab=stack}
N 1240 1240 1270 1240 {lab=VDD}
C {devices/lab_pin.sym} 1270 1240 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1240 0 0 {name=vct2
W=0.42
L=10
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
N 1380 1210 1380 1180 {lab=VDD}
C {devices/lab_pin.sym} 1380 1180 1 0 {name=l218 sig_type=std_logic lab=VDD}
N 1340 1240 1310 1240 {lab=vcas}
C {devices/lab_pin.sym} 1310 1240 0 0 {name=l219 sig_type=std_logic lab=vcas}
N 1380 1270 1380 1300 {lab=mid}
C {devices/lab_pin.sym} 1380 1300 3 0 {name=l220 sig_type=std_logic lab=mid}
N 1380 1240 1410 1240 {lab=VDD}
C {devices/lab_pin.sym} 1410 1240 0 1 {name=l221 sig_type=std_logic lab=VDD}
