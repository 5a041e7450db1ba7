mirror copy error of mirror_n_m and mirror_p_m, output at mid-supply
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_n_m.spice
.include ../build/spice/mirror_p_m.spice

.param vdd=1.8
.param input_current=1u

* SUPPLY
Vsupply vdd 0 {vdd}

* NFET MIRROR
Iinput_n vdd n_feed {input_current}
Vinput_n n_feed n_input 0
Xmirror_n n_input n_output n_cascode 0 mirror_n_m
Voutput_n n_output 0 {vdd/2}

* NFET CASCODE BIAS
* The four upper fingers copy CREF, so SREF settles where n_stack does. The long
* device under them is in triode with its gate on VCAS and holds n_stack at 0.22 V
* to 0.25 V over the corners, which keeps MREF and CREF both saturated.
Ibias_n vdd n_cascode {input_current}
Xcascode_n1 n_cascode n_cascode n_stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode_n2 n_cascode n_cascode n_stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode_n3 n_cascode n_cascode n_stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xcascode_n4 n_cascode n_cascode n_stack 0 sky130_fd_pr__nfet_01v8 W=2.5 L=3
Xtriode_n n_stack n_cascode 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4

* PFET MIRROR
Iinput_p p_feed 0 {input_current}
Vinput_p p_input p_feed 0
Xmirror_p p_input p_output p_cascode vdd mirror_p_m
Voutput_p p_output 0 {vdd/2}

* PFET CASCODE BIAS
* The complement of the nfet stack, with a shorter triode device for the weaker
* pfet. At ss the bias still sits about 0.2 V above ground.
Ibias_p p_cascode 0 {input_current}
Xcascode_p1 p_cascode p_cascode p_stack vdd sky130_fd_pr__pfet_01v8 W=2.5 L=3
Xcascode_p2 p_cascode p_cascode p_stack vdd sky130_fd_pr__pfet_01v8 W=2.5 L=3
Xcascode_p3 p_cascode p_cascode p_stack vdd sky130_fd_pr__pfet_01v8 W=2.5 L=3
Xcascode_p4 p_cascode p_cascode p_stack vdd sky130_fd_pr__pfet_01v8 W=2.5 L=3
Xtriode_p p_stack p_cascode vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2

.control
op

* FIGURES
let ratio = 1
let n_copy_error_signed_pct = 100 * (-i(voutput_n) / (ratio * i(vinput_n)) - 1)
let n_copy_error_pct = abs(n_copy_error_signed_pct)
let p_copy_error_pct = abs(100 * (i(voutput_p) / (ratio * i(vinput_p)) - 1))
let n_cascode_bias = v(n_cascode)
let p_cascode_bias = v(p_cascode)
print n_copy_error_pct p_copy_error_pct n_copy_error_signed_pct
print n_cascode_bias p_cascode_bias
.endc
.end
