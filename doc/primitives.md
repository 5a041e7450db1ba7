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
