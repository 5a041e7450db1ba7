mirror copy error of mirror_n_m and mirror_p_m over the ramp's output range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_n_m.spice
.include ../build/spice/mirror_p_m.spice

.param vdd=1.8
.param input_current=0.4u

* SUPPLY
Vsupply vdd 0 {vdd}

* NFET MIRROR
Iinput_n vdd n_feed {input_current}
Vinput_n n_feed n_input 0
Xmirror_n n_input n_output n_cascode 0 mirror_n_m
Voutput_n n_output 0 0.725

* NFET CASCODE BIAS
* The four upper fingers copy CREF at the same current, so n_stack stands in for SREF.
* The triode device is sized to hold n_stack at 0.11 V to 0.18 V over the corners and
* crossings, which leaves MREF, MOUT and COUT saturated down to an output of 0.3 V.
Ibias_n vdd n_cascode {input_current}
Xcascode_n1 n_cascode n_cascode n_stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode_n2 n_cascode n_cascode n_stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode_n3 n_cascode n_cascode n_stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode_n4 n_cascode n_cascode n_stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xtriode_n n_stack n_cascode 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=2.5

* PFET MIRROR
Iinput_p p_feed 0 {input_current}
Vinput_p p_input p_feed 0
Xmirror_p p_input p_output p_cascode vdd mirror_p_m
Voutput_p p_output 0 0.575

* PFET CASCODE BIAS
* The same stack in pfets. The output climbs only to 1.15 V, so the cascodes have room,
* and a longer triode device gives MREF and MOUT 0.19 V to 0.29 V of source-drain voltage.
Ibias_p p_cascode 0 {input_current}
Xcascode_p1 p_cascode p_cascode p_stack vdd sky130_fd_pr__pfet_01v8 W=2.5 L=3
Xcascode_p2 p_cascode p_cascode p_stack vdd sky130_fd_pr__pfet_01v8 W=2.5 L=3
Xcascode_p3 p_cascode p_cascode p_stack vdd sky130_fd_pr__pfet_01v8 W=2.5 L=3
Xcascode_p4 p_cascode p_cascode p_stack vdd sky130_fd_pr__pfet_01v8 W=2.5 L=3
Xtriode_p p_stack p_cascode vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5

.control
set ratio = 1

* SIGNED ERRORS AT MID-SWEEP
* Signed figures sit at mid-sweep, because the worst point changes end with the mismatch's sign and would add the slope to the sigma.
op
let n_copy_error_signed_pct = 100 * (-i(voutput_n) / ($ratio * i(vinput_n)) - 1)
let p_copy_error_signed_pct = 100 * (i(voutput_p) / ($ratio * i(vinput_p)) - 1)
let n_cascode_bias = v(n_cascode)
let p_cascode_bias = v(p_cascode)
print n_copy_error_signed_pct p_copy_error_signed_pct
print n_cascode_bias p_cascode_bias

* NFET OUTPUT SWEEP
dc voutput_n 0.3 1.15 0.025
let n_copy_error_pct = vecmax(abs(100 * (-i(voutput_n) / ($ratio * i(vinput_n)) - 1)))
print n_copy_error_pct

* PFET OUTPUT SWEEP
dc voutput_p 0 1.15 0.025
let p_copy_error_pct = vecmax(abs(100 * (i(voutput_p) / ($ratio * i(vinput_p)) - 1)))
print p_copy_error_pct
.endc
.end
