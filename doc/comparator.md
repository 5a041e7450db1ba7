# Comparator

The comparator is a continuous-time, auto-zeroed two-stage circuit with an output stage, drawn in
`xschem/comparator.sch` from the primitives (pair_p_m, mirror_cmp_p, two caparray_m) and kit devices. It is held on
the schematic in `signoff/adc_column.toml` until the column is laid out. The sheet is written by
`xschem/make_comparator_sch.py`, so changes go into the script and the sheet is written again.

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

The input and ramp switches are transmission gates of an nfet (W 0.84 um) and a pfet_01v8_lvt (W 1.68 um,
L 0.35 um). Standard pfets would leave a dead zone near 0.8 V at ss, 1.62 V and -40 C (N8 in
`doc/design_review.rst`).

Stage 2 is a differential nfet pair (W 2 um, L 1 um) with a pfet mirror load (W 0.42 um, L 1 um). Its gates ga and
gb are coupled to DP and DN through 16 um MiM caps (C2) and auto-zeroed to their own drains through nfet switches
(W 0.42 um, L 0.5 um), which conduct at the stage-2 level of every corner (N7),
so stage 2 keeps no offset of its own, takes no DC level from stage 1 and rejects stage 1's common mode. Its output
d3 drives a pfet (W 0.42 um, L 0.5 um) against a 0.1 uA sink, followed by an inverter.

## Bias

IBN is a gate line. One nfet unit (W 1 um, L 4 um) per column pulls the column's 50 nA share out of the reference of
mirror_cmp_p, whose outputs of 16 and 1 units give the tail (0.8 uA) and the 50 nA branch into vbn, a diode of one
nfet unit (W 0.42 um, L 8 um). Units of the same nfet copy vbn for the common-mode sink (14 units, 0.7 uA), the
stage-2 tail (6 units, 0.3 uA) and the output stage's sink (2 units, 0.1 uA). The mirror's cascode bias VCAS comes
from a replica of one mirror unit over a triode device (two pfets of W 0.42 um, L 10 um in series) with its gate on
VCAS, fed by one nfet unit from vbn, so the mirror's bottom devices keep the triode device's drop.

The comparator's benches feed IBN from a bench diode of one unit carrying 50 nA, scaled with the corner's MiM
capacitance. In the converter each column's unit copies an eighth of the trimmed current, which is about 53 nA at the
nominal slope into 8.8 pF (the ramp generator notes, section Ramp output), so the column's bias currents are about
6.6 % higher than in the benches. The benches keep 50 nA. The frame bench was run once with the converter's share in a
copy of the tree, outside CI, with the bench's bias set to `slope*8.8p/8*cap_scale` (53.3 nA at tt) and
`signoff sim signoff/adc_column.toml comparator --corner CORNER --schematic` at each corner.

| IBN share | tt | ss | ff | limit |
|---|---|---|---|---|
| comparator_current at 50 nA, the benches (uA) | 1.20 | 1.16 | 1.29 | 2.0 |
| comparator_current at 53 nA, the converter (uA) | 1.26 | 1.23 | 1.37 | 2.0 |

With the converter's share the full-scale delay read 175 ns, 233 ns and 180 ns, and the least gate margin was still
0.21 V at ss.

## Stage 1 loads and common mode

Each drain has a res_xhigh_po load (W 0.35 um, L 130 um, 0.96 MOhm at tt) to a common node vr, and a common-mode
sink of 14 nfet units takes 0.7 uA out of vr. For a differential signal vr is quiet, so the gain is gm R (about 7
at tt), and the sink's noise reaches both drains alike, where stage 2 rejects it. The resistor adds 2 U_T/(I_D R) of
a pair device's noise power, 0.14 at tt.

In auto-zero the 0.8 uA tail beats the 0.7 uA sink and leaves saturation, so the gates settle at VDD less the
tail's small drop and the pair's source-gate voltage. That level keeps every floating gate inside -0.2 V to
VDD + 0.2 V at every corner. After auto-zero the sink gate vl is coupled to both drains through 5 um MiM caps, having
sat on vbn through a switch during auto-zero, so a common-mode move of the drains moves the sink current against it.

At ss (1.62 V, -40 C) the stacks are tight. The frame bench finds the sink 10 mV above its saturation voltage at the
end of auto-zero, while the sizing's single-device estimate puts it out of saturation (N6 in `doc/design_review.rst`).
The stage-2 tail does leave saturation there. Its node reads 15.5 mV at the end of auto-zero at ss against 243 mV at
tt, so stage 2 no longer rejects stage 1's common mode, which fits the 35.6 dB PSRR at ss (F3 in the
design review, section Fourth review).

## Timing

The decision delay is set by stage 2 rather than stage 1. Its output integrates the stage-2 current on d3, which
sits far from the trip point while stage 1 is steered, so a smaller stage-2 pair decides sooner but widens the noise
bandwidth. The 16 um C2 keeps the common-mode charge that auto-zero stores on ga and gb small against their own
capacitance, which differs between the output side and the diode side. The decision delay that `benches/frame.sp`
measures sets the clock through the sizing code (`doc/sizing.md`, Timing).

## Results

From `signoff run signoff/adc_column.toml` on the schematic, with the primitives' extracted netlists, on the tree
of the commit that adds this table. Rows held on the schematic fail as rows until the comparator is laid out and
stand on `signoff/pending` with these figures.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| conversion_time (us) | 24.88 | 24.92 | 24.90 | 25.0 |
| comparator_current (uA) | 1.20 | 1.16 | 1.29 | 2.0 |
| comparator_noise (LSB rms) | 0.209 | 0.139 | 0.287 | 0.35 |
| column_offset, sigma of 40 samples (LSB) | 0.366 | | | 1.0 |
| gate_low_margin (V, own) | 0.52 | 0.21 | 0.72 | above 0 |
| gate_high_margin (V, own) | 0.52 | 0.41 | 0.49 | above 0 |
| ceiling_gate_low_margin (V, own) | 0.71 | 0.41 | 0.74 | above 0 |
| ceiling_gate_high_margin (V, own) | 0.38 | 0.58 | 0.20 | above 0 |
| kickback (LSB a column, own) | 0.0021 | 0.0018 | 0.0023 | 0.02 |
| psrr (dB, stretch) | 60.2 | 35.6 | 60.2 | 40 |
| decision_delay, full scale (ns, own, printed) | 181 | 236 | 187 | |
| decision_delay_mid_scale (ns, own, printed) | 178 | 234 | 186 | |

The PSRR stretch row misses at ss. It gates nothing and is printed by every run.

The gate rows take the lowest and highest of g1, g2, ga, gb and vl over the frame. The ceiling rows come from
`benches/ceiling.sp`, a frame at the top trim code (twice the nominal slope) with VIN at 0.05 V, in which the ramp
runs on towards VDD after the decision. The stand-in's current falls to zero over the last 0.2 V below VDD, as the
generator's cascoded output leaves saturation. The figures of `benches/delay.sp` include the threshold that auto-zero
leaves a fraction of an LSB off VIN.

### Delay against overdrive

From `benches/delay.sp` in the same run, the input stepping from 100 LSB below the threshold to the overdrive above
it.

| overdrive (LSB) | 0.5 | 1 | 2 | 5 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|---|---|---|
| tt (ns) | 638 | 531 | 436 | 328 | 259 | 200 | 139 | 107 |
| ss (ns) | 940 | 769 | 620 | 458 | 360 | 280 | 203 | 165 |
| ff (ns) | 596 | 489 | 396 | 293 | 231 | 180 | 128 | 101 |

## Corner crossings

`benches/comparator_crossings.sh` runs the frame bench on the schematic outside CI, with the kit's files for each
process, resistor and capacitor corner. The run on rev B at 49.7 MHz, before the input switches were widened (N8), gave the following.

| process, supply, temperature, passives | time (us) | delay (ns) | current (uA) | gate margin low, high (V) |
|---|---|---|---|---|
| ff, 1.62 V, 85 C, low | 24.85 | 190 | 1.18 | 0.48, 0.49 |
| ff, 1.62 V, -40 C, low | 24.85 | 196 | 0.93 | 0.23, 0.49 |
| ss, 1.62 V, -40 C, low | 24.92 | 272 | 0.91 | 0.21, 0.48 |
| ff, 1.98 V, 85 C, high | 24.83 | 192 | 1.63 | 0.75, 0.46 |
| sf, 1.80 V, 27 C, typical | 24.84 | 197 | 1.18 | 0.48, 0.55 |
| fs, 1.80 V, 27 C, typical | 24.84 | 189 | 1.24 | 0.57, 0.49 |
| sf, 1.62 V, -40 C, high | 25.07 | 444 | 1.16 | 0.19, 0.43 |
| fs, 1.62 V, -40 C, high | 24.85 | 212 | 1.18 | 0.26, 0.41 |

The sf crossing at 1.62 V, -40 C with high passives misses 25 us by 70 ns (N3 in `doc/design_review.rst`) and is
listed in `signoff/pending`. Every other crossing holds every row.
