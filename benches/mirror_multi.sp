copy error of every output of mirror_multi_n_m over the ramp's output range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_multi_n_m.spice

.param vdd=1.8
.param input_current=0.4u

* SUPPLY
Vsupply vdd 0 {vdd}

* MIRROR
* Reference 4 units, outputs 4, 2 and 1 units, so the outputs copy 1, 1/2 and 1/4.
Iinput vdd feed {input_current}
Vinput feed input 0
Xmirror input out1 out2 out3 cascode 0 mirror_multi_n_m
Voutput1 out1 0 0.725
Vsense2 out2 copy2 0
Efollow2 copy2 0 out1 0 1
Vsense3 out3 copy3 0
Efollow3 copy3 0 out1 0 1

* CASCODE BIAS
* Eight replica fingers carry the input current, the density of the eight CREF fingers, so
* the stack node stands in for SREF. The triode device holds it near 0.15 V.
Ibias vdd cascode {input_current}
Xcascode1 cascode cascode stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode2 cascode cascode stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode3 cascode cascode stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode4 cascode cascode stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode5 cascode cascode stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode6 cascode cascode stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode7 cascode cascode stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode8 cascode cascode stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xtriode stack cascode 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=2.5

.control
* OUTPUT SWEEP
dc voutput1 0.3 1.15 0.025
let out1_copy_error_pct = vecmax(abs(100 * (-i(voutput1) / (1.0 * i(vinput)) - 1)))
let out2_copy_error_pct = vecmax(abs(100 * (-i(vsense2) / (0.5 * i(vinput)) - 1)))
let out3_copy_error_pct = vecmax(abs(100 * (-i(vsense3) / (0.25 * i(vinput)) - 1)))
print out1_copy_error_pct out2_copy_error_pct out3_copy_error_pct
.endc
.end
