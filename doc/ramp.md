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

Eight nfet units on IBN copy I_t out of the reference of mirror_p_m, whose cascoded output drives RAMP into
caparray_l (2.1 pF) and the columns' input networks (about 8.8 pF in all). Its cascodes take their own VCAS from a
replica of one of its units. The reset switch is the nfet of ring_dnw_reset (eight fingers of W 3.5 um, L 0.18 um) in
an isolated p-well inside deep n-well, ringed by n-well and substrate taps. At 4 um it left the ramp 0.81 LSB up one
clock after the hand-over at tt (P3 in `doc/design_review.rst`). At L 0.15 um its leakage at ff and 85 C rose by
0.35 nA over the ramp and bowed it 0.124 LSB (P5); the kit's bin at L 0.18 um leaks a fifth as much per um, and the
width was raised from 16 um to 28 um to keep the hand-over settled at ss.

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

From `signoff run signoff/adc_column.toml -j 8` on the schematic, with the primitives' extracted netlists, at
commit "Ramp benches calibrated per corner" on the ramp-generator branch. Rows held on the schematic fail as rows
until the ramp generator is laid out and stand on `signoff/pending`.
The start-up rows were run again with `signoff sim signoff/adc_column.toml startup --schematic` at each corner,
after the start-up deck took reltol 1e-4: at the default 1e-3 the forced run at ff drifted 2 % and read its whole
window with the default solver. The ramp_inl and ramp_dnl rows now come from the ramp of the converter's linearity
frame (doc/conversion.md), with 15 columns deciding together near mid-scale, from `signoff sim signoff/adc_column.toml
linearity --schematic` at each corner; the 17-column ramp bench with the inputs spread over the range, which read
3.16, 2.53 and 3.67 LSB and 0.011, 0.147 and 0.013 LSB, was replaced by it.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| ramp_power (uW, stretch) | 2.51 | 1.45 | 4.00 | 15 |
| startup_ramp (us after VDD settles, own) | 0 | 0 | 0 | 100 |
| startup_forced (us, own) | 45.9 | 63.3 | 33.3 | 100 |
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

Every crossing needs a trim inside 0.5 to 2.0.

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
