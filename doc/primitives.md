# Primitive library notes

## Cascoded current mirror

The mirror is a low-voltage cascode with a separate cascode bias. The reference devices MREF and every output's
bottom devices share their gate with IN, which sits above the reference cascode CREF, so all bottom devices run at
the same drain voltage (VCAS less one cascode gate-source voltage). A self-biased pfet cascode needs about 2.56 V at
ss, -40 C, so every cascode gate is taken out on the VCAS port and biased by the block that uses the mirror.

| port | nfet mirror | pfet mirror |
|---|---|---|
| IN | reference current in, gate of every bottom device | reference current out |
| OUT1 to OUTn | outputs, each k/reference of the input for k units | outputs |
| VCAS | cascode gate bias | cascode gate bias |
| VSS or VDD | sources, dummies, ptap ring and straps | sources, dummies, n-well, ntap ring and straps |

One comparator bias set is `mirror_multi_n_m`: reference 4 units with outputs of 4, 2 and 1 units copy 1, 1/2 and
1/4 of the reference. A ratio is always drawn as repeated units, never as a wider device, because the kit's pfet_01v8
current is far from proportional to W. Both model files are binned at W = 1, 2, 3 and 5 um and at L = 1, 2, 4 and
8 um, so the listed sizes stay inside one bin.

### Array

The units of the reference and of every output sit in one point-symmetric grid. A unit at row r and column c has
its twin at row R-1-r and column C-1-c, so every matched set has its centroid at the grid centre whatever its count.
One odd count can take the centre unit. Where two or more counts are odd, each unit is drawn as two half units with
half the fingers, and where the fingers are odd too the record is refused. Within the first half of the grid the
sets are interleaved by error diffusion, so that each is spread along the rows, and fillers go to the row ends.

| cell | counts | grid (rows by columns, bottom tier) |
|---|---|---|
| mirror_n_m | reference 2, output 2 | 1 by 4: R O O R |
| mirror_n_l | reference 2, output 4 | 2 by 3: O R O over O R O |
| mirror_multi_n_m | reference 4, outputs 4, 2, 1 | 3 by 5, OUT3 in the centre, two fillers |
| mirror_multi_n_l | reference 3, outputs 3, 1 | 3 by 6 of half units |

The number of rows keeps the array near square. Every row has a dummy unit at each end, and the cascodes sit in a
second tier of rows in the same order above the bottom devices. Every row of a cell gets the same number of tracks,
so rows sit at one pitch, which point symmetry needs. Sources and drains drop on met1 to met2 tracks below their
row, gates rise to met2 tracks above it, each signal net meets its met3 riser west of the units, and rail tracks
run east to the ring. Dummies are routed like units on the rail. A tap strap crosses the ring between rows, because
the kit wants every diffusion within 15 um of a tap (LU.2, LU.3).

Below L 0.26 um Magic's generator puts the gate contacts of a multi-finger device on alternate sides, so such a
unit is drawn as one-finger devices side by side.

## Differential pair

The pair is a plain common-source pair with its sources on S, for the comparator's first stage. Side A has gate INP
and drain DP, side B gate INN and drain DN. The two rows are cross-coupled: the second row is the first with A and
B swapped, so each side has half its units in each row, and its centroid lies at the array centre whatever the
order within a row. The first row is A B B A repeated, with A B added for an odd multiplier, so multiplier 2 gives
ABBA over BAAB. Each row has a dummy at each end tied to the body, and the rows are routed and strapped as in the
mirror. The nfet pair can sit in the isolated p-well (`ring = "dnw"`), where its body is VPW.

| port | function |
|---|---|
| INP, INN | gates of sides A and B |
| DP, DN | drains of sides A and B |
| S | shared source, to the tail |
| VSS, VDD or VPW | body and ring (nfet, pfet, isolated nfet) |
| VNW, SUB | n-well ring and substrate ring of the isolated pair |

### Pair bench

`benches/pair.sp` runs pair_n_m and pair_p_m with a 0.8 uA tail, 0.4 uA a side as in the comparator's first stage.
Gates and drains sit at one level, as they do in auto-zero (VDD - 1.25 V for the pfet pair, VDD - 0.6 V for the
nfet pair), which leaves the pfet tail about 0.15 V at ss. The differential input is swept in 20 uV steps from
-20 mV to 20 mV, and the offset is where the drain currents cross, V(INP) - V(INN), signed. A fine sweep is exact in
DC and has no loop whose gain could bias it. An offset past 20 mV fails the measure and so the run.

The kit draws one threshold shift per finger, 3.356 mV um/sqrt(WL) for the nfet times a geometry factor of 1.071 at
W 4 um, L 1.5 um, and 5.856 mV um/sqrt(WL) for the pfet. With eight fingers a side the offset sigma is
sqrt(2/8) times that of one finger, 0.734 mV (nfet) and 1.195 mV (pfet). A 40-copy Monte Carlo in
`tests/test_pair_bench.py` reads 0.770 mV and 1.342 mV and holds them within 0.7 to 1.3 of those values.

## MiM unit array

The array holds cap_mim_m3_1 units from Magic's generator, rows by columns of inner units inside one ring of dummy
units whose plates are both on VSS. Every unit sits at one pitch, so each inner unit sees the same neighbours. A
plain array has one top-plate net, TOP. A split array has two, TOPA and TOPB, placed point-symmetrically like the
mirror's sets, so both halves have their centroid at the array centre. It needs a multiple of 4 inner units.
Every inner bottom plate is BOT.

| port | function |
|---|---|
| TOP, or TOPA and TOPB | top plates (the kit's first terminal), on met5 at the top edge |
| BOT | bottom plates, on met3 |
| VSS | both plates of every dummy, on met3 |

The inner bottom plates form one met3 sheet, which leaves the array west through one break in the dummy ring.
TOP and TOPA plates rise to a met4 track at the foot of the channel above their row and meet a met5 spine on the
west. TOPB plates drop to a track at the head of the channel below and meet a spine on the east. Neither group's
stubs cross the other's track, and the routing of the two halves is point-symmetric too. A MiM cap must keep 1.34 um
from met3 that is not its own plate (capm.11), so plates side by side keep 1.2 um apart and the channels are 2.8 um,
wide enough for the bottom-plate exit between two dummies. The top plates stay on met5 up to the box edge, because
the spines cross the met4 tracks.

| cell | unit | inner units | use |
|---|---|---|---|
| caparray_s | 5 um by 5 um | 2 by 2, plain | smallest listed size |
| caparray_m | 9.8 um by 9.8 um | 2 by 4, split 4 and 4 | the comparator's Cs and Catt, about 800 fF each |
| caparray_l | 10 um by 10 um | 2 by 5, plain | the ramp capacitor, about 2 pF |

## Guard rings

A ring is tap, li1 and met1, each 0.5 um wide, with licon and mcon strips along every side and none in the
corners. Three kinds are drawn.

| kind | ring | well |
|---|---|---|
| ptap | p+ tap to VSS | substrate |
| ntap | n+ tap to VDD | n-well over the whole ring |
| dnw | ptap ring to VPW inside an n+ tap ring to VNW on the n-well over the deep n-well edge, and a ptap ring to SUB on the substrate outside | isolated p-well |

The n-well of the dnw cell covers the deep n-well edge from 0.5 um outside to 1.5 um inside, against the kit's 0.4 um
and 1.03 um. The substrate ring gives LVS a separate SUB net, so a missing deep n-well joins VPW to SUB and fails
(fault deep_nwell_removed). The ring cells hold one transistor each, so that LVS has a device to match and the body
tie through the ring is part of what is checked.

## Abutment

Every cell has its origin at the lower-left corner of its abutment box, written as Magic's FIXED_BBOX and as layer
235/4 in the GDS. Box sides are multiples of the unithd site, 0.46 um by 2.72 um, so that a column can later share
rows with standard cells. Each layer keeps half of the kit's spacing to a neighbour inside the box.

| layer | inside the box edge | rule halved |
|---|---|---|
| n-well | 0.635 um | n-well spacing 1.27 um (nwell.2a) |
| deep n-well | 3.865 um | deep n-well to n-well 4.5 um (nwell.7), less a neighbour's 0.635 um |
| taps and diffusion | 0.835 um | |

An nfet and a pfet cell of the same parameters have the same box, because each unit keeps the slot of the larger
of the two generator devices and every ring takes the n-well's margin. Every port is a met2 or met3 shape that ends
on the top edge of the box, with the rail on a met2 strap from its ring. `abutment_m` places mirror_n_m, mirror_p_m
and ring_dnw_m side by side by their boxes and is signed off as one cell. Its two substrate taps (the nfet mirror's
ring and the dnw cell's SUB ring) are one net through the substrate, so its schematic joins them on VSS.

## Mirror bench

`benches/mirror.sp` runs mirror_n_m and mirror_p_m at 0.4 uA, inside the 0.2 uA to 0.8 uA that the column's mirrors
carry. The nfet output is swept from 0.3 V to 1.15 V and the pfet output from 0 V to 1.15 V, the ramp's range, in
25 mV steps, and each copy error is the largest |Iout/(k Iin) - 1| of its sweep. The signed figures
(n_copy_error_signed_pct, p_copy_error_signed_pct) are read at mid-sweep (0.725 V and 0.575 V), because the worst
point changes end with the sign of the mismatch and would add the cell's own slope to the sigma. The locked rows
still describe the output as at mid-supply, and we keep their names and limits.

The cascode bias is a bench stimulus made of kit devices. Four diode-connected copies of one cascode carry the input
current over a long triode device whose gate is on VCAS, so their source stands in for SREF. The triode device is
W 0.42 um by L 2.5 um for the nfet and L 5 um for the pfet, which holds the nfet SREF between 0.11 V and 0.18 V and
gives the pfet bottom devices 0.19 V to 0.29 V over every corner and crossing below. The nfet is the tight one,
because its bottom devices and cascodes must both saturate at an output of 0.3 V.

`benches/mirror_multi.sp` runs mirror_multi_n_m the same way with 0.4 uA into the reference and all three outputs
swept together from 0.3 V to 1.15 V. Eight replica fingers carry the bias current, the density of the eight CREF
fingers.

## Results

From `signoff run signoff/primitives.toml` at commit c79930f, on the extracted netlists. Every mirror, ring,
abutment and regression cell passes the KLayout deck and Magic's full DRC, LVS and extraction, and both faults are
caught. The pair and capacitor-array cells are not built yet.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| mirror_n_copy_error (%) | 0.086 | 0.081 | 0.096 | 1.0 |
| mirror_p_copy_error (%) | 0.0036 | 0.0053 | 0.0048 | 1.0 |
| mirror_multi_out1_copy_error (%, own) | 0.077 | 0.077 | 0.082 | 1.0 |
| mirror_multi_out2_copy_error (%, own) | 0.077 | 0.077 | 0.082 | 1.0 |
| mirror_multi_out3_copy_error (%, own) | 0.077 | 0.077 | 0.082 | 1.0 |
| mirror_n_mismatch, sigma of 40 samples (%, stretch) | 2.44 | | | 1.0 |
| mirror_p_mismatch, sigma of 40 samples (%, stretch, own) | 2.30 | | | 1.0 |

The three outputs of mirror_multi_n_m show the same error, because every unit is the same device at the same
drain voltage and the nominal runs have no mismatch.

Both mismatch figures miss 1 %. The kit draws one threshold shift per device, 3.356 mV um/sqrt(WL) for the nfet
(times a geometry factor of 1.084 at W 2.5 um, L 3 um) and 5.856 mV um/sqrt(WL) for the pfet, and no beta mismatch.
With four fingers a side and gm/Id of 22.7 /V (nfet) and 16.5 /V (pfet) at 0.4 uA and tt, this gives 2.13 % and
2.49 % by hand. `tests/test_mirror_bench.py` runs 40 copies of both mirrors on one cascode bias in a single
operating point and reads 2.21 % and 2.62 %, and holds them to the hand values within a factor of 1.35. Reaching
1 % at the same gm/Id needs about 4.5 times the gate area of the nfet mirror and 6 times that of the pfet. The rows
are stretch and gate nothing, and signoff refuses a pending row for a row that cannot fail, so the misses are
recorded here.

From the same sign-off run at commit e7bdf44, the pair rows.

| row | tt, sigma of 40 samples | limit |
|---|---|---|
| pair_offset, nfet (mV, stretch) | 0.770 | 2.0 |
| pair_p_offset, pfet (mV, stretch, own) | 1.175 | 2.0 |

Every pair cell passes DRC, LVS and extraction at that commit too.

## Corner crossings

`benches/crossings.sh` runs the mirror bench on the schematic netlists outside CI, at the signed-off corners and at
the crossings that the operating range allows. It prints both copy errors and, for each mirror, the least
saturation margin (|Vds| - |Vdsat|) of MREF, the first OUT1 bottom device, CREF and the first OUT1 cascode over the
sweep. The run at commit c79930f gave the following.

| process, supply, temperature | n copy error (%) | p copy error (%) | least nfet margin | least pfet margin |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.086 | 0.0036 | 0.091 V (bottom) | 0.165 V (bottom) |
| ss, 1.62 V, -40 C | 0.081 | 0.0053 | 0.093 V (bottom) | 0.143 V (bottom) |
| ff, 1.98 V, 85 C | 0.096 | 0.0048 | 0.088 V (bottom) | 0.178 V (bottom) |
| ff, 1.62 V, 85 C | 0.096 | 0.0047 | 0.088 V (bottom) | 0.127 V (cascode) |
| ff, 1.62 V, -40 C | 0.12 | 0.0061 | 0.072 V (bottom) | 0.124 V (bottom) |
| ss, 1.98 V, -40 C | 0.081 | 0.0041 | 0.093 V (bottom) | 0.143 V (bottom) |
| ss, 1.62 V, 85 C | 0.068 | 0.0047 | 0.066 V (cascode) | 0.096 V (cascode) |
| sf, 1.80 V, 27 C | 0.105 | 0.0032 | 0.080 V (bottom) | 0.172 V (bottom) |
| fs, 1.80 V, 27 C | 0.071 | 0.0040 | 0.094 V (cascode) | 0.159 V (bottom) |
| sf, 1.62 V, -40 C | 0.123 | 0.0056 | 0.071 V (bottom) | 0.139 V (bottom) |
| fs, 1.62 V, -40 C | 0.079 | 0.0057 | 0.093 V (bottom) | 0.128 V (bottom) |

No crossing breaks the mirror, so none is added as a row. The least margin is 66 mV, on the nfet output cascode at
ss, 85 C and an output of 0.3 V. Margins are BSIM's vdsat of one finger. The mirror has no resistor or capacitor,
so the passive corners do not apply.

## Checks of our own

| check | what it compares | hand value or second method |
|---|---|---|
| `dinramp.geometry` | centroid offset of matched groups, ring closure, schematic ports, isolated p-well | offsets of drawn cases computed by hand in `tests/test_geometry.py`, a three-output mirror among them |
| mirror bench | worst copy error over the sweep, signed error at mid-sweep | nfet output or reference fingers 2 % wider give +2.0 % and -1.96 % (signed); a fifth output finger gives 25 %; a leak resistor to either rail moves the worst point to the end it picks; 40-seed sigma against the Pelgrom hand value |
| multi-output bench | worst copy error of each output | one OUT3 finger removed gives 50 %, a fifth OUT2 finger 25 %, OUT1 fingers 1.2 % and 0.8 % wider land on either side of 1 % |

Two cases stay in the tests as listed misses in `signoff/pending`. Output fingers of the pfet mirror drawn 2 % wider
raise its output by only 0.93 % at 0.4 uA and tt, because the kit's pfet_01v8 current is far from proportional to
W. The nfet case at 2 % reads 2.21 % at the worst point of the sweep, against 2.0 % within 0.2 % by hand, because at
0.4 uA the nfet current grows about 2.1 % for 2 % more W and the high end adds the cell's own 0.09 %.
