one frame of the comparator at the top trim code, the ramp running on to its ceiling
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_cmp_p.spice
.include ../build/spice/pair_p_m.spice
.include ../build/spice/caparray_m.spice
.include ../build/spice/comparator.spice

.param vdd=1.8
.param vin=0.05
.param trim_top=2.0

* TIMING
* Clock, auto-zero and slope as dinramp.sizing sets them (doc/sizing.md, Timing).
.param fclk=49.6e6
.param tclk={1/fclk}
.param taz=2.9u
.param slope={fclk*1.0/1024}

* CORNER SCALE
* The trimmed ramp current and IBN follow the ramp capacitance, so both scale with the
* corner's MiM capacitance of a 10 um unit, read from the kit's own parameters.
.param cap_scale={sw_cap_mim_ca/2e-15*((10e-6+sw_cap_mim_dw)/10.15e-6)**2}

* SUPPLIES
Vsupply vdd 0 {vdd}
Vcomparator vdd_dut 0 {vdd}

* IBN STAND-IN
* A bench diode carrying the column's 50 nA share of the trimmed current.
Ireference vdd ibn {50n*cap_scale}
Xibn_diode ibn ibn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4

* CONTROL
Vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz+1n} 0)
Vsample sample 0 pwl(0 {vdd} {taz+tclk} {vdd} {taz+tclk+1n} 0)
Vreset reset 0 pwl(0 {vdd} {taz+2*tclk} {vdd} {taz+2*tclk+1n} 0)
Vin vin 0 {vin}

* RAMP STAND-IN
* The top trim code doubles the ramp current. The generator's cascoded pfet output leaves
* saturation near VDD, so the stand-in's current falls to zero over the last 0.2 V.
Bramp vdd ramp i = {trim_top*slope*8.8p*cap_scale}*min(1, max(0, (v(vdd) - v(ramp))/0.2))
Cramp ramp 0 {8.4p*cap_scale}
Sreset ramp 0 reset 0 switch_reset
.model switch_reset sw vt={vdd/2} vh=0.01 ron=100 roff=1e12

Xdut vdd_dut 0 vin ramp az sample ibn out comparator

.control
tran 32n 25u

* FIGURES
meas tran ramp_top max v(ramp) from=0 to=25u
* Every gate that auto-zero leaves floating: both pair gates, both stage-2 gates and the sink's gate
meas tran g1_low min v(xdut.g1) from=0 to=25u
meas tran g2_low min v(xdut.g2) from=0 to=25u
meas tran ga_low min v(xdut.ga) from=0 to=25u
meas tran gb_low min v(xdut.gb) from=0 to=25u
meas tran vl_low min v(xdut.vl) from=0 to=25u
meas tran g1_high max v(xdut.g1) from=0 to=25u
meas tran g2_high max v(xdut.g2) from=0 to=25u
meas tran ga_high max v(xdut.ga) from=0 to=25u
meas tran gb_high max v(xdut.gb) from=0 to=25u
meas tran vl_high max v(xdut.vl) from=0 to=25u
let gate_low = g1_low
let gate_high = g1_high
if g2_low < gate_low
  let gate_low = g2_low
end
if g2_high > gate_high
  let gate_high = g2_high
end
if ga_low < gate_low
  let gate_low = ga_low
end
if ga_high > gate_high
  let gate_high = ga_high
end
if gb_low < gate_low
  let gate_low = gb_low
end
if gb_high > gate_high
  let gate_high = gb_high
end
if vl_low < gate_low
  let gate_low = vl_low
end
if vl_high > gate_high
  let gate_high = vl_high
end
meas tran supply_level find v(vdd) at=1u
let ramp_top_v = ramp_top
let gate_low_margin_v = gate_low + 0.2
let gate_high_margin_v = supply_level + 0.2 - gate_high
print ramp_top_v gate_low_margin_v gate_high_margin_v
.endc
.end
