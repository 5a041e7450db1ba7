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
nominal slope into 8.8 pF (the ramp generator notes, section Ramp output), about 6.6 % above the benches' share. The
benches keep 50 nA. The frame bench was run once with a share of 53 nA in a copy of the tree, outside CI, with the
bench's bias set to `slope*8.8p/8*cap_scale` (53.3 nA at tt) and `signoff sim signoff/adc_column.toml comparator
--corner CORNER --schematic` at each corner.

| IBN share | tt | ss | ff | limit |
|---|---|---|---|---|
| comparator_current at 50 nA, the benches (uA) | 1.20 | 1.16 | 1.29 | 2.0 |
| comparator_current at 53 nA, the share at the nominal slope into 8.8 pF (uA) | 1.26 | 1.23 | 1.37 | 2.0 |

The converter's calibrated share is larger, because its RAMP node is larger than 8.8 pF, so its columns draw more
than the 53 nA row. With a share of 53 nA the full-scale delay read 175 ns, 233 ns and 180 ns, and the least gate
margin was still 0.21 V at ss.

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

From `signoff run signoff/adc_column.toml` on the schematic netlists, primitives included, on the tree
of the commit that adds this table. Rows held on the schematic fail as rows until the comparator is laid out and
stand on `signoff/pending` with these figures. The delay rows were read again at the probed steps (Accuracy probes).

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
| decision_delay, full scale (ns, own, printed) | 183 | 236 | 188 | |
| decision_delay_mid_scale (ns, own, printed) | 178 | 233 | 186 | |

The PSRR stretch row misses at ss. It gates nothing and is printed by every run.

The gate rows take the lowest and highest of g1, g2, ga, gb and vl over the frame. The ceiling rows come from
`benches/ceiling.sp`, a frame at the top trim code (twice the nominal slope) with VIN at 0.05 V, in which the ramp
runs on towards VDD after the decision. The stand-in's current falls to zero over the last 0.2 V below VDD, as the
generator's cascoded output leaves saturation. The figures of `benches/delay.sp` include the threshold that auto-zero
leaves a fraction of an LSB off VIN.

### Delay against overdrive

From `benches/delay.sp` at its probed 4 ns step (Accuracy probes), the input stepping from 100 LSB below the
threshold to the overdrive above it.

| overdrive (LSB) | 0.5 | 1 | 2 | 5 | 10 | 20 | 50 | 100 |
|---|---|---|---|---|---|---|---|---|
| tt (ns) | 633 | 529 | 435 | 327 | 259 | 201 | 140 | 108 |
| ss (ns) | 942 | 769 | 620 | 458 | 360 | 280 | 202 | 165 |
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

## Accuracy probes

Every comparator bench runs at the coarsest numerical setting that moves none of its figures by a tenth of their
margin, at tt and at the corner with the least margin. The margin is a figure's distance to its limit at that
corner, or to the stretch limit for psrr, and a printed figure without a limit must move by less than 1 % or by
less than its last printed digit. Measures that only feed a printed figure (such as edge, early and level_steady)
are not judged by themselves. Each setting was run on an edited copy of the deck with `signoff sim
signoff/adc_column.toml BENCH --corner CORNER --schematic` (the offset bench with `--samples 0` and `--samples 8`).
The present and the taken decks were then run again at tt, ss and ff one after the other, and those runs give the
third corner's row in each table. Times are the CPU seconds of one run on one core. On this shared machine the same
run took up to half as long again from one repeat to the next, so a coarser setting that passes but saves no time
was not taken.

| bench | present (s) | taken (s) | taken setting |
|---|---|---|---|
| offset, 8 samples | 54 | 18 | step and largest step 4 ns |
| delay | 222 | 100 | step 4 ns, step window 2.5 us |
| psrr | 112 | 88 | KLU |
| kickback | 93 | 23 | step 8 ns, KLU |
| comparator | 30 | 17 | step 4 ns |
| ceiling | 32 | 5 | step 32 ns, run to 25 us |
| noise | 3 | 3 | unchanged |

The times are summed over tt, ss and ff, or over samples 1 to 8 at tt. The 40 samples of the offset bench in a whole
run take five times the eight.

### Offset

The offset row is the sigma of 40 samples at tt, 0.366 LSB against 1.0, so a tenth of its margin is 0.063 LSB, and
each sample's figure is held to that. An 8 ns step moves sample 6 by 0.081 LSB and fails. At 4 ns the deck's
reltol of 1e-4 is not needed for accuracy (the default moves no sample by more than 0.026 LSB), but the run is no
faster without it, so it stays.

The deck's typical delay was 193.6 ns, the frame bench's figure before the comparator's last change, so the nominal
column read -0.81 LSB. It is now 177.2 ns, this bench's own nominal delay at tt at the 4 ns step, and the nominal
column reads 0.001 LSB (`signoff sim signoff/adc_column.toml offset --corner tt --schematic --samples 0`). Every
sample moves by the same amount, so the sigma is unchanged.

| setting | time, 8 samples (s) | nominal column_lsb | largest change of samples 1 to 8 | sigma of samples 1 to 8 | decision_level change (mV) |
|---|---|---|---|---|---|
| present: 1 ns | 57.3 | -0.7937 | | 0.3309 | |
| 2 ns | 29.8 | -0.7958 (-0.0021) | 0.0072 | 0.3284 (-0.0026) | -0.002 |
| 4 ns (taken) | 17.8 | -0.8121 (-0.0184) | 0.0152 | 0.3218 (-0.0092) | -0.018 |
| 8 ns | 11.6 | -0.8644 (-0.0707) | 0.0814 | 0.3641 (+0.0331) | -0.069 |
| 4 ns, default reltol | 16.7 | -0.8078 (-0.0141) | 0.0255 | 0.3186 (-0.0123) | -0.014 |
| a tenth of the margin | | 0.063 | 0.063 | 0.063 | 5.6 (1 %) |

### Delay

The ramp run and the 18 step runs of the bisection and the overdrive table all take the step. The step window only
needs to outlast the slowest decision, 0.94 us at 0.5 LSB overdrive at ss, and 2.5 us reads the same figures as
5 us. A 1 us dwell before the step moves the 0.5 LSB delay by 1.5 % at ss and fails, so the dwell stays at 2 us.
threshold_lsb comes from a bisection in steps of 0.039 LSB, and at ss the 4 ns step moves it by one such step. The
overdrive delays are taken against that threshold and move by under 1 %.

| setting | corner | time (s) | td_ns | threshold_lsb | td_overdrive_0p5_ns | td_overdrive_100_ns | largest change of the eight td_overdrive (%) |
|---|---|---|---|---|---|---|---|
| present: 2 ns, window 5 us, dwell 2 us | tt | 73 | 178.17 | 0.391 | 637.7 | 107.2 |  |
| 4 ns | tt | 40 | 178.08 (-0.09) | 0.391 (0) | 633 (-4.7) | 107.7 (+0.48) | 0.74 |
| window 2.5 us | tt | 60 | 178.17 (0) | 0.391 (0) | 637.7 (0) | 107.2 (0) | 0.00 |
| dwell 1 us | tt | 81 | 178.17 (0) | 0.391 (0) | 640 (+2.3) | 107.5 (+0.36) | 0.36 |
| 4 ns, window 2.5 us (taken) | tt | 32 | 178.08 (-0.09) | 0.391 (0) | 633 (-4.7) | 107.7 (+0.48) | 0.74 |
| 4 ns, window 2.5 us, dwell 1 us | tt | 30 | 178.08 (-0.09) | 0.391 (0) | 635.2 (-2.6) | 107.9 (+0.74) | 0.69 |
| present: 2 ns, window 5 us, dwell 2 us | ss | 72 | 233.5 | 0.0391 | 940.4 | 164.5 |  |
| 4 ns | ss | 40 | 233.15 (-0.35) | 0 (-0.039) | 941.6 (+1.2) | 164.5 (-9.0e-03) | 0.15 |
| window 2.5 us | ss | 61 | 233.5 (0) | 0.0391 (0) | 940.4 (0) | 164.5 (0) | 0.00 |
| dwell 1 us | ss | 70 | 233.5 (0) | 0.0391 (0) | 954.8 (+14) | 168.5 (+4) | 2.43 |
| 4 ns, window 2.5 us (taken) | ss | 33 | 233.15 (-0.35) | 0 (-0.039) | 941.6 (+1.2) | 164.5 (-9.0e-03) | 0.15 |
| 4 ns, window 2.5 us, dwell 1 us | ss | 32 | 233.15 (-0.35) | 0 (-0.039) | 956.1 (+16) | 168.5 (+4) | 2.40 |
| present | ff | 76 | 185.7 | 0.742 | 596.2 | 101 |  |
| 4 ns, window 2.5 us (taken) | ff | 35 | 185.63 (-0.07) | 0.742 (0) | 595.9 (-0.32) | 101.1 (+0.067) | 0.11 |
| a tenth of the margin | tt |  | 1.8 (1 %) | 0.039 (one bisection step) | 6.4 (1 %) | 1.1 (1 %) | 1 |
| a tenth of the margin | ss |  | 2.3 (1 %) | 0.039 (one bisection step) | 9.4 (1 %) | 1.6 (1 %) | 1 |

### PSRR

No coarser step passes. The shifts are differences of measures that ngspice keeps to seven significant digits, so at
tt and ff they move in steps of 1 uV, and psrr at tt and ff reads 60.18 dB from a shift of exactly 0.049 mV. A 3 ns
step moves the shifts at tt by 4 uV and 2 uV, and a 4 ns step moves psrr at tt by 2.3 dB. A run to 25.5 us reads the
same figures but saved no time when the present and the shorter run were repeated at every corner. KLU reads the
same figures and takes about a fifth off, so it is the one change.

| setting | corner | time (s) | input_db_1khz | shift_rising_mv | shift_falling_mv | decision_level_mv |
|---|---|---|---|---|---|---|
| present: 2 ns, to 26.5 us | tt | 38 | 60.175 | -0.042 | 0.049 | 8.711 |
| 3 ns | tt | 27 | 59.828 (-0.35) | -0.038 (+4.0e-03) | 0.051 (+2.0e-03) | 8.716 (+5.0e-03) |
| 4 ns | tt | 20 | 57.856 (-2.3) | -0.064 (-0.022) | 0.032 (-0.017) | 8.728 (+0.017) |
| to 25.5 us | tt | 35 | 60.175 (0) | -0.042 (0) | 0.049 (0) | 8.711 (0) |
| KLU (taken) | tt | 29 | 60.175 (0) | -0.042 (0) | 0.049 (0) | 8.711 (0) |
| present: 2 ns, to 26.5 us | ss | 38 | 35.64 | -0.622 | 0.826 | 11.322 |
| 3 ns | ss | 26 | 35.65 (+0.011) | -0.619 (+3.0e-03) | 0.825 (-1.0e-03) | 11.323 (+1.0e-03) |
| 4 ns | ss | 20 | 35.504 (-0.14) | -0.6 (+0.022) | 0.839 (+0.013) | 11.311 (-0.011) |
| to 25.5 us | ss | 35 | 35.64 (0) | -0.622 (0) | 0.826 (0) | 11.322 (0) |
| KLU (taken) | ss | 34 | 35.64 (0) | -0.622 (0) | 0.826 (0) | 11.322 (0) |
| present | ff | 39 | 60.175 | -0.042 | 0.049 | 9.006 |
| KLU (taken) | ff | 29 | 60.175 (0) | -0.042 (0) | 0.049 (0) | 9.006 (0) |
| a tenth of the margin | tt |  | 2.0 | under 0.001 (printed step) | under 0.001 (printed step) | 0.087 (1 %) |
| a tenth of the margin | ss |  | 0.44 (to the stretch limit) | 0.0062 (1 %) | 0.0083 (1 %) | 0.11 (1 %) |

### Kickback

The present 2 ns step reads the one-column kick to well inside its margin, and the printed figures limit the step.
A 16 ns step moves settled_lsb_per_column by 3 % at tt and fails. A run that ends at 15 us instead of 16 us reads the
same figures and saved no time when repeated at every corner. On the 8 ns deck KLU reads the same figures to nine
digits and takes about a quarter off.

| setting | corner | time (s) | lsb_per_column | settled_lsb_per_column | two_columns_lsb |
|---|---|---|---|---|---|
| present: 2 ns, to 16 us | tt | 34 | 0.002101 | 0.0007616 | 0.003485 |
| 4 ns | tt | 19 | 0.002105 (+4.5e-06) | 0.0007645 (+2.9e-06) | 0.003497 (+1.2e-05) |
| 8 ns | tt | 10 | 0.002102 (+1.7e-06) | 0.0007622 (+6.3e-07) | 0.003489 (+3.9e-06) |
| 16 ns | tt | 6.5 | 0.002112 (+1.1e-05) | 0.0007848 (+2.3e-05) | 0.003503 (+1.8e-05) |
| to 15 us | tt | 33 | 0.002101 (0) | 0.0007616 (0) | 0.003485 (0) |
| 8 ns, to 15 us | tt | 10 | 0.002102 (+1.7e-06) | 0.0007622 (+6.3e-07) | 0.003489 (+3.9e-06) |
| 8 ns, KLU (taken) | tt | 8.4 | 0.002102 (+1.7e-06) | 0.0007622 (+6.3e-07) | 0.003489 (+3.9e-06) |
| present: 2 ns, to 16 us | ff | 34 | 0.002336 | 0.001166 | 0.003812 |
| 4 ns | ff | 20 | 0.00234 (+3.3e-06) | 0.001168 (+2.6e-06) | 0.003801 (-1.1e-05) |
| 8 ns | ff | 11 | 0.002336 (-1.8e-08) | 0.001156 (-9.8e-06) | 0.003805 (-7.3e-06) |
| 16 ns | ff | 6.6 | 0.002329 (-6.9e-06) | 0.001166 (+4.3e-07) | 0.003797 (-1.5e-05) |
| to 15 us | ff | 35 | 0.002336 (0) | 0.001166 (0) | 0.003812 (0) |
| 8 ns, to 15 us | ff | 9.7 | 0.002336 (-1.8e-08) | 0.001156 (-9.8e-06) | 0.003805 (-7.3e-06) |
| 8 ns, KLU (taken) | ff | 7.9 | 0.002336 (-1.8e-08) | 0.001156 (-9.8e-06) | 0.003805 (-7.3e-06) |
| present | ss | 32 | 0.001839 | 0.0004955 | 0.00332 |
| 8 ns, KLU (taken) | ss | 7.7 | 0.001841 (+1.5e-06) | 0.0004963 (+7.6e-07) | 0.003339 (+1.9e-05) |
| a tenth of the margin | tt |  | 0.0018 | 7.6e-06 (1 %) | 3.5e-05 (1 %) |
| a tenth of the margin | ff |  | 0.0018 | 1.2e-05 (1 %) | 3.8e-05 (1 %) |

### Frame

td_ns is printed for the sizing without a limit, so it limits the step. An 8 ns step moves it by 1.2 % at tt and
fails. A run that ends at 25.5 us reads the same figures but saves no time.

| setting | corner | time (s) | td_ns | supply_ua | gate_low_margin_v | gate_high_margin_v | time_us |
|---|---|---|---|---|---|---|---|
| present: 2 ns, to 26.5 us | tt | 11 | 181.26 | 1.2038 | 0.5242 | 0.5181 | 24.8791 |
| 4 ns (taken) | tt | 6.0 | 182.52 (+1.3) | 1.2038 (+2.4e-05) | 0.5242 (-7.0e-07) | 0.5181 (-2.0e-06) | 24.8804 (+1.3e-03) |
| 8 ns | tt | 3.7 | 183.46 (+2.2) | 1.204 (+2.1e-04) | 0.5242 (+1.0e-06) | 0.5181 (-4.0e-06) | 24.8813 (+2.3e-03) |
| to 25.5 us | tt | 11 | 181.26 (0) | 1.2038 (0) | 0.5242 (0) | 0.5181 (0) | 24.8791 (0) |
| present: 2 ns, to 26.5 us | ss | 11 | 236.02 | 1.1582 | 0.2102 | 0.4124 | 24.9218 |
| 4 ns (taken) | ss | 6.1 | 236.1 (+0.08) | 1.1582 (+2.2e-05) | 0.2102 (+2.7e-07) | 0.4124 (-1.5e-05) | 24.9219 (+1.0e-04) |
| 8 ns | ss | 4.0 | 236.6 (+0.58) | 1.1582 (+7.1e-05) | 0.2102 (+5.7e-07) | 0.4123 (-2.9e-05) | 24.9224 (+5.5e-04) |
| to 25.5 us | ss | 12 | 236.02 (0) | 1.1582 (0) | 0.2102 (0) | 0.4124 (0) | 24.9218 (0) |
| present | ff | 10 | 186.79 | 1.2948 | 0.7235 | 0.4909 | 24.8995 |
| 4 ns (taken) | ff | 5.5 | 187.8 (+1) | 1.295 (+1.6e-04) | 0.7235 (+2.9e-06) | 0.4909 (0) | 24.9006 (+1.1e-03) |
| a tenth of the margin | tt |  | 1.8 (1 %) | 0.080 | 0.052 | 0.052 | 0.25 (1 %) |
| a tenth of the margin | ss |  | 2.4 (1 %) | 0.084 | 0.021 | 0.041 | 0.25 (1 %) |
| a tenth of the margin | ff |  | 1.9 (1 %) | 0.071 | 0.072 | 0.049 | 0.25 (1 %) |

### Ceiling

The gate margins and the ramp's top move by under 0.0003 V up to a 64 ns step. The 32 ns step was taken because the
64 ns step saved no more time. The run ends at 25 us, the end of every measure.

| setting | corner | time (s) | gate_low_margin_v | gate_high_margin_v | ramp_top_v |
|---|---|---|---|---|---|
| present: 2 ns, to 26.5 us | tt | 9.9 | 0.71267 | 0.3774 | 1.78532 |
| 4 ns | tt | 5.9 | 0.71268 (+5.3e-06) | 0.37741 (+8.0e-06) | 1.78531 (-1.1e-05) |
| 8 ns | tt | 4.9 | 0.71269 (+1.3e-05) | 0.37741 (+1.0e-05) | 1.78531 (-8.0e-06) |
| 16 ns | tt | 2.4 | 0.7127 (+2.3e-05) | 0.37743 (+3.6e-05) | 1.78526 (-5.4e-05) |
| 32 ns | tt | 1.8 | 0.71272 (+4.3e-05) | 0.37745 (+5.0e-05) | 1.78524 (-8.0e-05) |
| 64 ns | tt | 1.5 | 0.71274 (+6.2e-05) | 0.37761 (+2.1e-04) | 1.7849 (-4.2e-04) |
| to 25 us | tt | 10 | 0.71267 (0) | 0.3774 (-1.0e-06) | 1.78532 (+3.0e-06) |
| 8 ns, to 25 us | tt | 3.3 | 0.71269 (+1.3e-05) | 0.3774 (+5.0e-06) | 1.78532 (+3.0e-06) |
| 32 ns, to 25 us (taken) | tt | 1.6 | 0.71272 (+4.3e-05) | 0.37741 (+1.1e-05) | 1.78532 (+4.0e-06) |
| present: 2 ns, to 26.5 us | ff | 11 | 0.74122 | 0.2013 | 1.91651 |
| 4 ns | ff | 8.0 | 0.74122 (+1.0e-07) | 0.20131 (+5.0e-06) | 1.9165 (-1.0e-05) |
| 8 ns | ff | 3.7 | 0.74122 (+3.0e-07) | 0.20131 (+4.0e-06) | 1.9165 (-5.0e-06) |
| 16 ns | ff | 2.3 | 0.74123 (+8.0e-07) | 0.20132 (+1.9e-05) | 1.91647 (-4.4e-05) |
| 32 ns | ff | 2.0 | 0.74123 (+5.0e-07) | 0.20131 (+6.0e-06) | 1.91649 (-2.2e-05) |
| 64 ns | ff | 2.4 | 0.74123 (+6.0e-07) | 0.20144 (+1.3e-04) | 1.91618 (-3.3e-04) |
| to 25 us | ff | 11 | 0.74122 (0) | 0.2013 (-1.0e-06) | 1.91651 (+2.0e-06) |
| 8 ns, to 25 us | ff | 3.4 | 0.74122 (+3.0e-07) | 0.2013 (+1.0e-06) | 1.91651 (+2.0e-06) |
| 32 ns, to 25 us (taken) | ff | 1.7 | 0.74123 (+5.0e-07) | 0.2013 (-6.0e-06) | 1.91651 (+4.0e-06) |
| present | ss | 11 | 0.40894 | 0.58165 | 1.61429 |
| 32 ns, to 25 us (taken) | ss | 1.7 | 0.40893 (-1.4e-05) | 0.58167 (+1.9e-05) | 1.61429 (+1.0e-06) |
| a tenth of the margin | tt |  | 0.071 | 0.038 | 0.018 (1 %) |
| a tenth of the margin | ff |  | 0.074 | 0.020 | 0.019 (1 %) |

### Noise

The bench runs .ac and .noise and no transient. Ten points a decade instead of 20 moves every figure by under 1 %
but saves no time, so the deck keeps 20.

| setting | corner | time (s) | input_lsb | conversion_uv | sampled_uv | bandwidth_mhz |
|---|---|---|---|---|---|---|
| present: 20 points a decade | tt | 1.6 | 0.2088 | 163.3 | 122.1 | 1.373 |
| 10 points a decade | tt | 1.6 | 0.2095 (+6.9e-04) | 163.8 (+0.54) | 122.5 (+0.4) | 1.382 (+9.1e-03) |
| present: 20 points a decade | ff | 1.6 | 0.2872 | 231.4 | 158.5 | 1.537 |
| 10 points a decade | ff | 1.5 | 0.2882 (+9.5e-04) | 232.2 (+0.77) | 159 (+0.52) | 1.548 (+0.01) |
| a tenth of the margin | tt |  | 0.014 | 1.6 (1 %) | 1.2 (1 %) | 0.014 (1 %) |
| a tenth of the margin | ff |  | 0.0063 | 2.3 (1 %) | 1.6 (1 %) | 0.015 (1 %) |
