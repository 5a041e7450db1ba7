Decision-level shift of the comparator under a 1 kHz supply ripple, full-scale input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_cmp_p.spice
.include ../build/spice/pair_p_m.spice
.include ../build/spice/caparray_m.spice
.include ../build/spice/comparator.spice

* SOLVER
.option klu

.param vdd=1.8
.param vin=1.05
.param ripple=50m
.param ripple_frequency=1k
.csparam supply_nominal=vdd
.csparam input_level=vin
.csparam ripple_amplitude=ripple

* TIMING
.param fclk=49.6e6
.param tclk={1/fclk}
.param taz=2.9u
.param slope={fclk*1.0/1024}

* CORNER SCALE
.param cap_scale={sw_cap_mim_ca/2e-15*((10e-6+sw_cap_mim_dw)/10.15e-6)**2}

* SUPPLIES
* The ripple is a true 1 kHz sine whose zero crossing falls on the sampling instant, so the
* 22 us from sampling to a full-scale decision see it at its steepest, rising or falling.
.param sampling={taz+tclk}
.param phase={-360*ripple_frequency*sampling}
Vsupply vdd 0 {vdd}
Vsteady vdd_steady 0 {vdd}
Vrising vdd_rising 0 sin({vdd} {ripple} {ripple_frequency} 0 0 {phase})
Vfalling vdd_falling 0 sin({vdd} {-ripple} {ripple_frequency} 0 0 {phase})

* CONTROL
Vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz+1n} 0)
Vsample sample 0 pwl(0 {vdd} {sampling} {vdd} {sampling+1n} 0)
Vreset reset 0 pwl(0 {vdd} {taz+2*tclk} {vdd} {taz+2*tclk+1n} 0)
Vin vin 0 {vin}
.model switch_reset sw vt={vdd/2} vh=0.01 ron=100 roff=1e12

* RAMP AND BIAS STAND-INS
* Every comparator has its own ramp and IBN stand-in on the steady supply, so that only the
* comparator sees the ripple.
Ireference_steady vdd ibn_steady {50n*cap_scale}
Xibn_steady ibn_steady ibn_steady 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
Iramp_steady vdd ramp_steady {slope*8.8p*cap_scale}
Cramp_steady ramp_steady 0 {8.4p*cap_scale}
Sreset_steady ramp_steady 0 reset 0 switch_reset

Ireference_rising vdd ibn_rising {50n*cap_scale}
Xibn_rising ibn_rising ibn_rising 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
Iramp_rising vdd ramp_rising {slope*8.8p*cap_scale}
Cramp_rising ramp_rising 0 {8.4p*cap_scale}
Sreset_rising ramp_rising 0 reset 0 switch_reset

Ireference_falling vdd ibn_falling {50n*cap_scale}
Xibn_falling ibn_falling ibn_falling 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
Iramp_falling vdd ramp_falling {slope*8.8p*cap_scale}
Cramp_falling ramp_falling 0 {8.4p*cap_scale}
Sreset_falling ramp_falling 0 reset 0 switch_reset

* COMPARATORS
Xsteady vdd_steady 0 vin ramp_steady az sample ibn_steady out_steady comparator
Xrising vdd_rising 0 vin ramp_rising az sample ibn_rising out_rising comparator
Xfalling vdd_falling 0 vin ramp_falling az sample ibn_falling out_falling comparator

.control
tran 2n 26.5u

* DECISION LEVELS
meas tran level_steady find v(ramp_steady) when v(out_steady)={vdd/2} rise=1
meas tran level_rising find v(ramp_rising) when v(out_rising)={vdd/2} rise=1
meas tran level_falling find v(ramp_falling) when v(out_falling)={vdd/2} rise=1
meas tran supply_rising find v(vdd_rising) when v(out_rising)={vdd/2} rise=1
meas tran supply_falling find v(vdd_falling) when v(out_falling)={vdd/2} rise=1

* FIGURES
let shifts = vector(2)
let shifts[0] = level_rising - level_steady
let shifts[1] = level_falling - level_steady
let input_db_1khz = 20*log10(ripple_amplitude/vecmax(abs(shifts)))
let decision_level_mv = (level_steady - input_level)*1e3
let shift_rising_mv = shifts[0]*1e3
let shift_falling_mv = shifts[1]*1e3
let supply_change_rising_mv = (supply_rising - supply_nominal)*1e3
let supply_change_falling_mv = (supply_falling - supply_nominal)*1e3
print input_db_1khz decision_level_mv shift_rising_mv shift_falling_mv
print supply_change_rising_mv supply_change_falling_mv
.endc
.end
