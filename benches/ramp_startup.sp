start-up of the ramp generator's reference, after the supply rises and from a forced zero-current state
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_ramp_p.spice
.include ../build/spice/mirror_fine_p.spice
.include ../build/spice/mirror_p_m.spice
.include ../build/spice/caparray_l.spice
.include ../build/spice/ring_dnw_reset.spice
.include ../build/spice/ramp.spice

.param vdd=1.8

* ACCURACY
* At the default reltol of 1e-3 the forced run at ff pulls st 37 mV below VSS and lets m1 drift
* 2 % after the release, so it read the whole window; at 1e-4 the default and KLU solvers both
* read 33.3 us there.
.option reltol=1e-4

* PHASES
* The first run holds the loop off at a steady supply, releases it at t_release and then
* kicks it. The second run (steady=0) lets the supply rise for 10 ms and leaves the switches
* and the kick out. Each phase has 200 us to settle.
.param steady=1
.param t_rise=10m
.param t_release=50u
.param t_kick={t_release+200u}
.csparam t_rise={t_rise}
.csparam t_release={t_release}
.csparam t_kick={t_kick}

* SUPPLY
Vsupply vdd 0 pwl(0 {vdd*steady} {t_rise} {vdd})
Ehigh high 0 vdd 0 1

* TRIM CODE
* Coarse 42 (0101010 on TRIM12 to TRIM6) and fine 28 (011100 on TRIM5 to TRIM0), with the
* ramp held in reset.
Xr vdd 0 high 0 high 0 high 0 high 0 0 high high high 0 0 ramp ibn ramp

* COLUMN STAND-INS
Vcolumns column_drain 0 {vdd}
Xcolumns column_drain ibn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=17

* FORCED ZERO
* A bench switch pair holds vn at VSS and vp at VDD, so that the loop carries no current.
Vhold hold 0 pwl(0 {vdd*steady} {t_release} {vdd*steady} {t_release+1n} 0)
Shold_vn xr.vn 0 hold 0 switch_hold
Shold_vp vdd xr.vp hold 0 switch_hold
.model switch_hold sw vt={vdd/2} vh=0.01 ron=100 roff=1e13

* REFERENCE KICK
* Both phases are timed against the on-state current, which must not depend on the start-up
* devices. Bench currents pull vp and vcas down for 10 us, because the cascode bias has a
* zero-current state of its own, and the loop then settles by itself.
Ikick xr.vp 0 pwl(0 0 {t_kick} 0 {t_kick+1n} {1u*steady} {t_kick+10u} {1u*steady} {t_kick+10u+1n} 0)
Ikick_cascode xr.vcas 0 pwl(0 0 {t_kick} 0 {t_kick+1n} {1u*steady} {t_kick+10u} {1u*steady} {t_kick+10u+1n} 0)

* TIME GRID
* The supply-rise run steps up to 16 us. Breakpoints every 2 us from just before the end of the
* rise hold the step there to the forced run's. A repeated pulse gives breakpoints at its first
* edges only, so the grid is a repeated pwl.
Vgrid grid 0 pwl(0 0 2u 0 r=0 td={t_rise-10u})

.control
save @m.xr.xm1.msky130_fd_pr__nfet_01v8[id] @m.xr.xsinj.msky130_fd_pr__nfet_01v8[id]
save @m.xr.xscas.msky130_fd_pr__nfet_01v8[id] @m.xr.xsup20.msky130_fd_pr__pfet_01v8[id]

* FORCED ZERO AND KICK
tran 2u 750u
let reference = @m.xr.xm1.msky130_fd_pr__nfet_01v8[id]
let injection = @m.xr.xsinj.msky130_fd_pr__nfet_01v8[id] + @m.xr.xscas.msky130_fd_pr__nfet_01v8[id]
let sense = @m.xr.xsup20.msky130_fd_pr__pfet_01v8[id]
let last = length(time) - 1
let on_current = reference[last]
let leak = abs(injection[last])
let sense_current = abs(sense[last])

* SETTLING TIMES
* Each phase is timed from its last sample more than 1 % off the on-state current, so a phase
* that never settles reads its whole window.
let outside = abs(reference - on_current) gt 0.01*on_current
let forced_phase = (time ge t_release) * (time lt t_kick)
let forced_settled = vecmax(time*outside*forced_phase)

* SUPPLY RISE
alterparam steady=0
reset
save @m.xr.xm1.msky130_fd_pr__nfet_01v8[id]
tran 16u 10.2m
let reference = @m.xr.xm1.msky130_fd_pr__nfet_01v8[id]
let outside = abs(reference - tran1.on_current) gt 0.01*tran1.on_current
let rise_settled = vecmax(time*outside)

if tran1.on_current < 1n
  echo "error: the reference is off after the kick"
else
  let startup_ramp_us = 0
  if rise_settled > t_rise
    let startup_ramp_us = (rise_settled - t_rise)*1e6
  end
  let startup_ramp_from_rise_us = rise_settled*1e6
  let startup_forced_us = 0
  if tran1.forced_settled > t_release
    let startup_forced_us = (tran1.forced_settled - t_release)*1e6
  end
  print startup_ramp_us startup_ramp_from_rise_us startup_forced_us
  let startup_leak_ppm = tran1.leak/tran1.on_current*1e6
  let startup_sense_na = tran1.sense_current*1e9
  print startup_leak_ppm startup_sense_na
end
.endc
.end
