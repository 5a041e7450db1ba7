column offset after auto-zero, the decision level at mid-scale in a short frame
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_cmp_p.spice
.include ../build/spice/pair_p_m.spice
.include ../build/spice/caparray_m.spice
.include ../build/spice/comparator.spice

.param vdd=1.8
.param vin=0.55
.param lsb={1.0/1024}

* TIMING
.param fclk=49.6e6
.param tclk={1/fclk}
.param taz=2.9u
.param slope={fclk*1.0/1024}
.param release={taz+2*tclk}

* RAMP START
* A ramp 4 times as fast up to 0.15 V below VIN keeps each sample's decision level within 0.05 LSB rms of a full frame's.
.param fast=4
.param knee={vin-0.15}
.param knee_time={release+knee/(fast*slope)}

* TYPICAL DELAY
* The nominal column's decision delay in this bench at tt times the slope is removed as a
* constant, so the figure is the deviation of the decision level from the typical column.
.param delay_typical=177.2n

* CORNER SCALE
.param cap_scale={sw_cap_mim_ca/2e-15*((10e-6+sw_cap_mim_dw)/10.15e-6)**2}

* SUPPLIES
Vsupply vdd 0 {vdd}
Vcomparator vdd_dut 0 {vdd}

* IBN STAND-IN
Ireference vdd ibn {50n*cap_scale}
Xibn_diode ibn ibn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4

* CONTROL
Vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz+1n} 0)
Vsample sample 0 pwl(0 {vdd} {taz+tclk} {vdd} {taz+tclk+1n} 0)
Vreset reset 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
Vin vin 0 {vin}

* RAMP STAND-IN
* The frame bench's ramp current and capacitance, held at VSS by an ideal switch.
Iramp vdd ramp pwl(0 {fast*slope*8.8p*cap_scale} {knee_time} {fast*slope*8.8p*cap_scale}
+ {knee_time+1n} {slope*8.8p*cap_scale})
Cramp ramp 0 {8.4p*cap_scale}
Sreset ramp 0 reset 0 switch_reset
.model switch_reset sw vt={vdd/2} vh=0.01 ron=100 roff=1e12

Xdut vdd_dut 0 vin ramp az sample ibn out comparator

* ANALYSIS
* A 4 ns step reads every probed sample within 0.02 LSB of a 1 ns step.
.option reltol=1e-4
.tran 4n {knee_time+(vin-knee)/slope+0.5u} 0 4n

* FIGURES
.meas tran decision_level find v(ramp) when v(out)={vdd/2} rise=1 td={release}
.meas tran column_lsb param='(decision_level-vin-delay_typical*slope)/lsb'
.end
