fine-to-coarse overlap of the ramp trim at the largest carry, coarse 63 to 64, in one mismatch sample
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
.csparam vdd=vdd
.param coarse=63
.param fine=0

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

* RAMP HELD AT MID-RANGE
* With RESET low the output current flows into Vhold. The ramp capacitance is the same at every
* code of a sample, so the slopes stand in the ratio of these currents.
Vreset reset 0 0
Vhold ramp 0 0.55

* COLUMN STAND-IN
* The 17 columns' bias nfets (W 1, L 4) on IBN with their drains held at VDD.
Xcolumn_bias vdd ibn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=17

Xdut vdd 0 reset trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ ramp ibn ramp

.control
* CURRENTS AT THE CARRY
* Each code is set by altering the trim sources, so that one parse holds one mismatch sample.
set codes = ( 63 0 63 63 64 0 64 63 )
set index = 1
foreach name low_low low_high high_low high_high
  let next = $index + 1
  let coarse = $codes[$index]
  let fine = $codes[$&next]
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
  op
  let current = i(vhold)
  set current_$name = "$&current"
  let next = $index + 2
  set index = "$&next"
end

* FIGURES
* One fine step is the fine span at coarse 64 over its 63 steps.
let fine_step = ($current_high_high - $current_high_low)/63
let trim_overlap_fine_steps = ($current_low_high - $current_high_low)/fine_step
let trim_coarse_rise_fine_steps = ($current_high_low - $current_low_low)/fine_step
print trim_overlap_fine_steps trim_coarse_rise_fine_steps
.endc
.end
