Decision delay of the comparator at the ramp's slope and against step overdrive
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

* STEPS
* Overdrive is taken as in a datasheet: the input steps from a fixed 100 LSB below VIN to the
* overdrive above the threshold that the same step finds by bisection, because auto-zero
* leaves the threshold a few LSB off VIN and that offset would swamp the small steps.
.param ramping=1
.param height=0
.param underdrive=100
.param dwell=2u
.param step_time={release+1u+dwell}
.param window=2.5u
.csparam step_time=step_time
.csparam step_stop={step_time+window}
.csparam half_supply={vdd/2}

* CORNER SCALE
.param cap_scale={sw_cap_mim_ca/2e-15*((10e-6+sw_cap_mim_dw)/10.15e-6)**2}

* SUPPLIES
Vsupply vdd 0 {vdd}
Vcomparator vdd_dut 0 {vdd}

* IBN STAND-IN
Ireference vdd ibn {50n*cap_scale}
Xibn_diode ibn ibn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4

* CONTROL
* RESET stays high in the step runs, so the ramp stand-in holds VSS under the step source.
Vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz+1n} 0)
Vsample sample 0 pwl(0 {vdd} {taz+tclk} {vdd} {taz+tclk+1n} 0)
Vreset reset 0 pwl(0 {vdd} {release} {vdd} {release+1n} {vdd*(1-ramping)})
Vin vin 0 {vin}

* RAMP STAND-IN
Iramp vdd ramp_current {ramping*slope*8.8p*cap_scale}
Cramp ramp_current 0 {8.4p*cap_scale}
Sreset ramp_current 0 reset 0 switch_reset
.model switch_reset sw vt={vdd/2} vh=0.01 ron=100 roff=1e12

* STEP STIMULUS
.param step_low={(1-ramping)*(vin-underdrive*lsb)}
.param step_high={(1-ramping)*(vin+height*lsb)}
Vstep ramp ramp_current pwl(0 0 {release} 0 {release+1u} {step_low} {step_time} {step_low} {step_time+1n} {step_high})

Xdut vdd_dut 0 vin ramp az sample ibn out comparator

.control
* RAMP AT ITS SLOPE
tran 4n 16u
meas tran decision when v(out)={vdd/2} rise=1
meas tran crossing when v(ramp)={vin} rise=1
let td_ns = (decision - crossing)*1e9
print td_ns

* STEP THRESHOLD
* The lowest step level, in LSB above VIN, that decides within the window. Control variables
* carry the bracket, because every tran leaves the vectors behind in its own plot.
alterparam ramping=0
set below = -30
set above = 10
repeat 10
  let middle = ($below + $above)/2
  set middle = "$&middle"
  alterparam height = $middle
  reset
  tran 4n $&step_stop
  meas tran top max v(out) from=$&step_time to=$&step_stop
  if top gt half_supply
    set above = $middle
  else
    set below = $middle
  end
end

* OVERDRIVE TABLE
* Printed only when the threshold lies inside the bisection's bracket
let inside = ($above lt 10) and ($below gt -30)
if inside
  let threshold_lsb = $above
  print threshold_lsb
  set names = ( td_overdrive_0p5_ns td_overdrive_1_ns td_overdrive_2_ns td_overdrive_5_ns td_overdrive_10_ns td_overdrive_20_ns td_overdrive_50_ns td_overdrive_100_ns )
  set index = 1
  foreach overdrive 0.5 1 2 5 10 20 50 100
    let level = $above + $overdrive
    alterparam height = $&level
    reset
    tran 4n $&step_stop
    meas tran edge when v(out)={vdd/2} rise=1
    let delay = (edge - step_time - 0.5n)*1e9
    echo $names[$index] = $&delay
    let next = $index + 1
    set index = "$&next"
  end
end
.endc
.end
