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
N 80 60 110 60 {lab=VDD}
C {devices/lab_pin.sym} 110 60 0 1 {name=l2 sig_type=std_logic lab=VDD}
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
N 80 250 80 280 {lab=VSS}
C {devices/lab_pin.sym} 80 280 3 0 {name=l3 sig_type=std_logic lab=VSS}
N 80 220 110 220 {lab=VSS}
C {devices/lab_pin.sym} 110 220 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 80 90 80 140 {}
N 80 140 80 190 {}
N 80 140 140 140 {lab=sampleb}
C {devices/lab_pin.sym} 140 140 0 1 {name=l5 sig_type=std_logic lab=sampleb}
N 40 60 20 60 {}
N 20 60 20 140 {}
N 20 140 20 220 {}
N 20 220 40 220 {}
N 20 140 -20 140 {lab=SAMPLE}
C {devices/lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=SAMPLE}
T {INPUT NETWORK} 360 -80 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=inN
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
N 480 30 480 0 {lab=x}
C {devices/lab_pin.sym} 480 0 1 0 {name=l7 sig_type=std_logic lab=x}
N 440 60 410 60 {lab=SAMPLE}
C {devices/lab_pin.sym} 410 60 0 0 {name=l8 sig_type=std_logic lab=SAMPLE}
N 480 90 480 120 {lab=VIN}
C {devices/lab_pin.sym} 480 120 3 0 {name=l9 sig_type=std_logic lab=VIN}
N 480 60 510 60 {lab=VSS}
C {devices/lab_pin.sym} 510 60 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 260 0 0 {name=inP
W=0.42
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
N 480 230 480 200 {lab=VIN}
C {devices/lab_pin.sym} 480 200 1 0 {name=l11 sig_type=std_logic lab=VIN}
N 440 260 410 260 {lab=sampleb}
C {devices/lab_pin.sym} 410 260 0 0 {name=l12 sig_type=std_logic lab=sampleb}
N 480 290 480 320 {lab=x}
C {devices/lab_pin.sym} 480 320 3 0 {name=l13 sig_type=std_logic lab=x}
N 480 260 510 260 {lab=VDD}
C {devices/lab_pin.sym} 510 260 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=rpN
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
N 720 30 720 0 {lab=x}
C {devices/lab_pin.sym} 720 0 1 0 {name=l15 sig_type=std_logic lab=x}
N 680 60 650 60 {lab=sampleb}
C {devices/lab_pin.sym} 650 60 0 0 {name=l16 sig_type=std_logic lab=sampleb}
N 720 90 720 120 {lab=RAMP}
C {devices/lab_pin.sym} 720 120 3 0 {name=l17 sig_type=std_logic lab=RAMP}
N 720 60 750 60 {lab=VSS}
C {devices/lab_pin.sym} 750 60 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 260 0 0 {name=rpP
W=0.42
L=0.15
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=pfet_01v8
}
N 720 230 720 200 {lab=RAMP}
C {devices/lab_pin.sym} 720 200 1 0 {name=l19 sig_type=std_logic lab=RAMP}
N 680 260 650 260 {lab=SAMPLE}
C {devices/lab_pin.sym} 650 260 0 0 {name=l20 sig_type=std_logic lab=SAMPLE}
N 720 290 720 320 {lab=x}
C {devices/lab_pin.sym} 720 320 3 0 {name=l21 sig_type=std_logic lab=x}
N 720 260 750 260 {lab=VDD}
C {devices/lab_pin.sym} 750 260 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {caparray_m.sym} 1000 40 0 0 {name=Xcp}
N 900 40 870 40 {lab=x}
C {devices/lab_pin.sym} 870 40 0 0 {name=l23 sig_type=std_logic lab=x}
N 900 60 870 60 {lab=VSS}
C {devices/lab_pin.sym} 870 60 0 0 {name=l24 sig_type=std_logic lab=VSS}
N 1100 40 1130 40 {lab=g1}
C {devices/lab_pin.sym} 1130 40 0 1 {name=l25 sig_type=std_logic lab=g1}
N 1100 60 1130 60 {lab=VSS}
C {devices/lab_pin.sym} 1130 60 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {caparray_m.sym} 1000 220 0 0 {name=Xcn}
N 900 220 870 220 {lab=VSS}
C {devices/lab_pin.sym} 870 220 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 900 240 870 240 {lab=VSS}
C {devices/lab_pin.sym} 870 240 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 1100 220 1130 220 {lab=g2}
C {devices/lab_pin.sym} 1130 220 0 1 {name=l29 sig_type=std_logic lab=g2}
N 1100 240 1130 240 {lab=VSS}
C {devices/lab_pin.sym} 1130 240 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {COMMON-MODE LOOP} 1260 -80 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 60 0 0 {name=cl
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
N 1380 30 1380 0 {lab=vl}
C {devices/lab_pin.sym} 1380 0 1 0 {name=l31 sig_type=std_logic lab=vl}
N 1340 60 1310 60 {lab=AZ}
C {devices/lab_pin.sym} 1310 60 0 0 {name=l32 sig_type=std_logic lab=AZ}
N 1380 90 1380 120 {lab=vbn}
C {devices/lab_pin.sym} 1380 120 3 0 {name=l33 sig_type=std_logic lab=vbn}
N 1380 60 1410 60 {lab=VSS}
C {devices/lab_pin.sym} 1410 60 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 220 0 0 {name=cmp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 1500 190 1500 160 {lab=dp}
C {devices/lab_pin.sym} 1500 160 1 0 {name=l35 sig_type=std_logic lab=dp}
N 1500 250 1500 280 {lab=vl}
C {devices/lab_pin.sym} 1500 280 3 0 {name=l36 sig_type=std_logic lab=vl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 220 0 0 {name=cmn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 1620 190 1620 160 {lab=dn}
C {devices/lab_pin.sym} 1620 160 1 0 {name=l37 sig_type=std_logic lab=dn}
N 1620 250 1620 280 {lab=vl}
C {devices/lab_pin.sym} 1620 280 3 0 {name=l38 sig_type=std_logic lab=vl}
T {STAGE ONE} -60 400 0 0 0.6 0.6 {}
C {pair_p_m.sym} 100 500 0 0 {name=Xpair}
N 0 500 -30 500 {lab=g1}
C {devices/lab_pin.sym} -30 500 0 0 {name=l39 sig_type=std_logic lab=g1}
N 0 520 -30 520 {lab=g2}
C {devices/lab_pin.sym} -30 520 0 0 {name=l40 sig_type=std_logic lab=g2}
N 0 540 -30 540 {lab=dp}
C {devices/lab_pin.sym} -30 540 0 0 {name=l41 sig_type=std_logic lab=dp}
N 200 500 230 500 {lab=dn}
C {devices/lab_pin.sym} 230 500 0 1 {name=l42 sig_type=std_logic lab=dn}
N 200 520 230 520 {lab=s}
C {devices/lab_pin.sym} 230 520 0 1 {name=l43 sig_type=std_logic lab=s}
N 200 540 230 540 {lab=VDD}
C {devices/lab_pin.sym} 230 540 0 1 {name=l44 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 420 460 1 0 {name=l45 sig_type=std_logic lab=g1}
N 380 520 350 520 {lab=AZ}
C {devices/lab_pin.sym} 350 520 0 0 {name=l46 sig_type=std_logic lab=AZ}
N 420 550 420 580 {lab=dp}
C {devices/lab_pin.sym} 420 580 3 0 {name=l47 sig_type=std_logic lab=dp}
N 420 520 450 520 {lab=VSS}
C {devices/lab_pin.sym} 450 520 0 1 {name=l48 sig_type=std_logic lab=VSS}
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
C {devices/lab_pin.sym} 580 460 1 0 {name=l49 sig_type=std_logic lab=g2}
N 540 520 510 520 {lab=AZ}
C {devices/lab_pin.sym} 510 520 0 0 {name=l50 sig_type=std_logic lab=AZ}
N 580 550 580 580 {lab=dn}
C {devices/lab_pin.sym} 580 580 3 0 {name=l51 sig_type=std_logic lab=dn}
N 580 520 610 520 {lab=VSS}
C {devices/lab_pin.sym} 610 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 760 520 0 0 {name=rdiff
W=0.35
L=440
model=res_xhigh_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
N 760 550 760 580 {lab=dp}
C {devices/lab_pin.sym} 760 580 3 0 {name=l53 sig_type=std_logic lab=dp}
N 760 490 760 460 {lab=dn}
C {devices/lab_pin.sym} 760 460 1 0 {name=l54 sig_type=std_logic lab=dn}
N 740 520 710 520 {lab=VSS}
C {devices/lab_pin.sym} 710 520 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 740 0 0 {name=ldP1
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
N 20 740 -10 740 {lab=vl}
C {devices/lab_pin.sym} -10 740 0 0 {name=l56 sig_type=std_logic lab=vl}
N 60 710 60 680 {lab=dp}
N 60 770 60 800 {lab=VSS}
N 60 740 90 740 {lab=VSS}
N 90 740 90 800 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 170 740 0 0 {name=ldP2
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
N 150 740 120 740 {lab=vl}
C {devices/lab_pin.sym} 120 740 0 0 {name=l57 sig_type=std_logic lab=vl}
N 190 710 190 680 {lab=dp}
N 190 770 190 800 {lab=VSS}
N 190 740 220 740 {lab=VSS}
N 220 740 220 800 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 740 0 0 {name=ldP3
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
N 280 740 250 740 {lab=vl}
C {devices/lab_pin.sym} 250 740 0 0 {name=l58 sig_type=std_logic lab=vl}
N 320 710 320 680 {lab=dp}
N 320 770 320 800 {lab=VSS}
N 320 740 350 740 {lab=VSS}
N 350 740 350 800 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 740 0 0 {name=ldP4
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
N 410 740 380 740 {lab=vl}
C {devices/lab_pin.sym} 380 740 0 0 {name=l59 sig_type=std_logic lab=vl}
N 450 710 450 680 {lab=dp}
N 450 770 450 800 {lab=VSS}
N 450 740 480 740 {lab=VSS}
N 480 740 480 800 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 740 0 0 {name=ldP5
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
N 540 740 510 740 {lab=vl}
C {devices/lab_pin.sym} 510 740 0 0 {name=l60 sig_type=std_logic lab=vl}
N 580 710 580 680 {lab=dp}
N 580 770 580 800 {lab=VSS}
N 580 740 610 740 {lab=VSS}
N 610 740 610 800 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 690 740 0 0 {name=ldP6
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
N 670 740 640 740 {lab=vl}
C {devices/lab_pin.sym} 640 740 0 0 {name=l61 sig_type=std_logic lab=vl}
N 710 710 710 680 {lab=dp}
N 710 770 710 800 {lab=VSS}
N 710 740 740 740 {lab=VSS}
N 740 740 740 800 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 740 0 0 {name=ldP7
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
N 800 740 770 740 {lab=vl}
C {devices/lab_pin.sym} 770 740 0 0 {name=l62 sig_type=std_logic lab=vl}
N 840 710 840 680 {lab=dp}
N 840 770 840 800 {lab=VSS}
N 840 740 870 740 {lab=VSS}
N 870 740 870 800 {lab=VSS}
N 60 680 190 680 {lab=dp}
N 190 680 320 680 {lab=dp}
N 320 680 450 680 {lab=dp}
N 450 680 580 680 {lab=dp}
N 580 680 710 680 {lab=dp}
N 710 680 840 680 {lab=dp}
N 60 680 30 680 {lab=dp}
C {devices/lab_pin.sym} 30 680 0 0 {name=l63 sig_type=std_logic lab=dp}
N 60 800 90 800 {lab=VSS}
N 90 800 190 800 {lab=VSS}
N 190 800 220 800 {lab=VSS}
N 220 800 320 800 {lab=VSS}
N 320 800 350 800 {lab=VSS}
N 350 800 450 800 {lab=VSS}
N 450 800 480 800 {lab=VSS}
N 480 800 580 800 {lab=VSS}
N 580 800 610 800 {lab=VSS}
N 610 800 710 800 {lab=VSS}
N 710 800 740 800 {lab=VSS}
N 740 800 840 800 {lab=VSS}
N 840 800 870 800 {lab=VSS}
N 870 800 900 800 {lab=VSS}
C {devices/lab_pin.sym} 900 800 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 960 0 0 {name=ldN1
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
N 20 960 -10 960 {lab=vl}
C {devices/lab_pin.sym} -10 960 0 0 {name=l65 sig_type=std_logic lab=vl}
N 60 930 60 900 {lab=dn}
N 60 990 60 1020 {lab=VSS}
N 60 960 90 960 {lab=VSS}
N 90 960 90 1020 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 170 960 0 0 {name=ldN2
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
N 150 960 120 960 {lab=vl}
C {devices/lab_pin.sym} 120 960 0 0 {name=l66 sig_type=std_logic lab=vl}
N 190 930 190 900 {lab=dn}
N 190 990 190 1020 {lab=VSS}
N 190 960 220 960 {lab=VSS}
N 220 960 220 1020 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=ldN3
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
N 280 960 250 960 {lab=vl}
C {devices/lab_pin.sym} 250 960 0 0 {name=l67 sig_type=std_logic lab=vl}
N 320 930 320 900 {lab=dn}
N 320 990 320 1020 {lab=VSS}
N 320 960 350 960 {lab=VSS}
N 350 960 350 1020 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 960 0 0 {name=ldN4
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
N 410 960 380 960 {lab=vl}
C {devices/lab_pin.sym} 380 960 0 0 {name=l68 sig_type=std_logic lab=vl}
N 450 930 450 900 {lab=dn}
N 450 990 450 1020 {lab=VSS}
N 450 960 480 960 {lab=VSS}
N 480 960 480 1020 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 960 0 0 {name=ldN5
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
N 540 960 510 960 {lab=vl}
C {devices/lab_pin.sym} 510 960 0 0 {name=l69 sig_type=std_logic lab=vl}
N 580 930 580 900 {lab=dn}
N 580 990 580 1020 {lab=VSS}
N 580 960 610 960 {lab=VSS}
N 610 960 610 1020 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 690 960 0 0 {name=ldN6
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
N 670 960 640 960 {lab=vl}
C {devices/lab_pin.sym} 640 960 0 0 {name=l70 sig_type=std_logic lab=vl}
N 710 930 710 900 {lab=dn}
N 710 990 710 1020 {lab=VSS}
N 710 960 740 960 {lab=VSS}
N 740 960 740 1020 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 960 0 0 {name=ldN7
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
N 800 960 770 960 {lab=vl}
C {devices/lab_pin.sym} 770 960 0 0 {name=l71 sig_type=std_logic lab=vl}
N 840 930 840 900 {lab=dn}
N 840 990 840 1020 {lab=VSS}
N 840 960 870 960 {lab=VSS}
N 870 960 870 1020 {lab=VSS}
N 60 900 190 900 {lab=dn}
N 190 900 320 900 {lab=dn}
N 320 900 450 900 {lab=dn}
N 450 900 580 900 {lab=dn}
N 580 900 710 900 {lab=dn}
N 710 900 840 900 {lab=dn}
N 60 900 30 900 {lab=dn}
C {devices/lab_pin.sym} 30 900 0 0 {name=l72 sig_type=std_logic lab=dn}
N 60 1020 90 1020 {lab=VSS}
N 90 1020 190 1020 {lab=VSS}
N 190 1020 220 1020 {lab=VSS}
N 220 1020 320 1020 {lab=VSS}
N 320 1020 350 1020 {lab=VSS}
N 350 1020 450 1020 {lab=VSS}
N 450 1020 480 1020 {lab=VSS}
N 480 1020 580 1020 {lab=VSS}
N 580 1020 610 1020 {lab=VSS}
N 610 1020 710 1020 {lab=VSS}
N 710 1020 740 1020 {lab=VSS}
N 740 1020 840 1020 {lab=VSS}
N 840 1020 870 1020 {lab=VSS}
N 870 1020 900 1020 {lab=VSS}
C {devices/lab_pin.sym} 900 1020 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {STAGE TWO} 1160 400 0 0 0.6 0.6 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 520 0 0 {name=c2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 1240 490 1240 460 {lab=g3}
C {devices/lab_pin.sym} 1240 460 1 0 {name=l74 sig_type=std_logic lab=g3}
N 1240 550 1240 580 {lab=dp}
C {devices/lab_pin.sym} 1240 580 3 0 {name=l75 sig_type=std_logic lab=dp}
C {sky130_fd_pr/nfet_01v8.sym} 1400 540 0 0 {name=m3
W=0.42
L=2
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1420 510 1420 480 {lab=d3}
C {devices/lab_pin.sym} 1420 480 1 0 {name=l76 sig_type=std_logic lab=d3}
N 1380 540 1350 540 {lab=g3}
C {devices/lab_pin.sym} 1350 540 0 0 {name=l77 sig_type=std_logic lab=g3}
N 1420 570 1420 600 {lab=VSS}
C {devices/lab_pin.sym} 1420 600 3 0 {name=l78 sig_type=std_logic lab=VSS}
N 1420 540 1450 540 {lab=VSS}
C {devices/lab_pin.sym} 1450 540 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 540 0 0 {name=az2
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
N 1580 510 1580 480 {lab=g3}
C {devices/lab_pin.sym} 1580 480 1 0 {name=l80 sig_type=std_logic lab=g3}
N 1540 540 1510 540 {lab=AZ}
C {devices/lab_pin.sym} 1510 540 0 0 {name=l81 sig_type=std_logic lab=AZ}
N 1580 570 1580 600 {lab=d3}
C {devices/lab_pin.sym} 1580 600 3 0 {name=l82 sig_type=std_logic lab=d3}
N 1580 540 1610 540 {lab=VSS}
C {devices/lab_pin.sym} 1610 540 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {OUTPUT STAGE} 1160 700 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 820 0 0 {name=m4
W=0.42
L=1
nf=1
mult=1
ad=0 as=0 pd=0 ps=0
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
spiceprefix=X
model=nfet_01v8
}
N 1260 790 1260 760 {lab=n4}
C {devices/lab_pin.sym} 1260 760 1 0 {name=l84 sig_type=std_logic lab=n4}
N 1220 820 1190 820 {lab=d3}
C {devices/lab_pin.sym} 1190 820 0 0 {name=l85 sig_type=std_logic lab=d3}
N 1260 850 1260 880 {lab=VSS}
C {devices/lab_pin.sym} 1260 880 3 0 {name=l86 sig_type=std_logic lab=VSS}
N 1260 820 1290 820 {lab=VSS}
C {devices/lab_pin.sym} 1290 820 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 820 0 0 {name=outP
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
N 1460 790 1460 760 {lab=VDD}
C {devices/lab_pin.sym} 1460 760 1 0 {name=l88 sig_type=std_logic lab=VDD}
N 1460 820 1490 820 {lab=VDD}
C {devices/lab_pin.sym} 1490 820 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 980 0 0 {name=outN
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
N 1460 1010 1460 1040 {lab=VSS}
C {devices/lab_pin.sym} 1460 1040 3 0 {name=l90 sig_type=std_logic lab=VSS}
N 1460 980 1490 980 {lab=VSS}
C {devices/lab_pin.sym} 1490 980 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 1460 850 1460 900 {}
N 1460 900 1460 950 {}
N 1460 900 1520 900 {lab=OUT}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l92 sig_type=std_logic lab=OUT}
N 1420 820 1400 820 {}
N 1400 820 1400 900 {}
N 1400 900 1400 980 {}
N 1400 980 1420 980 {}
N 1400 900 1360 900 {lab=n4}
C {devices/lab_pin.sym} 1360 900 0 0 {name=l93 sig_type=std_logic lab=n4}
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
C {devices/lab_pin.sym} 80 1180 1 0 {name=l94 sig_type=std_logic lab=bin}
N 40 1240 10 1240 {lab=IBN}
C {devices/lab_pin.sym} 10 1240 0 0 {name=l95 sig_type=std_logic lab=IBN}
N 80 1270 80 1300 {lab=VSS}
C {devices/lab_pin.sym} 80 1300 3 0 {name=l96 sig_type=std_logic lab=VSS}
N 80 1240 110 1240 {lab=VSS}
C {devices/lab_pin.sym} 110 1240 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {mirror_cmp_p.sym} 360 1220 0 0 {name=Xmirror}
N 260 1220 230 1220 {lab=bin}
C {devices/lab_pin.sym} 230 1220 0 0 {name=l98 sig_type=std_logic lab=bin}
N 260 1240 230 1240 {lab=s}
C {devices/lab_pin.sym} 230 1240 0 0 {name=l99 sig_type=std_logic lab=s}
N 260 1260 230 1260 {lab=d3}
C {devices/lab_pin.sym} 230 1260 0 0 {name=l100 sig_type=std_logic lab=d3}
N 260 1280 230 1280 {lab=n4}
C {devices/lab_pin.sym} 230 1280 0 0 {name=l101 sig_type=std_logic lab=n4}
N 460 1220 490 1220 {lab=vbn}
C {devices/lab_pin.sym} 490 1220 0 1 {name=l102 sig_type=std_logic lab=vbn}
N 460 1240 490 1240 {lab=vcas}
C {devices/lab_pin.sym} 490 1240 0 1 {name=l103 sig_type=std_logic lab=vcas}
N 460 1260 490 1260 {lab=VDD}
C {devices/lab_pin.sym} 490 1260 0 1 {name=l104 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 680 1180 1 0 {name=l105 sig_type=std_logic lab=vbn}
N 640 1240 610 1240 {lab=vbn}
C {devices/lab_pin.sym} 610 1240 0 0 {name=l106 sig_type=std_logic lab=vbn}
N 680 1270 680 1300 {lab=VSS}
C {devices/lab_pin.sym} 680 1300 3 0 {name=l107 sig_type=std_logic lab=VSS}
N 680 1240 710 1240 {lab=VSS}
C {devices/lab_pin.sym} 710 1240 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1240 0 0 {name=vcn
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
N 860 1210 860 1180 {lab=vcas}
C {devices/lab_pin.sym} 860 1180 1 0 {name=l109 sig_type=std_logic lab=vcas}
N 820 1240 790 1240 {lab=vbn}
C {devices/lab_pin.sym} 790 1240 0 0 {name=l110 sig_type=std_logic lab=vbn}
N 860 1270 860 1300 {lab=VSS}
C {devices/lab_pin.sym} 860 1300 3 0 {name=l111 sig_type=std_logic lab=VSS}
N 860 1240 890 1240 {lab=VSS}
C {devices/lab_pin.sym} 890 1240 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1240 0 0 {name=vcs1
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
N 1040 1210 1040 1180 {lab=stack}
C {devices/lab_pin.sym} 1040 1180 1 0 {name=l113 sig_type=std_logic lab=stack}
N 1000 1240 970 1240 {lab=vcas}
C {devices/lab_pin.sym} 970 1240 0 0 {name=l114 sig_type=std_logic lab=vcas}
N 1040 1270 1040 1300 {lab=vcas}
C {devices/lab_pin.sym} 1040 1300 3 0 {name=l115 sig_type=std_logic lab=vcas}
N 1040 1240 1070 1240 {lab=VDD}
C {devices/lab_pin.sym} 1070 1240 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1240 0 0 {name=vcs2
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
N 1220 1210 1220 1180 {lab=stack}
C {devices/lab_pin.sym} 1220 1180 1 0 {name=l117 sig_type=std_logic lab=stack}
N 1180 1240 1150 1240 {lab=vcas}
C {devices/lab_pin.sym} 1150 1240 0 0 {name=l118 sig_type=std_logic lab=vcas}
N 1220 1270 1220 1300 {lab=vcas}
C {devices/lab_pin.sym} 1220 1300 3 0 {name=l119 sig_type=std_logic lab=vcas}
N 1220 1240 1250 1240 {lab=VDD}
C {devices/lab_pin.sym} 1250 1240 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1240 0 0 {name=vct1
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
N 1400 1210 1400 1180 {lab=mid}
C {devices/lab_pin.sym} 1400 1180 1 0 {name=l121 sig_type=std_logic lab=mid}
N 1360 1240 1330 1240 {lab=vcas}
C {devices/lab_pin.sym} 1330 1240 0 0 {name=l122 sig_type=std_logic lab=vcas}
N 1400 1270 1400 1300 {lab=stack}
C {devices/lab_pin.sym} 1400 1300 3 0 {name=l123 sig_type=std_logic lab=stack}
N 1400 1240 1430 1240 {lab=VDD}
C {devices/lab_pin.sym} 1430 1240 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1240 0 0 {name=vct2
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
N 1580 1210 1580 1180 {lab=VDD}
C {devices/lab_pin.sym} 1580 1180 1 0 {name=l125 sig_type=std_logic lab=VDD}
N 1540 1240 1510 1240 {lab=vcas}
C {devices/lab_pin.sym} 1510 1240 0 0 {name=l126 sig_type=std_logic lab=vcas}
N 1580 1270 1580 1300 {lab=mid}
C {devices/lab_pin.sym} 1580 1300 3 0 {name=l127 sig_type=std_logic lab=mid}
N 1580 1240 1610 1240 {lab=VDD}
C {devices/lab_pin.sym} 1610 1240 0 1 {name=l128 sig_type=std_logic lab=VDD}
