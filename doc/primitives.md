# Primitive library notes

## Cascoded current mirror

The mirror is a low-voltage cascode with a separate cascode bias. The reference device MREF and the output device
MOUT share their gate with IN, which sits above the reference cascode CREF, so both bottom devices run at the same
drain voltage (VCAS less one cascode gate-source voltage). A self-biased pfet cascode needs about 2.56 V at ss,
-40 C, so every cascode gate is taken out on the VCAS port and biased by the block that uses the mirror.

| port | nfet mirror | pfet mirror |
|---|---|---|
| IN | reference current in, gate of MREF and MOUT | reference current out |
| OUT | output | output |
| VCAS | cascode gate bias | cascode gate bias |
| VSS or VDD | sources, dummies and ptap ring | sources, dummies, n-well and ntap ring |

The layout has two rows, bottom devices below and cascodes above. Each row holds the reference units (A) and the
output units (B) in a mirror-symmetric order, A B B A at 1:1 and B A B B A B at 1:2, with a dummy unit at each end
tied to the rail through the ring. Each unit is one generator device of `fingers` fingers, and the multiplier and
the ratio are repeated units, never a wider device. This matters for the pfet, because the kit's pfet_01v8 current
is far from proportional to W. Output fingers drawn 2 % wider raise the pfet mirror's output by only 1.06 % at tt
(`tests/test_mirror_bench.py`). Both model files are also binned at W = 1, 2, 3 and 5 um and at L = 1, 2, 4 and
8 um (read from the kit's nfet_01v8 and pfet_01v8 model cards), so the mirror sizes are kept inside one bin
(W = 1.5, 2.5 and 4 um, L = 1.5 and 3 um).

Sources and drains drop on met1 to met2 tracks below their row, gates rise to met2 tracks above it, and every
signal net meets its met3 riser in a spine on the west side. Port labels sit on the risers, and the rail label on
the north side of the ring.

## Guard rings

A ring is tap, li1 and met1, each 0.5 um wide, with licon and mcon strips along every side and none in the
corners. Three kinds are drawn.

| kind | ring | well |
|---|---|---|
| ptap | p+ tap to VSS | substrate |
| ntap | n+ tap to VDD | n-well over the whole ring |
| dnw | n+ tap to VNW on an n-well ring over the deep n-well edge, with a ptap ring to VPW inside | isolated p-well |

The ring cells hold one transistor each, so that LVS has a device to match and the body tie through the ring is
part of what is checked.

## Results

From `signoff run signoff/primitives.toml` on this tree, on the extracted netlists (2026-12-22).

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| mirror_n_copy_error (%) | 0.021 | 0.013 | 0.030 | 1.0 |
| mirror_p_copy_error (%) | 0.0016 | 0.0037 | 0.00026 | 1.0 |
| mirror_n_mismatch, sigma of 40 samples (%, stretch) | 2.01 | | | 1.0 |

Every mirror and ring cell passes the KLayout deck and Magic's full DRC, LVS and extraction at all three sizes.

The mismatch row is stretch and is missed. At 1 uA the bottom devices of mirror_n_m run in moderate inversion with
30 um² of gate on each side. Pelgrom scaling says that about four times that area is needed for 1 %. The row gates
nothing, and signoff refuses a pending row for a row that cannot fail, so the miss is recorded here.

## Corner crossings

`benches/crossings.sh` runs the mirror bench on the schematic netlists outside CI, at the crossings that the
operating range allows, and prints the saturation margin (|Vds| - |Vdsat|) of each device. The run on 2026-12-22
gave the following.

| process, supply, temperature | n copy error (%) | p copy error (%) | least margin |
|---|---|---|---|
| ff, 1.62 V, 85 C | 0.020 | 0.0018 | 0.11 V (pfet MREF) |
| ff, 1.62 V, -40 C | 0.018 | 0.0050 | 0.080 V (pfet MREF) |
| ss, 1.98 V, -40 C | 0.026 | 0.0018 | 0.098 V (pfet MREF) |
| ss, 1.62 V, 85 C | 0.016 | 0.0013 | 0.15 V (pfet MREF) |
| sf, 1.80 V, 27 C | 0.024 | 0.0017 | 0.12 V (pfet MREF) |
| fs, 1.80 V, 27 C | 0.019 | 0.0013 | 0.10 V (pfet MREF) |
| sf, 1.62 V, -40 C | 0.019 | 0.0042 | 0.095 V (pfet MREF) |
| fs, 1.62 V, -40 C | 0.012 | 0.0044 | 0.082 V (pfet MREF) |

No crossing breaks the mirror, so none is added as a row. The pfet bottom devices have the least margin, set by
the bench's cascode bias. The mirror has no resistor or capacitor, so the passive corners do not apply.

## Checks of our own

| check | what it compares | hand value or second method |
|---|---|---|
| `dinramp.geometry` | centroid offset of matched groups, ring closure | offset of a drawn case computed by hand in `tests/test_geometry.py` |
| mirror bench | copy error | nfet output or reference fingers 2 % wider give +2.0 % and -1.96 % in `tests/test_mirror_bench.py`; a fifth output finger gives 25 % in both mirrors |

The pfet case with 2 % wider fingers gives 1.06 %, not 2 %, for the width law above. It stays in the tests as a
listed miss and in `signoff/pending`.
