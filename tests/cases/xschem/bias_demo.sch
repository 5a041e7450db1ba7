v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 100 -400 40 -400 {lab=REF}
N 40 -400 40 -300 {lab=REF}
N 40 -300 100 -300 {lab=REF}
N 100 -300 100 -270 {lab=REF}
C {mirror_multi_p_m.sym} 200 -400 0 0 {name=x1}
C {pair_p_m.sym} 600 -400 0 0 {name=x2}
C {sky130_fd_pr/nfet_01v8.sym} 80 -240 0 0 {name=M1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l1 lab=REF}
C {devices/lab_pin.sym} 100 -380 0 0 {name=l2 lab=TAIL}
C {devices/opin.sym} 100 -360 0 1 {name=p1 lab=BIAS2}
C {devices/opin.sym} 300 -400 0 0 {name=p2 lab=BIAS3}
C {devices/ipin.sym} 300 -380 0 1 {name=p3 lab=VCASP}
C {devices/iopin.sym} 300 -360 0 0 {name=p4 lab=VDD}
C {devices/ipin.sym} 500 -400 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} 500 -380 0 0 {name=p6 lab=INN}
C {devices/opin.sym} 500 -360 0 1 {name=p7 lab=DP}
C {devices/opin.sym} 700 -400 0 0 {name=p8 lab=DN}
C {devices/lab_pin.sym} 700 -380 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 700 -360 0 1 {name=l4 lab=VDD}
C {devices/ipin.sym} 60 -240 0 0 {name=p9 lab=VBN}
C {devices/iopin.sym} 100 -210 0 0 {name=p10 lab=VSS}
C {devices/lab_pin.sym} 100 -240 0 1 {name=l5 lab=VSS}
