# Ramp generator

The ramp generator is shared by the 16 signal columns and the reference column. It is drawn in `xschem/ramp.sch`
from the primitives (mirror_ramp_p, mirror_fine_p, mirror_p_m, caparray_l, ring_dnw_reset) and kit devices, and is
held on its schematic in `signoff/adc_column.toml` until the column is laid out. The sheet is written by
`xschem/make_ramp_sch.py`, so changes go into the script and the sheet is written again.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| RESET | in | high during reset, auto-zero and hand-over; holds RAMP at VSS |
| TRIM12 to TRIM0 | in | slope trim, TRIM12 to TRIM6 coarse (TRIM6 least significant), TRIM5 to TRIM0 fine |
| RAMP | out | ramp to the columns, 0 V to 1.15 V |
| IBN | out | comparator bias line, the gate of eight nfet units (W 1 um, L 4 um) carrying the trimmed current |

## Reference

A beta multiplier in weak inversion sets the reference current: an nfet diode (W 4 um, L 2 um) against eight such
devices whose common source sits on a res_xhigh_po resistor (W 0.35 um, L 245 um), under the pfet reference of
mirror_ramp_p (eight units) and its eight-unit copy. The current is n U_T ln 8 / R, about 38 nA at tt, so it follows
T/R. The pfet cascodes of both mirrors take VCAS from a replica of one mirror unit over two triode pfets (W 0.42 um,
L 10 um), fed by an nfet copy of the reference, as in the comparator.

The loop has a zero-current state, so a start-up circuit senses it at DC. A chain of twenty pfets (W 0.5 um,
L 20 um) with their gates on VSS pulls the node st up with a few tens of nA, and four copies of the reference nfet pull it
down once the reference runs. While st is high, two nfets pull the pfet gate line and VCAS down and start the loop.
In operation st sits a few mV above VSS and the injection devices are off. The chain is W 0.5 um rather than the
kit's minimum, because the kit's pfet_01v8 model bin at W 0.42 um, L 20 um has a negative Pclm at ss and -40 C, and
ngspice stops on it.

## Trim

The trimmed current is

I_t = u (42 + coarse + fine / 42), with u = I_ref / 8,

so the coarse code (0 to 127) sets 0.496 to 1.996 of the nominal 84.7 u in steps of 1.18 %, and the six fine bits
add up to 1.5 coarse steps in steps of 0.028 %. The base of 42 units and the seven binary coarse legs (1 to 64
units) are outputs of mirror_ramp_p. Its one-unit output feeds an nfet mirror that draws u out of mirror_fine_p's
reference of 42 units, whose binary outputs of 1 to 32 units are the fine legs. Each leg reaches the summing node
through an nfet switch (W 0.42 um, L 0.15 um) on its trim bit. The summing node is IBN, the gate of eight nfet units,
so each column's bias device (W 1 um, L 4 um) copies I_t / 8.

## Ramp output

Eight nfet units on IBN copy I_t out of the reference of mirror_p_m, whose cascoded output drives RAMP into caparray_l
(2.1 pF) and the columns' input networks, the sizing's load of about 8.8 pF in all; the converter's RAMP node is
larger. Its cascodes take their own VCAS from a replica of one of its units. The reset switch is the nfet of
ring_dnw_reset (eight fingers of W 3.5 um, L 0.18 um) in an isolated p-well inside deep n-well, ringed by n-well and
substrate taps. At 4 um it left the ramp 0.81 LSB up one clock after the hand-over at tt (P3 in
`doc/design_review.rst`). At L 0.15 um its leakage at ff and 85 C rose by 0.35 nA over the ramp and bowed it 0.124 LSB
(P5); the kit's bin at L 0.18 um leaks a fifth as much per um, and the width was raised from 16 um to 28 um to keep
the hand-over settled at ss.

Each column's bias device copies I_t / 8, which is 53 nA at the nominal 427 nA, against the 50 nA share that the
comparator's benches take. With that share the frame bench reads 4.5 % to 5.9 % more comparator current, 1.37 uA at
ff against 1.29 uA (the comparator notes, section Bias).

## Calibration in the benches

The linearity, bow and hand-over benches start at coarse 42, fine 28, read the trimmed current at the operating
point, and set the code that gives one LSB a clock on the columns' typical load (caparray_l's 2.06 pF and 6.7 pF
of columns at tt, scaled with the corner's MiM capacitance), as the calibration does on the chip. The trim sources
are altered in place, so the circuit keeps its one parse. The codes were coarse 47, fine 24 at tt, 112, 3 at ss and
12, 29 at ff. The slope on the linear stand-in then reads 49.4, 47.5 and 50.8 mV/us against 48.4 mV/us, and under
17 columns 46.6, 45.0 and 47.5 mV/us, because the columns load RAMP with more than their typical 6.7 pF.

## Results

From `signoff run signoff/adc_column.toml -j 8` on the schematic netlists, primitives included, at commit
"Ramp benches calibrated per corner" on the ramp-generator branch. Rows held on the schematic fail as rows until the
ramp generator is laid out and stand on `signoff/pending`. The start-up rows were run again with `signoff sim
signoff/adc_column.toml startup --schematic` at each corner, after the start-up deck took reltol 1e-4: at the
default 1e-3 the forced run at ff drifted 2 % and read its whole window with the default solver. startup_forced is
from the probed deck (Accuracy probes). The ramp_inl and ramp_dnl rows now come from the ramp of the converter's
linearity frame (doc/conversion.md), with 15 columns deciding together near mid-scale, from `signoff sim
signoff/adc_column.toml linearity --schematic` at each corner; the 17-column ramp bench with the inputs spread over
the range, which read 3.16, 2.53 and 3.67 LSB and 0.011, 0.147 and 0.013 LSB, was replaced by it.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| ramp_power (uW, stretch) | 2.51 | 1.45 | 4.00 | 15 |
| startup_ramp (us after VDD settles, own) | 0 | 0 | 0 | 100 |
| startup_forced (us, own) | 44.8 | 62.1 | 33.0 | 100 |
| startup_leak (ppm, own) | 5.1 | 0.01 | 142 | 1000 |
| ramp_bow, generator alone (LSB, own) | 0.006 | 0.008 | 0.035 | 0.1 |
| ramp_inl, under 17 columns (LSB, own) | 4.58 | 3.22 | 5.00 | 0.5 |
| ramp_dnl, under 17 columns (LSB, own) | 0.024 | 0.120 | 0.019 | 0.1 |
| handover_settle (LSB, own) | 0.027 | 0.052 | 0.037 | 0.1 |
| handover_difference (LSB, own) | 0.0023 | 0.0023 | 0.0029 | 0.1 |
| ramp slope at coarse 64, fine 0 (V/us, printed) | 0.0582 | 0.0328 | 0.0970 | |

| row, 40 mismatch samples at tt | least | samples below 0 | limit |
|---|---|---|---|
| trim_overlap (fine steps, own) | -15.2 | 2 | at least 0 |
| trim_coarse_rise (fine steps, own) | 11.9 | 0 | at least 0 |

The overlap bench holds RAMP at 0.55 V with RESET low and reads the output current at the four codes of the carry
from one parse, so one sample keeps its mismatch at every code; the slopes stand in the ratio of these currents.
Each current passes through a control variable of six digits, about 1 pA, so the figures resolve about 0.01 fine
steps.

The ramp under 17 columns bows by several LSB although the generator alone does not (P2), its slope swings for
2 us after the hand-over at ss (P6), and the fine range does not always overlap the coarse 63 to 64 carry under
mismatch (P1). All three stand on `signoff/pending`. The cascode fault raises the generator's own bow to 0.200,
0.221 and 0.241 LSB at tt, ss and ff, and sign-off catches it.

## Trim table

`tests/cases/ramp/trim_table.csv` holds the slope at the lowest, middle and top codes and at every fine code around
the middle, at tt, ss and ff and at -40 C, 27 C and 85 C, with VDD at 1.8 V and typical passives. It is made by
`tests/cases/ramp/make_trim_table.py` from `benches/ramp_trim.sp`, outside CI, and the behavioural ramp model of the
column is to be fitted to it. It was made on the schematic before the start-up chain was widened and the reset switch
enlarged and lengthened, and has not been made again since. The start-up chain is outside the slope's path; the
reset switch's leakage, at most 0.35 nA over the ramp at ff and 85 C, moves the slope by under 0.1 %.

## Corner crossings

`benches/ramp_crossings.sh` runs the trim bench at the nominal code outside CI and gives the trim that each crossing
needs at 49.7 MHz.

| process, supply, temperature, passives | trimmed current (nA) | slope (mV/us) | trim needed |
|---|---|---|---|
| tt, 1.80 V, 27 C, typical | 401 | 46.8 | 1.04 |
| ss, 1.62 V, -40 C, low | 361 | 46.5 | 1.05 |
| ff, 1.98 V, 85 C, high | 421 | 44.2 | 1.10 |
| ss, 1.62 V, -40 C, high | 265 | 26.3 | 1.85 |
| ff, 1.98 V, 85 C, low | 574 | 77.9 | 0.62 |
| ss, 1.98 V, 85 C, high | 420 | 43.9 | 1.11 |
| ff, 1.62 V, -40 C, low | 363 | 47.0 | 1.03 |
| sf, 1.62 V, -40 C, high | 265 | 26.4 | 1.84 |
| fs, 1.98 V, 85 C, low | 573 | 77.7 | 0.63 |

On the trim bench's typical load every crossing needs a trim inside 0.5 to 2.0. With the primitives' extracted
netlists the converter's RAMP node at ss needs more than the top code.

## Unit tests

`tests/test_ramp_trim.py` and `tests/test_ramp_linearity.py` run the trim, overlap, bow and hand-over benches on
stand-ins for the generator and the comparator, so that the decks' own measurements and control-block arithmetic
are tested in well under a second a run. The stand-ins are written by `tests/cases/ramp/make_ramp_stubs.py`.

| stand-in | behaviour |
|---|---|
| `ramp_stub.spice` | u (42 + coarse + fine / 42) from the trim bits, with u = 4.737 nA (it calibrates to coarse 47, fine 24 at tt), into eight kit nfet units on IBN and into RAMP with its own 2.06 pF; off while RESET is high, when RAMP is held 0.02 LSB above VSS |
| `ramp_stub_overlap_*`, `ramp_stub_rise_*` | the coarse 64 leg changed, so that the carry reads half a fine step either side of 0 |
| `ramp_stub_bow_past`, `ramp_stub_bow_inside` | an output conductance that bows the ramp by 0.105 and -0.095 LSB |
| `ramp_stub_garbled.spice` | a continuation mark lost |
| `comparator_stub.spice` | 0.39 pF from RAMP to VSS |

The hand-over cases move the stub's VSS against the columns' VSS in each frame, to start levels just past 0.1 LSB
in both orders and just inside it. The generator itself runs three times, at tt: the trim bench at coarse 64,
fine 0, whose slope is compared with I/C from the kit's capacitance and with the hand unit current of 4.7 nA, and
the overlap bench at mismatch seeds 25 (the least overlap of the sign-off's 40 samples, a listed miss) and 1.
These runs take KLU, which reads the same figures as the default solver on both decks.

## Accuracy probes

Every ramp bench runs at the coarsest numerical setting that moves none of its figures by a tenth of their margin,
at tt and at the corner with the least margin. The margin is a figure's distance to its limit at that corner, and a
printed figure without a limit must move by less than 1 %. Each setting was run on an edited copy of the deck with
`signoff sim signoff/adc_column.toml BENCH --corner CORNER --schematic` (the overlap bench with `--samples 0` and
`--samples 4`). The present and the taken decks were then run again at tt, ss and ff one after the other, and those
runs give the third corner's row in each table. Times are the CPU seconds of one run on one core. On this shared
machine the same run took up to half as long again from one repeat to the next, so a coarser setting that passes
but saves no time was not taken.

| bench | present (s) | taken (s) | taken setting |
|---|---|---|---|
| startup | 319 | 85 | forced run 2 us, rise 16 us, breakpoints every 2 us after the rise |
| ramp_handover | 237 | 115 | breakpoint grid 3.2 ns |
| ramp_bow | 68 | 43 | largest step 40 ns, run to 1.15 V |
| power | 33 | 15 | largest step 400 ns, KLU |
| ramp_trim | 27 | 16 | KLU |
| ramp_overlap, 8 samples | 89 | 47 | KLU |

The times are summed over tt, ss and ff, or over samples 1 to 8 at tt. The 40 samples of the overlap bench in a
whole run take five times the eight.

### Start-up

The supply-rise run sets the cost. At ff its 4 us steps took most of a 225 s run, at more than ten Newton
iterations a step, and most of those steps lie in the first 3 ms of the rise, where the supply is low. A 16 us
step moves startup_ramp_from_rise_us by 9 us at ff, against 1 % of 9.2 ms. A 32 us step moves it by 186 us at tt and
fails. The forced run's 2 us step moves startup_forced_us by at most 1.2 us, against a tenth of the margin of 3.7 us
at ss, and takes a quarter off its Newton iterations (ngspice `rusage` at tt and ff). A 4 us forced step also passes
but saved no more time. Ending the forced run 200 us after the kick moves startup_forced_us by 8 us at ss, because
the reference is still settling then, and fails.

The deck's grid of edges every 1 us after the end of the rise was a repeated pulse, and ngspice set breakpoints at
its first edges alone, so the run after the rise stepped at its largest step (4 us at ff, read from the run's time
points). The nominal figures do not see this, because the reference settles before the rise ends, but the
start-up tests that hold the loop off past the end of the rise do. With a 16 us step and the pulse grid, the late
case read 94.4 us where it must read above 100 us. The grid is now a repeated pwl, as in the hand-over bench, which
sets a breakpoint every 2 us from 10 us before the end of the rise. The deferred cases then read within 1.3 us of a
run that steps 2 us over the whole rise, closer than the present deck.

| rise run | late case (us) | early case (us) |
|---|---|---|
| present: 4 us, pulse grid | 106.7 | 89.9 |
| 2 us, pulse grid | 107.8 | 93.2 |
| 8 us, pulse grid | 100.4 | |
| 16 us, pulse grid | 94.4 | 81.4 |
| 16 us, breakpoints every 2 us (taken) | 109.1 | 93.1 |
| 32 us, breakpoints every 2 us | 108.9 | 93.1 |

These are the decks of `test_rise_startup_near_limit_lands_on_its_side` at tt, run with `ngspice -b`. The late
case must read above 100 us and the early case below it.

startup_ramp_us reads 0 at every setting, and startup_sense_na moves by under 1e-6 nA, so neither is in the next
table. KLU made the forced run at ff 2.5 times faster, but its rise run at ff with 4 us steps had not ended after 7
minutes, against 3.5 minutes with the default solver, and was stopped. The deck keeps the default solver.

| setting | corner | time (s) | startup_forced_us | startup_leak_ppm | startup_ramp_from_rise_us |
|---|---|---|---|---|---|
| present: forced 1 us, rise 4 us | tt | 41 | 45.91 | 5.113 | 9315.9 |
| rise 8 us | tt | 37 | 45.91 (0) | 5.113 (0) | 9319.6 (+3.7) |
| rise 16 us | tt | 29 | 45.91 (0) | 5.113 (0) | 9314.7 (-1.3) |
| rise 32 us | tt | 24 | 45.91 (0) | 5.113 (0) | 9502.3 (+186) |
| forced 2 us, rise 16 us, 2 us breakpoints (taken) | tt | 27 | 44.82 (-1.1) | 5.113 (-7.7e-07) | 9314.7 (-1.3) |
| forced 4 us, rise 16 us | tt | 27 | 43.75 (-2.2) | 5.113 (-1.9e-05) | 9314.7 (-1.3) |
| forced run to 450 us, rise 16 us | tt | 29 | 46.91 (+1) | 5.109 (-4.5e-03) | 9218.7 (-97) |
| present: forced 1 us, rise 4 us | ss | 53 | 63.3 | 0.01452 | 9375.5 |
| rise 8 us | ss | 31 | 63.3 (0) | 0.01452 (0) | 9378.2 (+2.7) |
| rise 16 us | ss | 31 | 63.3 (0) | 0.01452 (0) | 9369.5 (-6) |
| rise 32 us | ss | 27 | 63.3 (0) | 0.01452 (0) | 9352.7 (-23) |
| forced 2 us, rise 16 us, 2 us breakpoints (taken) | ss | 24 | 62.06 (-1.2) | 0.01452 (+3.9e-08) | 9369.5 (-6) |
| forced 4 us, rise 16 us | ss | 27 | 61.6 (-1.7) | 0.01452 (+4.6e-07) | 9369.5 (-6) |
| forced run to 450 us, rise 16 us | ss | 24 | 71.3 (+8) | 0.01454 (+2.1e-05) | 9129.5 (-246) |
| present: forced 1 us, rise 4 us | ff | 225 | 33.31 | 141.7 | 9231.1 |
| rise 8 us | ff | 56 | 33.31 (0) | 141.7 (0) | 9228 (-3.1) |
| rise 16 us | ff | 34 | 33.31 (0) | 141.7 (0) | 9221.9 (-9.2) |
| rise 32 us | ff | 49 | 33.31 (0) | 141.7 (0) | 9277.7 (+47) |
| forced 2 us, rise 16 us, 2 us breakpoints (taken) | ff | 34 | 33.04 (-0.27) | 141.8 (+0.062) | 9221.9 (-9.2) |
| forced 4 us, rise 16 us | ff | 41 | 31.79 (-1.5) | 141.8 (+0.046) | 9221.9 (-9.2) |
| forced run to 450 us, rise 16 us | ff | 34 | 33.31 (0) | 141.6 (-0.091) | 9189.9 (-41) |
| a tenth of the margin | tt |  | 5.4 | 99 | 93 (1 %) |
| a tenth of the margin | ss |  | 3.7 | 100 | 94 (1 %) |
| a tenth of the margin | ff |  | 6.7 | 86 | 92 (1 %) |

### Hand-over

Besides the operating points, the breakpoints every grid step from just before the hand-over set the cost. A 6.4 ns
grid moves start_reference_low_lsb by 1.5 % at tt and fails. The calibrated codes are the same at every setting.

| setting | corner | time (s) | handover_settle_lsb | handover_difference_lsb | start_reference_low_lsb | start_reference_high_lsb |
|---|---|---|---|---|---|---|
| present: 0.2 ns | tt | 73 | 0.02661 | 0.002298 | -0.02432 | -0.02661 |
| 0.4 ns | tt | 50 | 0.02662 (+2.6e-06) | 0.0023 (+1.1e-06) | -0.02432 (-1.4e-06) | -0.02662 (-2.6e-06) |
| 0.8 ns | tt | 42 | 0.02662 (+4.3e-06) | 0.002299 (+9.2e-07) | -0.02432 (-3.4e-06) | -0.02662 (-4.3e-06) |
| 1.6 ns | tt | 31 | 0.02664 (+2.6e-05) | 0.002302 (+3.2e-06) | -0.02434 (-2.3e-05) | -0.02664 (-2.6e-05) |
| 3.2 ns (taken) | tt | 33 | 0.02676 (+1.4e-04) | 0.002301 (+2.0e-06) | -0.02446 (-1.4e-04) | -0.02676 (-1.4e-04) |
| 6.4 ns | tt | 34 | 0.02699 (+3.8e-04) | 0.002317 (+1.8e-05) | -0.02468 (-3.6e-04) | -0.02699 (-3.8e-04) |
| present: 0.2 ns | ss | 89 | 0.05209 | 0.002307 | 0.04978 | 0.05209 |
| 0.4 ns | ss | 62 | 0.05207 (-1.4e-05) | 0.002304 (-3.0e-06) | 0.04977 (-1.1e-05) | 0.05207 (-1.4e-05) |
| 0.8 ns | ss | 51 | 0.05209 (+7.4e-06) | 0.002305 (-2.8e-06) | 0.04979 (+1.0e-05) | 0.05209 (+7.4e-06) |
| 1.6 ns | ss | 43 | 0.05217 (+8.9e-05) | 0.002332 (+2.5e-05) | 0.04984 (+6.4e-05) | 0.05217 (+8.9e-05) |
| 3.2 ns (taken) | ss | 45 | 0.05202 (-6.4e-05) | 0.002301 (-6.1e-06) | 0.04972 (-5.8e-05) | 0.05202 (-6.4e-05) |
| 6.4 ns | ss | 42 | 0.05189 (-1.9e-04) | 0.002292 (-1.5e-05) | 0.0496 (-1.8e-04) | 0.05189 (-1.9e-04) |
| present | ff | 75 | 0.03659 | 0.002875 | -0.03371 | -0.03659 |
| 3.2 ns (taken) | ff | 37 | 0.03674 (+1.5e-04) | 0.00288 (+4.7e-06) | -0.03386 (-1.5e-04) | -0.03674 (-1.5e-04) |
| a tenth of the margin | tt |  | 0.0073 | 0.0098 | 0.00024 (1 %) | 0.00027 (1 %) |
| a tenth of the margin | ss |  | 0.0048 | 0.0098 | 0.00050 (1 %) | 0.00052 (1 %) |

### Bow

The deck linearizes the ramp onto the counter's clock, so the largest step only sets how finely the ramp between
two edges is followed. An 80 ns step moves the printed ramp_dnl_lsb by 2 % at tt and fails. KLU moves ramp_inl_lsb
by 0.00095 LSB and ramp_dnl_lsb by 8 % at tt, so the bow bench keeps the default solver. The run to 1.15 V reads the
same samples as the run to 1.3 V, because the fit stops at 1.05 V and the calibrated slope on the linear stand-in is
within 2 % of its aim at every corner.

| setting | corner | time (s) | ramp_inl_lsb | ramp_dnl_lsb | ramp_slope_v_per_us |
|---|---|---|---|---|---|
| present: 20 ns, to 1.3 V | tt | 34 | 0.006748 | 6.695e-05 | 0.0493581 |
| 40 ns | tt | 18 | 0.006808 (+6.0e-05) | 6.73e-05 (+3.6e-07) | 0.0493581 (0) |
| 80 ns | tt | 12 | 0.00686 (+1.1e-04) | 6.834e-05 (+1.4e-06) | 0.049358 (-1.0e-07) |
| KLU | tt | 20 | 0.005795 (-9.5e-04) | 6.143e-05 (-5.5e-06) | 0.0493582 (+1.0e-07) |
| to 1.15 V | tt | 24 | 0.006748 (0) | 6.695e-05 (0) | 0.0493581 (0) |
| 40 ns, to 1.15 V (taken) | tt | 16 | 0.006808 (+6.0e-05) | 6.73e-05 (+3.6e-07) | 0.0493581 (0) |
| present: 20 ns, to 1.3 V | ff | 29 | 0.03534 | 0.0001863 | 0.0507648 |
| 40 ns | ff | 19 | 0.03528 (-6.7e-05) | 0.0001859 (-3.8e-07) | 0.0507648 (0) |
| 80 ns | ff | 17 | 0.0351 (-2.5e-04) | 0.0001857 (-6.0e-07) | 0.0507648 (0) |
| KLU | ff | 18 | 0.03534 (-2.7e-06) | 0.0001862 (-9.8e-08) | 0.0507648 (0) |
| to 1.15 V | ff | 28 | 0.03534 (0) | 0.0001863 (0) | 0.0507648 (0) |
| 40 ns, to 1.15 V (taken) | ff | 16 | 0.03528 (-6.7e-05) | 0.0001859 (-3.8e-07) | 0.0507648 (0) |
| present | ss | 21 | 0.007928 | 7.426e-05 | 0.0475196 |
| taken | ss | 15 | 0.007884 (-4.4e-05) | 7.414e-05 (-1.2e-07) | 0.0475195 (-1.0e-07) |
| a tenth of the margin | tt |  | 0.0093 | 6.7e-07 (1 %) | 0.00049 (1 %) |
| a tenth of the margin | ff |  | 0.0065 | 1.9e-06 (1 %) | 0.00051 (1 %) |

### Power

Above 400 ns the step control sets the step, and 800 ns and 1600 ns read the same figures as each other in the same
time.

| setting | corner | time (s) | ramp_uw | ibn_columns_ua |
|---|---|---|---|---|
| present: 50 ns | tt | 14 | 2.50689 | 0.946427 |
| 100 ns | tt | 9.1 | 2.50689 (0) | 0.946427 (+1.0e-07) |
| 200 ns | tt | 7.7 | 2.50689 (0) | 0.946428 (+2.0e-07) |
| 400 ns | tt | 6.7 | 2.50689 (+1.8e-06) | 0.946428 (+4.0e-07) |
| KLU | tt | 7.6 | 2.50689 (+7.2e-06) | 0.946432 (+4.9e-06) |
| 200 ns, KLU | tt | 5.7 | 2.5069 (+1.6e-05) | 0.946432 (+4.5e-06) |
| 400 ns, KLU (taken) | tt | 5.1 | 2.5069 (+1.6e-05) | 0.946432 (+5.0e-06) |
| 800 ns, KLU | tt | 4.8 | 2.50691 (+2.0e-05) | 0.946432 (+5.0e-06) |
| 1600 ns, KLU | tt | 5.1 | 2.50691 (+2.0e-05) | 0.946432 (+5.0e-06) |
| present: 50 ns | ff | 13 | 4.0002 | 1.34986 |
| 100 ns | ff | 10 | 4.00021 (+1.4e-05) | 1.34986 (-1.0e-06) |
| 200 ns | ff | 9.6 | 4.00023 (+3.6e-05) | 1.34986 (-1.0e-06) |
| 400 ns | ff | 6.9 | 4.00025 (+5.0e-05) | 1.34986 (0) |
| KLU | ff | 8.6 | 4.00021 (+1.2e-05) | 1.34987 (+7.0e-06) |
| 200 ns, KLU | ff | 5.9 | 4.00026 (+6.5e-05) | 1.34987 (+7.0e-06) |
| 400 ns, KLU (taken) | ff | 4.8 | 4.00027 (+7.3e-05) | 1.34987 (+8.0e-06) |
| 800 ns, KLU | ff | 5.1 | 4.00024 (+4.8e-05) | 1.34987 (+8.0e-06) |
| 1600 ns, KLU | ff | 5.2 | 4.00024 (+4.8e-05) | 1.34987 (+8.0e-06) |
| a tenth of the margin | tt |  | 1.25 | 0.0095 (1 %) |
| a tenth of the margin | ff |  | 1.10 | 0.013 (1 %) |

### Trim slope

The slope transient's step and length cost almost nothing, because the operating point and the setup of the
generator's transistors take most of the run. A 4 us step and a run to 40 us save no time and are not taken. KLU
takes about a third off.

| setting | corner | time (s) | slope_v_per_us | trimmed_na |
|---|---|---|---|---|
| present: 2 us, to 100 us, Sparse | tt | 11 | 0.0582382 | 501.803 |
| 4 us | tt | 11 | 0.0582382 (0) | 501.803 (0) |
| to 40 us | tt | 10 | 0.0582393 (+1.1e-06) | 501.803 (0) |
| KLU (taken) | tt | 7.5 | 0.0582382 (0) | 501.803 (+3.0e-07) |
| present: 2 us, to 100 us, Sparse | ss | 11 | 0.0327695 | 331.455 |
| 4 us | ss | 12 | 0.0327695 (0) | 331.455 (0) |
| to 40 us | ss | 11 | 0.0327699 (+3.4e-07) | 331.455 (0) |
| KLU (taken) | ss | 8.9 | 0.0327695 (0) | 331.455 (+1.9e-05) |
| a tenth of the margin | tt |  | 0.00058 (1 %) | 5.0 (1 %) |
| a tenth of the margin | ss |  | 0.00033 (1 %) | 3.3 (1 %) |

### Trim overlap

A sample is four operating points of the generator. With the default solver they took 6.8 s of an 11 s run of
sample 1, against 1.9 s with KLU (ngspice `rusage` on the deck of that run). The setup of about 1,400 kit
transistors takes the rest. KLU reads both figures to every printed digit in the nominal run and in samples 1 to 8.

| setting | run | time (s) | trim_overlap_fine_steps | trim_coarse_rise_fine_steps |
|---|---|---|---|---|
| present: default solver | nominal | 15.9 | 24.785568587 | 38.214431413 |
| KLU (taken) | nominal | 8.8 | 24.785568587 (0) | 38.214431413 (0) |
| present: default solver | samples 1 to 4 | 56.2 | 35.75, 31.31, 23.72, 31.64 | 27.25, 31.70, 39.29, 31.37 |
| KLU (taken) | samples 1 to 4 | 28.6 | each 0 | each 0 |
| present: default solver | samples 1 to 8 | 88.9 | | |
| KLU (taken) | samples 1 to 8 | 46.6 | each 0 | each 0 |
| a tenth of the margin | samples 1 to 8 | | 1.66 or more | 1.89 or more |

## Integrator study

Issue 20 replaces the ramp output above with the plan's precharged Miller integrator. The cell in `xschem/ramp.sch`
is still the first cut: the integrator exists only in a study script outside CI, `benches/integrator_study.py`,
which keeps the reference, start-up, cascode bias and trim legs of `build/spice/ramp.spice` and puts the integrator
in place of the ramp output. One run is one frame on a linear 7.2 pF stand-in for the 17 columns, and prints the
ramp's INL and DNL at the clock edges from 0.05 V to 1.05 V and its slope:

    python3 benches/integrator_study.py tt 27 1.8 50 4 '{"CC": 23}'

The codes below give about 1 LSB a clock at each corner (48.3 to 48.6 mV/us). They were picked by hand from one run
at another code, not by the calibration, and no other load, column or mismatch was run.

### The study cell

| part | devices |
|---|---|
| sink from X | eight nfet units on IBN (W 1 um, L 4 um), the trimmed current |
| VX | a reference copy (pfet W 2 um, L 1 um from the bias line) through an nfet diode into two res_xhigh_po of L 181 um, filtered by a pfet gate in accumulation (W 16 um, L 16 um); 0.251 V at tt |
| stage 1 | folded cascode: pfet_01v8 pair W 20 um, L 0.5 um with its n-well on the common source, four tail units (0.37 uA), four sink units a side, nfet cascodes on a diode lifted by a resistor, pfet mirror load |
| stage 2 | four pfet_01v8 units (W 2 um, L 1 um), a common-source stage, into OUT |
| output switch | transmission gate from OUT to RAMP, open during RESET |
| Cc | one MiM device of 23 um (1.06 pF) straight from RAMP to stage 1's output; `CC_SWITCH` puts it behind a gate that grounds its plate during RESET |
| Cc2 | MiM between OUT and stage 1's output during RESET only |
| Miller-current cancel | one trimmed-current copy that sinks Cc times the slope from stage 1's output in ramp frames |
| dummy line load | seven trimmed-current copies on OUT during RESET, so that the output current does not step at RESET falling |
| reset steps | a reference copy charges a gate capacitor after RESET rises (D, about 0.5 us); step 1 (RESET and not D) shorts the capacitor into the held line and puts the amplifier's input on OUT; step 2 joins X to OUT in unity gain; RESET falling opens the unity gain and closes the output switch |
| integrating capacitor | one MiM device of 65.8 um, 8.66 pF, between X and RAMP |

### Results on the linear stand-in

INL in LSB at the codes above, DNL in brackets for the committed cell.

| variant | tt, (50, 4) | ss, (81, 0) | ff, (32, 29) |
|---|---|---|---|
| committed: Cc 1.06 pF (side 23 um) straight from RAMP to stage 1's output, one cancel unit | 0.403 (0.027) | 0.546 (0.033) | 0.296 (0.021) |
| Cc 0.81 pF (20 um) | 2.31 | 1.50 | 2.67 |
| Cc 1.35 pF (26 um) | 1.36 | | |
| Cc 1.80 pF (30 um) | 2.09 | | |
| a res_xhigh_po of L 10 um, or of L 20 um, in series with Cc | 0.877, 1.93 | | |
| the integrating capacitor as eight MiM devices of Cc's side | 0.541 | 0.651 | 0.522 |
| the same with devices of 23.3 um | 0.270 | | |
| Cc through a transmission gate of 2/4 um, its plate grounded during RESET | 0.742 | 5.41 | 0.730 |
| gated Cc of 0.65 pF with one cancel unit, and with none | 3.89, 7.89 | | |
| gated Cc of 2.05 pF with two cancel units | 5.38 | | |
| gated Cc of 4.23 pF with four cancel units | 11.6 | | |
| gated Cc, output gate 16/32 um and Cc gate 8/16 um | 3.27 | 2.40 | 4.60 |
| output switch as a pfet in common gate (W 8 um), OUT a threshold above RAMP | 0.704 | | |
| the same with four sink units on OUT (about 0.38 uA more in the output stage) | 0.698 | 0.749 | 1.12 |
| the same with eight sink units | 1.03 | | |
| eight sink units and Cc 0.81 pF | 2.86 | | |
| an earlier cell: X precharged by an nfet follower and stage 1's output clamped to a replica, no unity gain | 1.45 to 17.2 over one-unit changes of the replica and follower | | |

The first seven rows, the first gated row and the common-gate rows were run with the committed script (`CC`, `CC_ZERO_L`, `CINT_UNITS`,
`CC_SWITCH`, `OUT_CASCODE` and `LOAD` in its sizes). The other gated rows were run before the script was written, from a generator that
writes the same cell with the sizes named, on the same deck run for two frames and read in the first. The last
row's cell is not kept in the script.

In every run the INL is set in the first 0.1 V to 0.2 V, where the loop is still settling from RESET falling. For the
committed cell at tt it peaks at 0.40 LSB at code 29 (0.079 V), falls to -0.09 at code 90 and rises to 0.09 at code
180, a ring of about 2.4 us that has died out by 0.3 V. The figure moves by a factor of several for a few percent in
Cc, in the capacitor's unit, or in the cancel current against Cc times the slope, so it is not yet a design that
holds over corners and mismatch. With Cc behind a gate, the ss ramp also kinks by +5.4 and -4.4 LSB between 0.8 V
and 0.96 V, where the gate passes through the supply's dead zone. A gate of nfet W 10 um and pfet W 20 um at
L 0.15 um reads 74 ohm at 0 V, 1.09 kOhm at 0.7 V, 80.6 kOhm at 0.9 V and 1.21 kOhm at 1.15 V at ss, 1.62 V and
-40 C (a DC sweep of one gate alone). Wider gates move the kink but add charge at RESET falling.

### Results in the column benches

The committed study cell, drawn into `xschem/ramp.sch` in place of the ramp output and the line's own array, with
the second cascode bias removed, is on the branch `integrator`, not on main. There it ran through the column's
benches with `signoff sim signoff/adc_column.toml BENCH --corner CORNER --schematic`:

| figure | tt | ss | ff | first cut (tt, ss, ff) |
|---|---|---|---|---|
| ramp_bow (at most 0.1 LSB) | 0.680 | 0.324 | 1.240 | 0.006, 0.008, 0.035 |
| linearity: inl | 2.26 | 8.69 | 5.26 | 4.57, 3.04, 4.97 |
| linearity: ramp_inl | 2.19 | 7.70 | 5.36 | 4.58, 3.22, 5.00 |
| linearity: dnl | 0.138 | 0.270 | 0.206 | 0.058 at tt, worst 0.101 at ss |
| linearity: inl, common-gate output switch and four sink units on OUT | 1.84 | 7.12 | 4.22 | |
| linearity: ramp_inl, the same | 1.78 | 6.39 | 4.25 | |
| linearity: inl, the same with twice the tail, sinks and sink units on OUT | 2.34 | 5.12 | 3.76 | |
| linearity: ramp_inl, the same | 2.42 | 3.94 | 3.75 | |

The calibration set (49, 37), (116, 31) and (14, 11). The conversion bench at tt stopped with "the ramp does not run
from below 0.05 V to above 1.05 V", and was not run at ss or ff. With the 17 real columns the ramp rings after RESET
falls: at ff the INL reads -5.2 LSB at code 64, -1.8 at 128 and -3.6 at 192, a period near 2.6 us that the linear
stand-in does not show. A copy of the ff check deck that also saved X, stage 1's output and OUT for the first 10 us
shows X 7.3 mV below its later level just after RESET falls, then +3.4, -2.0, +1.1 and -0.7 mV, a period near 2.4 us,
while VX holds to 0.1 mV. A loop that rings for several periods has little phase margin with the real columns, whose
load is not the linear 7.2 pF of the study; the line bench with its phase margin, which would measure it, is not
built.

With the common-gate output switch and four sink units on OUT, drawn into the same sheet, the ss ramp in the
linearity frame runs about 25 % fast for its first 30 codes after 0.05 V (1.23 mV a clock from 0.0512 V to 0.0709 V),
and the INL reaches +6.4 LSB at code 48 before it falls back; that start, not a ring, sets the ss figure. A copy of
that deck that saved the loop's nodes for the first 6 us shows the sequence: at hand-over the columns lift RAMP to
0.107 V before the reset switch pulls it back within 10 ns, and X and stage 1's output follow through the capacitors
and recover with it. From RESET falling at 2.944 us the ramp starts, then nearly stalls near 0.015 V to 0.02 V from
3.2 us to 3.6 us while X falls 13 mV, and then runs fast while X returns, so the loop at ss is too slow for the step
in output current at RESET falling. Doubling the amplifier's currents (eight tail units, eight sink units a side and
eight on OUT) cut ss to 5.12 LSB and ff to 3.76, and raised the generator's power at ff to 10.6 uW against the 8 uW
of its own row (power bench, ff), so speed alone does not mend the start.

Two suspects were then ruled out. A copy of the study deck that puts 6.9 pC onto RAMP over 3 ns, 20 ns before RESET
falls (the 17 columns' hand-over charge, which lifts the converter's line to 0.107 V), read 0.526, 0.629 and 0.435 LSB
at tt, ss and ff against 0.403, 0.546 and 0.296 without, far from the converter's figures. In the converter IBN dips
5 mV at RESET falling and recovers within about 0.3 us, which fits the cancel unit's gate charge when its source
switch closes; with that switch moved to the unit's drain, the cell with twice the currents read 2.16, 5.17 and
4.37 LSB against 2.34, 5.12 and 3.76, so the dip does not set the INL either. What the real columns add that the
linear stand-in lacks is therefore still open.

Two more sets of runs on the linear stand-in, with the committed script, bear on the fix. A larger Cc with the
cancel current kept equal to Cc times the slope (integrating capacitor as eight MiM devices of 23.3 um, Cc as two or
three of them, two or three cancel units) read 4.55 and 8.11 LSB at tt, against 0.270 with one: a slower loop
leaves more of the start in the ramp. With the dummy line load at 6, 7 and 8 units against a line current of seven
(integrating capacitor of eight 22.7 um devices), tt read 2.57, 0.802 and 1.05 LSB. The start therefore needs both
a faster loop with more phase margin, which means more current in the output stage than the line and the capacitor
draw, and an output current at release that matches the ramp's to a few percent.

What the study found is in doc/design_review.rst as U7 to U10. None of the generator's rows of issue 20 (crosstalk,
the line's impedance and phase margin, supply sensitivity, the reset row, ramp_noise) has a bench yet.
