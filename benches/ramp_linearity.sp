linearity of the ramp generator loaded by 17 comparator columns, sampled at the counter's clock edges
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
.param vrefl=0.05

* TIMING
* Clock and auto-zero as dinramp.sizing sets them (doc/sizing.md, Timing). The counter's
* first edge is RESET falling.
.param fclk=49.6e6
.param tclk={1/fclk}
.param taz=2.9u
.param tstart={taz+2*tclk}
.csparam tclk=tclk
.csparam tstart=tstart
.param tstop={tstart+1.3/(lsb*fclk)}
.param lsb={1.0/1024}
.csparam tstop=tstop
.csparam lsb=lsb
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
Vsample sample 0 pwl(0 {vdd} {taz+tclk} {vdd} {taz+tclk+1n} 0)
Vreset reset 0 pwl(0 {vdd} {tstart} {vdd} {tstart+1n} 0)

* INPUTS
* The reference column sits at VREFL and the 16 signal columns are spread over the range,
* so that their decisions fall at different points of the ramp.
Vreference vin_reference 0 {vrefl}
Vin1 vin1 0 0.10
Vin2 vin2 0 0.16
Vin3 vin3 0 0.22
Vin4 vin4 0 0.28
Vin5 vin5 0 0.34
Vin6 vin6 0 0.40
Vin7 vin7 0 0.46
Vin8 vin8 0 0.52
Vin9 vin9 0 0.58
Vin10 vin10 0 0.64
Vin11 vin11 0 0.70
Vin12 vin12 0 0.76
Vin13 vin13 0 0.82
Vin14 vin14 0 0.88
Vin15 vin15 0 0.94
Vin16 vin16 0 1.00

* RAMP GENERATOR
Xramp vdd 0 reset trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp ibn ramp

* COLUMNS
Xreference vdd_columns 0 vin_reference ramp az sample ibn out_reference comparator
Xcolumn1 vdd_columns 0 vin1 ramp az sample ibn out1 comparator
Xcolumn2 vdd_columns 0 vin2 ramp az sample ibn out2 comparator
Xcolumn3 vdd_columns 0 vin3 ramp az sample ibn out3 comparator
Xcolumn4 vdd_columns 0 vin4 ramp az sample ibn out4 comparator
Xcolumn5 vdd_columns 0 vin5 ramp az sample ibn out5 comparator
Xcolumn6 vdd_columns 0 vin6 ramp az sample ibn out6 comparator
Xcolumn7 vdd_columns 0 vin7 ramp az sample ibn out7 comparator
Xcolumn8 vdd_columns 0 vin8 ramp az sample ibn out8 comparator
Xcolumn9 vdd_columns 0 vin9 ramp az sample ibn out9 comparator
Xcolumn10 vdd_columns 0 vin10 ramp az sample ibn out10 comparator
Xcolumn11 vdd_columns 0 vin11 ramp az sample ibn out11 comparator
Xcolumn12 vdd_columns 0 vin12 ramp az sample ibn out12 comparator
Xcolumn13 vdd_columns 0 vin13 ramp az sample ibn out13 comparator
Xcolumn14 vdd_columns 0 vin14 ramp az sample ibn out14 comparator
Xcolumn15 vdd_columns 0 vin15 ramp az sample ibn out15 comparator
Xcolumn16 vdd_columns 0 vin16 ramp az sample ibn out16 comparator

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

* MEASURED RUN
* The run ends when a ramp at one LSB a clock would have passed 1.3 V, which leaves room for a
* slope below the aim under the columns' real load.
tran $&tclk $&tstop $&tstart 20n
linearize v(ramp)
set wr_vecnames
wrdata ramp_samples.txt v(ramp)
.endc
.end
