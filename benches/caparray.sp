capacitance of each half of caparray_m and the ratio error between them
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/caparray_m.spice

* ARRAYS
* Each copy has one port driven with 1 V of AC and its other ports and the substrate at AC ground.
* The driven source then carries j*w*C of all that its node sees, wiring to VSS and substrate included.
Vheld held 0 dc {vdd/2}
Vtopa topa 0 dc {vdd/2} ac 1
Vtopb topb 0 dc {vdd/2} ac 1
Vbottom bottom 0 dc {vdd/2} ac 1
Xtopa topa held held 0 caparray_m
Xtopb held topb held 0 caparray_m
Xbottom held held bottom 0 caparray_m

.control
ac lin 1 1meg 1meg

* FIGURES
let omega = 2 * pi * real(frequency)
let c_topa_ff = 1e15 * imag(-i(vtopa)) / omega
let c_topb_ff = 1e15 * imag(-i(vtopb)) / omega
let c_bot_ff = 1e15 * imag(-i(vbottom)) / omega
let ratio_error_pct = 100 * abs(c_topa_ff / c_topb_ff - 1)
print c_topa_ff c_topb_ff c_bot_ff ratio_error_pct
.endc
.end
