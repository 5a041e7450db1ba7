* comparator stand-in for benches/offset.sp that decides a known offset and delay after RAMP crosses VIN
.subckt comparator VDD VSS VIN RAMP AZ SAMPLE IBN OUT

* INPUT NETWORK
* The bench's ramp capacitor leaves out the 0.4 pF that a column adds.
Cinput RAMP VSS 0.4p

* AUTO-ZERO EDGE
* OUT rises once during auto-zero, as a comparator in unity gain can, and the figure must skip it.
Vsettle settle VSS pwl(0 0 1.0u 0 1.01u 1 1.5u 1 1.51u 0)

* DECISION
* The step follows RAMP past VIN plus stub_offset within about 0.2 mV, and the RC takes OUT to
* half of VDD stub_delay after the step.
Bstep step VSS v = v(VDD) * max(v(settle), (1 + tanh((v(RAMP) - v(VIN) - {stub_offset}) / 50u)) / 2)
Rdelay step OUT {stub_delay / (ln(2) * 1p)}
Cdelay OUT VSS 1p
.ends
