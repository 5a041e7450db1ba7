spread of the comparator's decision level under white input noise sized from benches/noise.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_cmp_p.spice
.include ../build/spice/pair_p_m.spice
.include ../build/spice/caparray_m.spice
.include ../build/spice/comparator.spice

.param vdd=1.8
.param vin=1.05

* INPUT NOISE
* White density in V/rtHz, conversion_uv over the square root of bandwidth_mhz from
* benches/noise.sp at tt. tests/test_noise_bench.py sets it from a fresh run.
.param density=272.6e-9
.param sample=10n
.param amplitude={density/sqrt(2*sample)}
* trrandom rather than trnoise, because ngspice 45 repeats only trrandom for a fixed seed.
.option seed=11

* TIMING
.param fclk=49.6e6
.param tclk={1/fclk}
.param taz=2.9u
.param slope={fclk*1.0/1024}

* DECISIONS
* After one auto-zero the ramp repeats a short climb through VIN at the conversion slope,
* each time after a fast return to 100 mV below. The climb starts 15 mV below VIN and runs
* 30 mV above it, past the decision level with its 0.2 us delay, then holds for 300 ns.
.param start={taz+2*tclk+50n}
.param low={vin-0.1}
.param below={vin-0.015}
.param above={vin+0.03}
.param climb={(above-below)/slope}
.param cycle={150n+100n+climb+300n}
.param warmup=5
.param decisions=150
.param stop={start+(warmup+decisions+0.5)*cycle}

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
Vin vin 0 {vin}

* RAMP STAND-IN
* A bench source held at VSS through the hand-over, then the repeated climb, with the noise
* source in series.
Vclean clean 0 pwl(0 0 {start-50n} 0 {start} {low} {start+150n} {low} {start+250n} {below}
+ {start+250n+climb} {above} {start+cycle} {low}) r={start}
Vnoise ramp clean dc 0 trrandom(2 {sample} 0 {amplitude} 0)

Xdut vdd_dut 0 vin ramp az sample ibn out comparator

Vtiming_half half 0 {vdd/2}
Vtiming_warmup warmup 0 {warmup}
Vtiming_decisions decisions 0 {decisions}
Vtiming_stop stop 0 {stop}

.control
op
let half = v(half)
let warmup = v(warmup)
let decisions = v(decisions)
let stop = v(stop)
set half = $&half
set warmup = $&warmup
set decisions = $&decisions
set stop = $&stop
tran 2n $stop

* DECISION LEVELS
* The clean ramp at each output edge, after the warm-up climbs.
let levels = vector($decisions)
let count = 0
while count < $decisions
  let edge_index = count + $warmup + 1
  meas tran edge when v(out)=$half rise=$&edge_index
  meas tran level find v(clean) at=$&edge
  let levels[count] = level
  let count = count + 1
end

* FIGURES
* The held nodes drift slowly over the run, so the spread is taken about a straight line.
let centred = vector($decisions) - ($decisions - 1)/2
let trend = mean(centred*levels)/mean(centred^2)
let residual = levels - mean(levels) - trend*centred
let decision_spread_uv = sqrt(mean(residual^2)*$decisions/($decisions - 2))*1e6
print decision_spread_uv
.endc
.end
