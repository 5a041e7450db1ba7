Kickback of deciding comparators onto a current-driven ramp, one column and two together
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_cmp_p.spice
.include ../build/spice/pair_p_m.spice
.include ../build/spice/caparray_m.spice
.include ../build/spice/comparator.spice

* SOLVER
.option klu

.param vdd=1.8
.param vin=0.55
.param vin_quiet=0.85
.param lsb={1.0/1024}
.csparam lsb=lsb

* TIMING
.param fclk=49.6e6
.param tclk={1/fclk}
.param taz=2.9u
.param slope={fclk*1.0/1024}

* CORNER SCALE
.param cap_scale={sw_cap_mim_ca/2e-15*((10e-6+sw_cap_mim_dw)/10.15e-6)**2}

* SUPPLIES
Vsupply vdd 0 {vdd}
Vcomparator vdd_dut 0 {vdd}

* CONTROL
Vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz+1n} 0)
Vsample sample 0 pwl(0 {vdd} {taz+tclk} {vdd} {taz+tclk+1n} 0)
Vreset reset 0 pwl(0 {vdd} {taz+2*tclk} {vdd} {taz+2*tclk+1n} 0)
Vin vin 0 {vin}
Vin_quiet vin_quiet 0 {vin_quiet}
.model switch_reset sw vt={vdd/2} vh=0.01 ron=100 roff=1e12

* RAMP STAND-INS
* Each ramp is a current into 8.8 pF, less 0.4 pF for every column on it, held at VSS by an
* ideal switch until RESET falls. Every ramp has its own IBN stand-in, so that a decision
* reaches the other ramps through nothing but the ideal supplies.
Ireference_deciding vdd ibn_deciding {50n*cap_scale}
Xibn_deciding ibn_deciding ibn_deciding 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
Iramp_deciding vdd ramp_deciding {slope*8.8p*cap_scale}
Cramp_deciding ramp_deciding 0 {8.4p*cap_scale}
Sreset_deciding ramp_deciding 0 reset 0 switch_reset

Ireference_quiet vdd ibn_quiet {50n*cap_scale}
Xibn_quiet ibn_quiet ibn_quiet 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
Iramp_quiet vdd ramp_quiet {slope*8.8p*cap_scale}
Cramp_quiet ramp_quiet 0 {8.4p*cap_scale}
Sreset_quiet ramp_quiet 0 reset 0 switch_reset

Ireference_pair vdd ibn_pair {100n*cap_scale}
Xibn_pair1 ibn_pair ibn_pair 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
Xibn_pair2 ibn_pair ibn_pair 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
Iramp_pair vdd ramp_pair {slope*8.8p*cap_scale}
Cramp_pair ramp_pair 0 {8.0p*cap_scale}
Sreset_pair ramp_pair 0 reset 0 switch_reset

* COLUMNS
* The quiet column decides 6 us later and gives the reference trajectory of a loaded ramp.
Xdeciding vdd_dut 0 vin ramp_deciding az sample ibn_deciding out_deciding comparator
Xquiet vdd_dut 0 vin_quiet ramp_quiet az sample ibn_quiet out_quiet comparator
Xpair1 vdd_dut 0 vin ramp_pair az sample ibn_pair out_pair1 comparator
Xpair2 vdd_dut 0 vin ramp_pair az sample ibn_pair out_pair2 comparator

.control
tran 8n 16u

* ONE COLUMN
* The ramp's excursion is taken against its own trend from 400 ns to 200 ns before the
* output edge, because stage 1 moves the ramp slowly through the whole frame as well.
meas tran edge when v(out_deciding)={vdd/2} rise=1
let difference = v(ramp_deciding) - v(ramp_quiet)
let trend_start = edge - 400n
let trend_end = edge - 200n
let window_end = edge + 300n
meas tran early find difference at=$&trend_start
meas tran late find difference at=$&trend_end
let trend = late + (late - early)/200n*(time - trend_end)
let excursion = difference - trend
meas tran rise_most max excursion from=$&trend_end to=$&window_end
meas tran fall_most min excursion from=$&trend_end to=$&window_end
meas tran settled find excursion at=$&window_end
let extremes = vector(2)
let extremes[0] = rise_most
let extremes[1] = fall_most
let lsb_per_column = vecmax(abs(extremes))/lsb
let settled_lsb_per_column = settled/lsb

* TWO COLUMNS
meas tran edge_pair when v(out_pair1)={vdd/2} rise=1
let difference_pair = v(ramp_pair) - v(ramp_quiet)
let trend_start = edge_pair - 400n
let trend_end = edge_pair - 200n
let window_end = edge_pair + 300n
meas tran early_pair find difference_pair at=$&trend_start
meas tran late_pair find difference_pair at=$&trend_end
let trend_pair = late_pair + (late_pair - early_pair)/200n*(time - trend_end)
let excursion_pair = difference_pair - trend_pair
meas tran rise_most_pair max excursion_pair from=$&trend_end to=$&window_end
meas tran fall_most_pair min excursion_pair from=$&trend_end to=$&window_end
let extremes_pair = vector(2)
let extremes_pair[0] = rise_most_pair
let extremes_pair[1] = fall_most_pair
let two_columns_lsb = vecmax(abs(extremes_pair))/lsb

print lsb_per_column settled_lsb_per_column two_columns_lsb
.endc
.end
