v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 700 80 700 {}
L 4 -80 -20 -80 700 {}
L 4 80 -20 80 700 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RESET dir=in}
L 4 -100 40 -80 40 {}
T {RESET} -75 35 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=AZ dir=in}
L 4 -100 60 -80 60 {}
T {AZ} -75 55 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SAMPLE dir=in}
L 4 -100 80 -80 80 {}
T {SAMPLE} -75 75 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM12 dir=in}
L 4 -100 100 -80 100 {}
T {TRIM12} -75 95 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM11 dir=in}
L 4 -100 120 -80 120 {}
T {TRIM11} -75 115 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=TRIM10 dir=in}
L 4 -100 140 -80 140 {}
T {TRIM10} -75 135 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=TRIM9 dir=in}
L 4 -100 160 -80 160 {}
T {TRIM9} -75 155 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=TRIM8 dir=in}
L 4 -100 180 -80 180 {}
T {TRIM8} -75 175 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=TRIM7 dir=in}
L 4 -100 200 -80 200 {}
T {TRIM7} -75 195 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=TRIM6 dir=in}
L 4 -100 220 -80 220 {}
T {TRIM6} -75 215 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=TRIM5 dir=in}
L 4 -100 240 -80 240 {}
T {TRIM5} -75 235 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=TRIM4 dir=in}
L 4 -100 260 -80 260 {}
T {TRIM4} -75 255 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=TRIM3 dir=in}
L 4 -100 280 -80 280 {}
T {TRIM3} -75 275 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=TRIM2 dir=in}
L 4 -100 300 -80 300 {}
T {TRIM2} -75 295 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=TRIM1 dir=in}
L 4 -100 320 -80 320 {}
T {TRIM1} -75 315 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=TRIM0 dir=in}
L 4 -100 340 -80 340 {}
T {TRIM0} -75 335 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=VREF dir=in}
L 4 -100 360 -80 360 {}
T {VREF} -75 355 0 0 0.2 0.2 {}
B 5 -102.5 377.5 -97.5 382.5 {name=VIN1 dir=in}
L 4 -100 380 -80 380 {}
T {VIN1} -75 375 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=VIN2 dir=in}
L 4 -100 400 -80 400 {}
T {VIN2} -75 395 0 0 0.2 0.2 {}
B 5 -102.5 417.5 -97.5 422.5 {name=VIN3 dir=in}
L 4 -100 420 -80 420 {}
T {VIN3} -75 415 0 0 0.2 0.2 {}
B 5 -102.5 437.5 -97.5 442.5 {name=VIN4 dir=in}
L 4 -100 440 -80 440 {}
T {VIN4} -75 435 0 0 0.2 0.2 {}
B 5 -102.5 457.5 -97.5 462.5 {name=VIN5 dir=in}
L 4 -100 460 -80 460 {}
T {VIN5} -75 455 0 0 0.2 0.2 {}
B 5 -102.5 477.5 -97.5 482.5 {name=VIN6 dir=in}
L 4 -100 480 -80 480 {}
T {VIN6} -75 475 0 0 0.2 0.2 {}
B 5 -102.5 497.5 -97.5 502.5 {name=VIN7 dir=in}
L 4 -100 500 -80 500 {}
T {VIN7} -75 495 0 0 0.2 0.2 {}
B 5 -102.5 517.5 -97.5 522.5 {name=VIN8 dir=in}
L 4 -100 520 -80 520 {}
T {VIN8} -75 515 0 0 0.2 0.2 {}
B 5 -102.5 537.5 -97.5 542.5 {name=VIN9 dir=in}
L 4 -100 540 -80 540 {}
T {VIN9} -75 535 0 0 0.2 0.2 {}
B 5 -102.5 557.5 -97.5 562.5 {name=VIN10 dir=in}
L 4 -100 560 -80 560 {}
T {VIN10} -75 555 0 0 0.2 0.2 {}
B 5 -102.5 577.5 -97.5 582.5 {name=VIN11 dir=in}
L 4 -100 580 -80 580 {}
T {VIN11} -75 575 0 0 0.2 0.2 {}
B 5 -102.5 597.5 -97.5 602.5 {name=VIN12 dir=in}
L 4 -100 600 -80 600 {}
T {VIN12} -75 595 0 0 0.2 0.2 {}
B 5 -102.5 617.5 -97.5 622.5 {name=VIN13 dir=in}
L 4 -100 620 -80 620 {}
T {VIN13} -75 615 0 0 0.2 0.2 {}
B 5 -102.5 637.5 -97.5 642.5 {name=VIN14 dir=in}
L 4 -100 640 -80 640 {}
T {VIN14} -75 635 0 0 0.2 0.2 {}
B 5 -102.5 657.5 -97.5 662.5 {name=VIN15 dir=in}
L 4 -100 660 -80 660 {}
T {VIN15} -75 655 0 0 0.2 0.2 {}
B 5 -102.5 677.5 -97.5 682.5 {name=VIN16 dir=in}
L 4 -100 680 -80 680 {}
T {VIN16} -75 675 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=RAMP dir=out}
L 4 100 0 80 0 {}
T {RAMP} 75 -5 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=IBN dir=out}
L 4 100 20 80 20 {}
T {IBN} 75 15 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=OUTREF dir=out}
L 4 100 40 80 40 {}
T {OUTREF} 75 35 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=OUT1 dir=out}
L 4 100 60 80 60 {}
T {OUT1} 75 55 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=OUT2 dir=out}
L 4 100 80 80 80 {}
T {OUT2} 75 75 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=OUT3 dir=out}
L 4 100 100 80 100 {}
T {OUT3} 75 95 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=OUT4 dir=out}
L 4 100 120 80 120 {}
T {OUT4} 75 115 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=OUT5 dir=out}
L 4 100 140 80 140 {}
T {OUT5} 75 135 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=OUT6 dir=out}
L 4 100 160 80 160 {}
T {OUT6} 75 155 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=OUT7 dir=out}
L 4 100 180 80 180 {}
T {OUT7} 75 175 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=OUT8 dir=out}
L 4 100 200 80 200 {}
T {OUT8} 75 195 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=OUT9 dir=out}
L 4 100 220 80 220 {}
T {OUT9} 75 215 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=OUT10 dir=out}
L 4 100 240 80 240 {}
T {OUT10} 75 235 0 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=OUT11 dir=out}
L 4 100 260 80 260 {}
T {OUT11} 75 255 0 1 0.2 0.2 {}
B 5 97.5 277.5 102.5 282.5 {name=OUT12 dir=out}
L 4 100 280 80 280 {}
T {OUT12} 75 275 0 1 0.2 0.2 {}
B 5 97.5 297.5 102.5 302.5 {name=OUT13 dir=out}
L 4 100 300 80 300 {}
T {OUT13} 75 295 0 1 0.2 0.2 {}
B 5 97.5 317.5 102.5 322.5 {name=OUT14 dir=out}
L 4 100 320 80 320 {}
T {OUT14} 75 315 0 1 0.2 0.2 {}
B 5 97.5 337.5 102.5 342.5 {name=OUT15 dir=out}
L 4 100 340 80 340 {}
T {OUT15} 75 335 0 1 0.2 0.2 {}
B 5 97.5 357.5 102.5 362.5 {name=OUT16 dir=out}
L 4 100 360 80 360 {}
T {OUT16} 75 355 0 1 0.2 0.2 {}
T {@symname} -40 705 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
