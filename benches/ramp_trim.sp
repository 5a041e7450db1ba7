ramp generator slope at one trim code, with a stand-in for the columns on RAMP and IBN
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_ramp_p.spice
.include ../build/spice/mirror_fine_p.spice
.include ../build/spice/mirror_p_m.spice
.include ../build/spice/caparray_l.spice
.include ../build/spice/ring_dnw_reset.spice
.include ../build/spice/ramp.spice

* SOLVER
.option klu

.param vdd=1.8
.param coarse=64
.param fine=0
.param treset=3u

* CORNER SCALE
* The columns' load is MiM, so it follows the corner's capacitance of a 10 um unit.
.param cap_scale={sw_cap_mim_ca/2e-15*((10e-6+sw_cap_mim_dw)/10.15e-6)**2}

* SUPPLIES
Vsupply vdd 0 {vdd}

* TRIM STAND-IN
* One source a bit, coarse on TRIM12..TRIM6 and fine on TRIM5..TRIM0, least significant last
Vtrim12 trim12 0 {vdd*(floor(coarse/64)-2*floor(coarse/128))}
Vtrim11 trim11 0 {vdd*(floor(coarse/32)-2*floor(coarse/64))}
Vtrim10 trim10 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
Vtrim9 trim9 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
Vtrim8 trim8 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
Vtrim7 trim7 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
Vtrim6 trim6 0 {vdd*(coarse-2*floor(coarse/2))}
Vtrim5 trim5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
Vtrim4 trim4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
Vtrim3 trim3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
Vtrim2 trim2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
Vtrim1 trim1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
Vtrim0 trim0 0 {vdd*(fine-2*floor(fine/2))}

* CONTROL
Vreset reset 0 pwl(0 {vdd} {treset} {vdd} {treset+1n} 0)

* COLUMN STAND-IN
* The 17 columns' share of the ramp capacitance beside the generator's own 2.1 pF array, and
* their bias nfets (W 1, L 4) on IBN with their drains held at VDD.
Ccolumns ramp 0 {6.7p*cap_scale}
Xcolumn_bias vdd ibn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=17

Xdut vdd 0 reset trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ ramp ibn ramp

.control
* BIAS BEFORE THE RAMP
save @m.xdut.xib1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xib2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xib3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xib4.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xib5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xib6.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xib7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xib8.msky130_fd_pr__nfet_01v8[id]
+ all
op
let diode = @m.xdut.xib1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xib2.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xib3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xib4.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xib5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xib6.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xib7.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xib8.msky130_fd_pr__nfet_01v8[id]
let trimmed_na = diode*1e9
print trimmed_na

* SLOPE
tran 2u 100u
meas tran start when v(ramp)=0.2 rise=1
meas tran stop when v(ramp)=0.9 rise=1
let slope_v_per_us = 0.7/((stop - start)*1e6)
print slope_v_per_us
.endc
.end
