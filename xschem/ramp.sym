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
L 4 -80 320 80 320 {}
L 4 -80 -20 -80 320 {}
L 4 80 -20 80 320 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RESET dir=in}
L 4 -100 40 -80 40 {}
T {RESET} -75 35 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM12 dir=in}
L 4 -100 60 -80 60 {}
T {TRIM12} -75 55 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM11 dir=in}
L 4 -100 80 -80 80 {}
T {TRIM11} -75 75 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM10 dir=in}
L 4 -100 100 -80 100 {}
T {TRIM10} -75 95 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM9 dir=in}
L 4 -100 120 -80 120 {}
T {TRIM9} -75 115 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=TRIM8 dir=in}
L 4 -100 140 -80 140 {}
T {TRIM8} -75 135 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=TRIM7 dir=in}
L 4 -100 160 -80 160 {}
T {TRIM7} -75 155 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=TRIM6 dir=in}
L 4 -100 180 -80 180 {}
T {TRIM6} -75 175 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=TRIM5 dir=in}
L 4 -100 200 -80 200 {}
T {TRIM5} -75 195 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=TRIM4 dir=in}
L 4 -100 220 -80 220 {}
T {TRIM4} -75 215 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=TRIM3 dir=in}
L 4 -100 240 -80 240 {}
T {TRIM3} -75 235 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=TRIM2 dir=in}
L 4 -100 260 -80 260 {}
T {TRIM2} -75 255 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=TRIM1 dir=in}
L 4 -100 280 -80 280 {}
T {TRIM1} -75 275 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=TRIM0 dir=in}
L 4 -100 300 -80 300 {}
T {TRIM0} -75 295 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=RAMP dir=out}
L 4 100 0 80 0 {}
T {RAMP} 75 -5 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=IBN dir=out}
L 4 100 20 80 20 {}
T {IBN} 75 15 0 1 0.2 0.2 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 325 0 0 0.2 0.2 {}
