# Ramp generator

The ramp generator is shared by the 16 signal columns and the reference column. It is drawn in `xschem/ramp.sch`
from the primitives (mirror_ramp_p, mirror_fine_p, mirror_p_m, caparray_l, ring_dnw_reset) and kit devices, and is
held on its schematic in `signoff/adc_column.toml` until the column is laid out.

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
replica of one of its units. The reset switch is the nfet of ring_dnw_reset (two fingers of W 2 um, L 0.15 um) in
an isolated p-well inside deep n-well, ringed by n-well and substrate taps.
