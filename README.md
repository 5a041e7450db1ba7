# dinramp

dinramp writes Magic Tcl for the matched SKY130 primitives that our neural-probe chips share, and will carry the
10-bit, 40 kS/s single-slope ADC column that is built from them. Each primitive is a Python record of W, L, fingers
and multiplier. The layout writer turns it into a Magic script that places devices from Magic's sky130 generators
and routes them, and a separate netlist writer gives its schematic.

## Set-up

On a machine with the tools listed below, two commands do everything:

```
make          # installs the Python package, then draws every layout and netlist into build/
make test     # unit tests, then signoff run on every configuration
```

`.ci/run` runs the same two commands and prints `signoff/pending` at the end.

## Tools

| tool | use |
|---|---|
| Magic 8.3 with the sky130A PDK under `$PDK_ROOT` | layout, from the generated Tcl |
| ngspice 45 | benches |
| KLayout (Python module `klayout`) | geometry check |
| netgen | LVS, called by signoff |
| `signoff` | the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is a row of `signoff/pending`. |

Python needs numpy, scipy, spicelib, jinja2, klayout and pytest, all taken from PyPI by `make`.

## Primitives

The cells and their sizes are listed in `cells/primitives.toml`. Every cell is signed off at three sizes
(`_s`, `_m`, `_l`) by `signoff/primitives.toml`.

| cell | devices | ports |
|---|---|---|
| `mirror_n_*` | nfet_01v8 cascoded mirror in a ptap ring | IN, OUT, VCAS, VSS |
| `mirror_p_*` | pfet_01v8 cascoded mirror in an ntap ring inside n-well | IN, OUT, VCAS, VDD |
| `ring_ptap_*` | ptap ring around one nfet_01v8 | D, G, S, VSS |
| `ring_ntap_*` | ntap ring in n-well around one pfet_01v8 | D, G, S, VDD |
| `ring_dnw_*` | ntap ring over deep n-well, with a ptap ring for the isolated p-well, around one nfet_01v8 | D, G, S, VPW, VNW |

The mirror is a low-voltage cascode. The reference device's gate is tied to IN above its cascode, and the cascode
gates take VCAS from outside, because a self-biased pfet cascode does not fit in 1.62 V at ss. Each row holds the
reference and output units in a mirror-symmetric order (A B B A, or B A B for a 1:2 ratio), so both centroids sit
at the row centre, and a dummy unit tied to the rail closes each end. A ring cell holds one transistor so that LVS
has a device to match and the body tie through the ring is part of what is checked.

Layouts are drawn by `python -m dinramp.build`. Each cell leaves its Tcl script in `build/tcl/`, its GDS in
`build/gds/` and its netlist in `build/spice/`. Sizes below the kit minimum, off the 5 nm grid or of an unknown
device are refused before Magic runs.

## Checks of our own

`python -m dinramp.geometry build/gds/*.gds` reads each layout with KLayout. It requires matched devices, which it
groups by gate net and by their source and drain nets, to share one centroid within 5 nm, and every guard ring to
be closed in tap, li1 and met1. It runs in `make` and `make test`, writes `build/reports/geometry.txt`, and is the command of the ring fault in
`signoff/primitives.toml`.

`benches/crossings.sh` runs the mirror bench at the corner crossings outside CI. `doc/primitives.md` holds the
mirror and ring notes with their figures, and `doc/design_review.rst` the review record.
