v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VIN dir=in}
L 4 -100 40 -80 40 {}
T {VIN} -75 35 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=RAMP dir=in}
L 4 -100 60 -80 60 {}
T {RAMP} -75 55 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=AZ dir=in}
L 4 -100 80 -80 80 {}
T {AZ} -75 75 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SAMPLE dir=in}
L 4 -100 100 -80 100 {}
T {SAMPLE} -75 95 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=IBN dir=in}
L 4 -100 120 -80 120 {}
T {IBN} -75 115 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 4 100 0 80 0 {}
T {OUT} 75 -5 0 1 0.2 0.2 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 145 0 0 0.2 0.2 {}
