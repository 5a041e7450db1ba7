linearity of the ramp generator alone on a linear stand-in for the columns, sampled at the counter's clock edges
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_ramp_p.spice
.include ../build/spice/mirror_fine_p.spice
.include ../build/spice/mirror_p_m.spice
.include ../build/spice/caparray_l.spice
.include ../build/spice/ring_dnw_reset.spice
.include ../build/spice/ramp.spice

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
.param tstop={tstart+1.15/(lsb*fclk)}
.param lsb={1.0/1024}
.csparam tstop=tstop
.csparam lsb=lsb
.csparam fclk=fclk
.csparam vdd=vdd
.csparam coarse=coarse
.csparam fine=fine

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
Vreset reset 0 pwl(0 {vdd} {tstart} {vdd} {tstart+1n} 0)

* TYPICAL LOAD
* The calibration's target: caparray_l (2.06 pF) and the 17 columns' typical 6.7 pF at tt, with
* this corner's capacitance of a 10 um MiM unit.
.param cap_scale={sw_cap_mim_ca/2e-15*((10e-6+sw_cap_mim_dw)/10.15e-6)**2}
.param c_typical={8.76p*cap_scale}
.csparam c_typical=c_typical

* COLUMN STAND-IN
* The 17 columns' share of the ramp capacitance as a linear capacitor beside the generator's own
* 2.1 pF array, and their bias nfets on IBN with their drains on their own supply.
Ccolumns ramp 0 {6.7p*cap_scale}
Xcolumn_bias vdd_columns ibn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=17

* RAMP GENERATOR
Xramp vdd 0 reset trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp ibn ramp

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
* The run ends when a ramp at one LSB a clock would have passed 1.15 V, which leaves room for a
* slope a few percent below the aim.
tran $&tclk $&tstop $&tstart 40n
linearize v(ramp)
set wr_vecnames
wrdata ramp_samples.txt v(ramp)
.endc
.end
