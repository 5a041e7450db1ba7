* comparator stand-in for benches/frame.sp with a known supply current, gate swings and decision delay
.subckt comparator VDD VSS VIN RAMP AZ SAMPLE IBN OUT

* SUPPLY
Isupply VDD VSS {stub_supply}

* INPUT NETWORK
* The bench's ramp capacitor leaves out the 0.4 pF that a column adds.
Cinput RAMP VSS 0.4p

* GATES
* Each gate rests at 0.9 V and swings once to its low and once to its high, at times of its own.
Vg1 g1 VSS pwl(0 0.9 4.0u 0.9 4.1u {stub_g1_low} 4.2u 0.9 14.0u 0.9 14.1u {stub_g1_high} 14.2u 0.9)
Vg2 g2 VSS pwl(0 0.9 6.0u 0.9 6.1u {stub_g2_low} 6.2u 0.9 16.0u 0.9 16.1u {stub_g2_high} 16.2u 0.9)
Vga ga VSS pwl(0 0.9 8.0u 0.9 8.1u {stub_ga_low} 8.2u 0.9 18.0u 0.9 18.1u {stub_ga_high} 18.2u 0.9)
Vgb gb VSS pwl(0 0.9 10.0u 0.9 10.1u {stub_gb_low} 10.2u 0.9 20.0u 0.9 20.1u {stub_gb_high} 20.2u 0.9)
Vvl vl VSS pwl(0 0.9 12.0u 0.9 12.1u {stub_vl_low} 12.2u 0.9 22.0u 0.9 22.1u {stub_vl_high} 22.2u 0.9)

* DECISION
* The step follows RAMP past VIN within about 0.2 mV, and the RC takes OUT to half of VDD
* stub_delay after the step.
Bstep step VSS v = v(VDD) * (1 + tanh((v(RAMP) - v(VIN)) / 50u)) / 2
Rdelay step OUT {stub_delay / (ln(2) * 1p)}
Cdelay OUT VSS 1p
.ends
