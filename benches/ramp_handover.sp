hand-over of 17 comparator columns onto the held ramp, with the reference column at VREFL and then at VREFH
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_ramp_p.spice
.include ../build/spice/mirror_fine_p.spice
.include ../build/spice/mirror_p_m.spice
.include ../build/spice/caparray_l.spice
.include ../build/spice/ring_dnw_reset.spice
.include ../build/spice/ramp.spice
.include ../build/spice/mirror_cmp_p.spice
.include ../build/spice/pair_p_m.spice
.include ../build/spice/caparray_m.spice
.include ../build/spice/comparator.spice

* SOLVER
* KLU takes about a third off the 17-column runs. It has no .noise, so it is set here and not
* for the whole configuration.
.option klu

.param vdd=1.8
.param coarse=42
.param fine=28
.param vsignal=1.05
.param vrefl=0.05
.param vrefh=1.05
.param vreference={vrefl}
.param lsb={1.0/1024}
.csparam lsb=lsb
.csparam vrefh=vrefh

* TIMING
* Clock and auto-zero as dinramp.sizing sets them (doc/sizing.md, Timing). SAMPLE falls one
* clock after auto-zero ends, and RESET one clock after that.
.param fclk=49.6e6
.param tclk={1/fclk}
.param taz=2.9u
.param thandover={taz+tclk}
.param tstart={taz+2*tclk}
.param tstop={tstart+0.5n}
.param grid=3.2n
.csparam tstart=tstart
.csparam tstop=tstop
.csparam fclk=fclk
.csparam vdd=vdd
.csparam coarse=coarse
.csparam fine=fine

* TYPICAL LOAD
* The calibration's target: caparray_l (2.06 pF) and the 17 columns' typical 6.7 pF at tt, with
* this corner's capacitance of a 10 um MiM unit.
.param cap_scale={sw_cap_mim_ca/2e-15*((10e-6+sw_cap_mim_dw)/10.15e-6)**2}
.param c_typical={8.76p*cap_scale}
.csparam c_typical=c_typical

* SUPPLIES
Vramp vdd 0 {vdd}
Vcolumns vdd_columns 0 {vdd}

* GROUND RETURN STAND-IN
* The ramp generator's VSS, so that a test can offset it against the columns' VSS.
Vreturn vss_ramp 0 0

* TRIM CODE
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
Vtrim12 trim12 0 {vdd*bit(coarse, 6)}
Vtrim11 trim11 0 {vdd*bit(coarse, 5)}
Vtrim10 trim10 0 {vdd*bit(coarse, 4)}
Vtrim9 trim9 0 {vdd*bit(coarse, 3)}
Vtrim8 trim8 0 {vdd*bit(coarse, 2)}
Vtrim7 trim7 0 {vdd*bit(coarse, 1)}
Vtrim6 trim6 0 {vdd*bit(coarse, 0)}
Vtrim5 trim5 0 {vdd*bit(fine, 5)}
Vtrim4 trim4 0 {vdd*bit(fine, 4)}
Vtrim3 trim3 0 {vdd*bit(fine, 3)}
Vtrim2 trim2 0 {vdd*bit(fine, 2)}
Vtrim1 trim1 0 {vdd*bit(fine, 1)}
Vtrim0 trim0 0 {vdd*bit(fine, 0)}

* CONTROL
Vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz+1n} 0)
Vsample sample 0 pwl(0 {vdd} {thandover} {vdd} {thandover+1n} 0)
Vreset reset 0 pwl(0 {vdd} {tstart} {vdd} {tstart+1n} 0)

* TIME GRID
* The hand-over leaves the ramp on a fast exponential tail at RESET falling, which the step
* control of a 10 ns run misses by several tenths of an LSB. Breakpoints every GRID from just
* before the hand-over force short steps there alone.
Vgrid grid 0 pwl(0 0 {grid} 0 r=0 td={thandover-1n})

* INPUTS
Vreference vin_reference 0 {vreference}
Vsignal vin_signal 0 {vsignal}

* RAMP GENERATOR
Xramp vdd vss_ramp reset trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp ibn ramp

* COLUMNS
Xreference vdd_columns 0 vin_reference ramp az sample ibn out_reference comparator
Xcolumn1 vdd_columns 0 vin_signal ramp az sample ibn out1 comparator
Xcolumn2 vdd_columns 0 vin_signal ramp az sample ibn out2 comparator
Xcolumn3 vdd_columns 0 vin_signal ramp az sample ibn out3 comparator
Xcolumn4 vdd_columns 0 vin_signal ramp az sample ibn out4 comparator
Xcolumn5 vdd_columns 0 vin_signal ramp az sample ibn out5 comparator
Xcolumn6 vdd_columns 0 vin_signal ramp az sample ibn out6 comparator
Xcolumn7 vdd_columns 0 vin_signal ramp az sample ibn out7 comparator
Xcolumn8 vdd_columns 0 vin_signal ramp az sample ibn out8 comparator
Xcolumn9 vdd_columns 0 vin_signal ramp az sample ibn out9 comparator
Xcolumn10 vdd_columns 0 vin_signal ramp az sample ibn out10 comparator
Xcolumn11 vdd_columns 0 vin_signal ramp az sample ibn out11 comparator
Xcolumn12 vdd_columns 0 vin_signal ramp az sample ibn out12 comparator
Xcolumn13 vdd_columns 0 vin_signal ramp az sample ibn out13 comparator
Xcolumn14 vdd_columns 0 vin_signal ramp az sample ibn out14 comparator
Xcolumn15 vdd_columns 0 vin_signal ramp az sample ibn out15 comparator
Xcolumn16 vdd_columns 0 vin_signal ramp az sample ibn out16 comparator

.control
* CALIBRATION
* The code that brings the ramp to one LSB a clock on the columns' typical load is set before the
* run, as the calibration does on the chip. The trimmed current of the operating point at the
* starting code is u (42 + coarse + fine/42). The trim sources are altered, so that the circuit
* is not parsed again.
save @m.xramp.xib1.msky130_fd_pr__nfet_01v8[id] @m.xramp.xib2.msky130_fd_pr__nfet_01v8[id]
+ @m.xramp.xib3.msky130_fd_pr__nfet_01v8[id] @m.xramp.xib4.msky130_fd_pr__nfet_01v8[id]
+ @m.xramp.xib5.msky130_fd_pr__nfet_01v8[id] @m.xramp.xib6.msky130_fd_pr__nfet_01v8[id]
+ @m.xramp.xib7.msky130_fd_pr__nfet_01v8[id] @m.xramp.xib8.msky130_fd_pr__nfet_01v8[id]
op
let trimmed = @m.xramp.xib1.msky130_fd_pr__nfet_01v8[id]
+ + @m.xramp.xib2.msky130_fd_pr__nfet_01v8[id] + @m.xramp.xib3.msky130_fd_pr__nfet_01v8[id]
+ + @m.xramp.xib4.msky130_fd_pr__nfet_01v8[id] + @m.xramp.xib5.msky130_fd_pr__nfet_01v8[id]
+ + @m.xramp.xib6.msky130_fd_pr__nfet_01v8[id] + @m.xramp.xib7.msky130_fd_pr__nfet_01v8[id]
+ + @m.xramp.xib8.msky130_fd_pr__nfet_01v8[id]
let units = (42 + coarse + fine/42)*lsb*fclk*c_typical/trimmed
let coarse = floor(units - 42)
if coarse lt 0
  let coarse = 0
end
if coarse gt 127
  let coarse = 127
end
let fine = floor((units - 42 - coarse)*42 + 0.5)
if fine lt 0
  let fine = 0
end
if fine gt 63
  let fine = 63
end
let bit = 0
while bit < 6
  let level = vdd*(floor(fine/2^bit) - 2*floor(fine/2^(bit+1)))
  alter vtrim$&bit dc = level
  let bit = bit + 1
end
while bit < 13
  let level = vdd*(floor(coarse/2^(bit-6)) - 2*floor(coarse/2^(bit-5)))
  alter vtrim$&bit dc = level
  let bit = bit + 1
end
let ramp_coarse_code = coarse
let ramp_fine_code = fine
print ramp_coarse_code ramp_fine_code
save v(ramp)

* FRAMES
* The start level is read against the columns' VSS at the instant RESET begins to fall. Before
* the hand-over the circuit rests at its operating point, so the step may grow to 100 ns there.
tran 10n $&tstop 0 100n
meas tran level_low find v(ramp) at=$&tstart
set level_low = "$&level_low"
alter vreference dc = $&vrefh
tran 10n $&tstop 0 100n
meas tran level_high find v(ramp) at=$&tstart
set level_high = "$&level_high"

* FIGURES
let start_reference_low_lsb = $level_low/lsb
let start_reference_high_lsb = $level_high/lsb
let handover_settle_lsb = abs(start_reference_low_lsb)
if abs(start_reference_high_lsb) > handover_settle_lsb
  let handover_settle_lsb = abs(start_reference_high_lsb)
end
let handover_difference_lsb = abs(start_reference_high_lsb - start_reference_low_lsb)
print start_reference_low_lsb start_reference_high_lsb handover_settle_lsb handover_difference_lsb
.endc
.end
