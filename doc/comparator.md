# Comparator

The comparator is a continuous-time, auto-zeroed two-stage circuit with an output stage, drawn in
`xschem/comparator.sch` from the primitives (pair_p_m, mirror_cmp_p, two caparray_m) and kit devices. It is held on
the schematic in `signoff/adc_column.toml` until the column is laid out.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| VIN | in | signal input, 0.05 V to 1.05 V |
| RAMP | in | from the ramp generator |
| AZ | in | auto-zero, high during reset |
| SAMPLE | in | input switch, falls one clock after AZ |
| IBN | in | bias line, the gate of the ramp generator's nfet copy of the trimmed current |
| OUT | out | rises at the decision |

## Operation

During auto-zero SAMPLE holds the bottom plate of Cs (TOPA of the signal side's caparray_m) on VIN, and each gate
of the pfet pair is tied to its own drain. The gate node is the arrays' shared bottom plate, and Catt (TOPB) goes to
VSS, so the attenuation is 0.5. The reference side has both its halves on VSS. AZ falls first, then SAMPLE, and the
bottom plate moves onto RAMP while RESET still holds the ramp at VSS, so the signal gate drops by half of VIN. It
climbs back with the ramp and crosses the reference gate when RAMP reaches VIN.

Stage 2 is an nfet common-source stage, coupled to DP through C2 and auto-zeroed to its own drain, so it keeps no
offset of its own and takes no DC level from stage 1. The output stage is an nfet pulling against the mirror's
0.1 uA output, followed by an inverter.

## Bias

IBN is a gate line. One nfet unit (W 1 um, L 4 um) per column pulls the column's 50 nA share out of the reference of
mirror_cmp_p, whose outputs of 16, 6, 2 and 1 units give the tail (0.8 uA), stage 2 (0.3 uA), the output stage
(0.1 uA) and the load-bias branch (50 nA). The load bias VBN is a diode of one load unit. The mirror's cascode bias
VCAS comes from a replica of one mirror unit over a triode device (two pfets of W 0.42 um, L 10 um in series) with
its gate on VCAS, fed by a load unit from VBN, so the mirror's bottom devices keep the triode device's drop.

## Stage 1 common mode

The loads (seven nfet units of W 0.42 um, L 8 um a side) sink 0.35 uA each against the 0.8 uA tail, so in auto-zero
the tail always wins and sits just below VDD, and the gates settle at VDD less the tail's small drop and the pair's
source-gate voltage. That level keeps the gate inside -0.2 V to VDD + 0.2 V at every corner.

Once the gates are released, current-source loads leave the drains' common mode undefined, and a first cut without a
loop drifted 0.7 V within the frame. The load gates therefore sit on VBN through a switch during auto-zero and are
then coupled to both drains through 5 um MiM caps, so a common-mode move of the drains moves the load current
against it. A 3 MOhm res_xhigh_po between DP and DN limits stage 1's differential gain, to about 10 by hand (6.8 uS against half of 3 MOhm), so that stage 1
leaves its rail well before the crossing instead of slewing back from it.

## Timing

C2 (8 um MiM) and the stage-2 switch (W 0.42 um, L 0.5 um) are a compromise. A smaller C2 or a shorter switch let
leakage and charge injection move the stage-2 gate over the 22 us ramp, which made the decision come 250 ns early at
ff. A longer switch injects four times the charge. The decision delay that `benches/frame.sp` measures sets the
clock through the sizing code (`doc/sizing.md`, Timing).

## Results

From `signoff run signoff/adc_column.toml` on the schematic, with the primitives' extracted netlists, on the tree
of the commit that adds this table. Rows held on the schematic fail as rows until the comparator is laid out and
stand on `signoff/pending` with these figures.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| conversion_time (us) | 24.83 | 24.91 | 24.74 | 25.0 |
| comparator_current (uA) | 1.28 | 1.39 | 1.22 | 2.0 |
| comparator_noise (LSB rms) | 0.455 | 0.310 | 0.625 | 0.35 |
| column_offset, sigma of 40 samples (LSB) | 0.251 | | | 1.0 |
| gate_low_margin (V, own) | 0.52 | 0.19 | 0.84 | above 0 |
| gate_high_margin (V, own) | 1.19 | 1.33 | 1.06 | above 0 |
| kickback (LSB a column, own) | 0.071 | 0.054 | 0.077 | 0.02 |
| psrr (dB, stretch) | 28.0 | 30.0 | 25.2 | 40 |
| decision_delay, full scale (ns, own, printed) | 142 | 235 | 31 | |
| decision_delay_mid_scale (ns, own, printed) | 134 | 190 | 36 | |

The noise misses because the loads are not degenerated and because stage 2 reads DP alone, so the noise that
auto-zero stores on the common-mode node vl reaches the decision (N4). The kickback is a common-mode dip of the tail
node and both drains at the decision (N5). The PSRR has the same single-ended cause as the stored noise. The
figures of `benches/delay.sp` include the threshold that auto-zero leaves a few LSB off VIN.

### Delay against overdrive

From `benches/delay.sp` in the same run, the input stepping from 100 LSB below the threshold to the overdrive above
it.

| overdrive (LSB) | 0.5 | 1 | 2 | 5 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|---|---|---|
| tt (ns) | 746 | 666 | 576 | 448 | 353 | 267 | 171 | 119 |
| ss (ns) | 869 | 777 | 673 | 531 | 423 | 325 | 217 | 163 |
| ff (ns) | 631 | 560 | 480 | 367 | 285 | 209 | 129 | 91 |

## Corner crossings

`benches/comparator_crossings.sh` runs the frame bench on the schematic outside CI, with the kit's files for each
process, resistor and capacitor corner. The run on the comparator of commit c099e02 gave the following.

| process, supply, temperature, passives | time (us) | delay (ns) | current (uA) | gate margin low, high (V) |
|---|---|---|---|---|
| ff, 1.62 V, 85 C, low | 24.79 | 81 | 1.14 | 0.48, 1.06 |
| ff, 1.62 V, -40 C, low | 24.81 | 116 | 1.08 | 0.24, 1.29 |
| ss, 1.62 V, -40 C, low | 24.83 | 134 | 1.07 | 0.21, 1.32 |
| ff, 1.98 V, 85 C, high | 24.84 | 162 | 1.54 | 0.80, 1.08 |
| sf, 1.80 V, 27 C, typical | 24.83 | 137 | 1.28 | 0.48, 1.23 |
| fs, 1.80 V, 27 C, typical | 24.84 | 144 | 1.28 | 0.57, 1.15 |
| sf, 1.62 V, -40 C, high | 25.07 | 410 | 1.39 | 0.16, 1.37 |
| fs, 1.62 V, -40 C, high | 24.88 | 196 | 1.40 | 0.25, 1.28 |

The sf crossing at 1.62 V, -40 C with high passives misses 25 us by 70 ns (N3 in `doc/design_review.rst`) and is
listed in `signoff/pending`. Every other crossing holds every row.
