# dinramp

dinramp writes Magic Tcl for the matched SKY130 primitives that our neural-probe chips share, and will carry the
10-bit, 40 kS/s single-slope ADC column that is built from them. Each primitive is a Python record of W, L, fingers
and multiplier. The layout writer turns it into a Magic script that places devices from Magic's sky130 generators
and routes them, and a separate netlist writer gives its schematic.

## Set-up

On a machine with the tools listed below, two commands do everything:

```
make          # installs the Python package, draws every layout and netlist and compiles the benches' Verilog into build/
make test     # unit tests, then signoff run on every configuration
```

`.ci/run` runs the same two commands and prints `signoff/pending` at the end. `make test` runs the unit tests on
every core (pytest-xdist, one test file to a worker), and both it and `.ci/run` print the time of each stage. The
unit tests run our own checks on stubs and committed cases in `tests/cases/`, and only the second methods (a
figure against a hand value or a second simulation) simulate a real cell, once each at tt.

CI must end within 60 minutes on two cores. The plan's budget and the run of `.ci/run` at 8b48c80 on a clean clone
with an empty HOME, pinned to two cores:

| stage | budget on two cores | measured |
|---|---|---|
| install, build and unit tests | 5 min | 2.5 min (unit tests 118 s) |
| primitives sign-off | 10 min | 2.8 min |
| column sign-off, on the schematic | 30 min (40 once laid out) | 26.2 min (spec 1060 s, faults 511 s) |
| of which the two faults that cannot be judged on the schematic | | about 7 min (conversion and linearity benches at three corners) |
| total | 45 min | 31.5 min |

sign-off starts as many benches as there are cores, and one run of a converter deck peaks at 3.4 GB, so on a
machine with many cores the spec stage's six conversion and linearity runs would ask for about 20 GB at once. Each
converter run therefore waits for one of the slots that `benches/slots.py` allows, a slot for every 4 GB of half
the memory (three on a 24 GiB machine), held in one folder under /tmp for the whole machine because sign-off
runs each fault in its own copy of the project. On eight cores with 24 GiB the clean-clone run at 27448d2 peaked at
18.6 GB in all and took 1077 s (column sign-off 833 s).

The unit tests read the layouts and netlists that `make` leaves in `build/`, so `make` runs first. A drawing
older than the layout code or cell list it was drawn from fails its tests.

## Tools

| tool | use |
|---|---|
| Magic 8.3 with the sky130A PDK under `$PDK_ROOT` | layout, from the generated Tcl |
| ngspice 45 | benches |
| Icarus Verilog (iverilog, vvp, and ngspice's ivlng.so for d_cosim) | RTL tests and the conversion bench's counter and latches |
| KLayout (Python module `klayout`) | geometry check |
| netgen | LVS, called by signoff |
| `signoff` | the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is a row of `signoff/pending`. |

Python needs numpy, scipy, spicelib, jinja2, klayout, pytest and pytest-xdist, all taken from PyPI by `make`.

## Primitives

The cells and their sizes are listed in `cells/primitives.toml`. Every cell is signed off at three sizes
(`_s`, `_m`, `_l`) by `signoff/primitives.toml`, together with the sizes of the release 0.1 cell review in
`tests/cases/regression_cells.toml`.

| cell | devices | ports |
|---|---|---|
| `mirror_n_*`, `mirror_multi_n_*` | nfet_01v8 cascoded mirror in a ptap ring | IN, OUT1 to OUTn, VCAS, VSS |
| `mirror_p_*`, `mirror_multi_p_*` | pfet_01v8 cascoded mirror in an ntap ring inside n-well | IN, OUT1 to OUTn, VCAS, VDD |
| `pair_n_*`, `pair_p_*` | ABBA-over-BAAB differential pair in a ptap ring, or an ntap ring in n-well; `pair_n_l` in an isolated p-well | INP, INN, DP, DN, S, and VSS, VDD or VPW, VNW, SUB |
| `caparray_*` | cap_mim_m3_1 units inside a ring of dummy units; `caparray_m` split into two halves in common centroid | TOP or TOPA and TOPB, BOT, VSS |
| `mirror_cmp_p` | the comparator's bias mirror: one reference unit with outputs of 16 and 1 units | IN, OUT1, OUT2, VCAS, VDD |
| `ring_ptap_*` | ptap ring around one nfet_01v8 | D, G, S, VSS |
| `ring_ntap_*` | ntap ring in n-well around one pfet_01v8 | D, G, S, VDD |
| `ring_dnw_*` | isolated p-well: ptap ring (VPW) inside an ntap ring over the deep n-well edge (VNW), with a substrate ring outside (SUB), around one nfet_01v8 | D, G, S, VPW, VNW, SUB |
| `abutment_m` | `mirror_n_m`, `mirror_p_m` and `ring_dnw_m` placed side by side by their boxes | each child's ports, with both substrate taps on VSS |

A mirror record takes these parameters.

| key | meaning |
|---|---|
| device | nfet_01v8 or pfet_01v8 |
| width, length | W and L of one finger in um |
| fingers | fingers of one unit |
| multiplier | multiplies every unit count |
| reference | units of the reference (default 1) |
| outputs | units of each output, OUT1 first (default [1]) |

An output of k units carries k/reference of the input current, so a fraction is drawn by giving the reference
more units (reference 4 with outputs 4, 2 and 1 copies 1, 1/2 and 1/4). All units of the reference and the outputs
sit in one point-symmetric array, so every matched set has its centroid at the array centre. Point symmetry allows
one odd unit count, which takes the centre unit. Where two or more counts are odd, each unit is drawn as two
half units of half the fingers. The number of rows is chosen to keep the array near square, every row has a dummy
at each end, and the cascodes sit in a second tier of rows in the same order. A tap strap crosses the ring between
rows, so that every diffusion stays within 15 um of a tap.

Every cell has its origin at the lower-left corner of its abutment box (Magic's FIXED_BBOX, layer 235/4 in the
GDS), whose sides are multiples of the unithd site (0.46 um by 2.72 um). Every layer keeps half of the kit's spacing
to a neighbouring cell inside the box, so an n-well stays 0.635 um and a deep n-well 3.865 um from the edge. An
nfet and a pfet cell of the same parameters have the same box, because each unit keeps the slot of the larger of
the two devices. Every port is a met2 or met3 shape that ends on the top edge of the box, except the top plates of a
MiM array, which stay on met5.

A pair record takes device, width, length, fingers, multiplier and an optional `ring = "dnw"` for an nfet pair in
an isolated p-well. Side A (gate INP, drain DP) and side B (gate INN, drain DN) share the source S. The first row is
A B B A repeated `multiplier / 2` times (A B where the multiplier is odd), and the second row is the first with A
and B swapped, so each side has half its units in each row and one centroid. Multiplier 2 gives ABBA over BAAB, and
every row has a dummy tied to the body at each end.

Layouts are drawn by `python -m dinramp.build`. Each cell leaves its Tcl script in `build/tcl/`, its GDS in
`build/gds/` and its netlist in `build/spice/`. Each primitive has its own planner module in `dinramp/planners/`.
They draw with the rules, device specs, guard rings, device rows and abutment box in `dinramp/drawing.py`,
and `dinramp/layout.py` runs them and then Magic.
These inputs are refused before Magic runs, with the cell's name in the message:

- a W or L below the kit minimum (0.42 um and 0.15 um) or above 10 um
- a W or L off the 5 nm grid, or an odd number of 5 nm steps, which Magic's generator would draw 5 nm large
  (the message gives the nearest sizes that can be drawn)
- an unknown device, or a ring with the wrong device for its tap
- more than 8 fingers, more than 16 outputs, or more than 64 units in one matched set
- two or more odd unit counts with an odd number of fingers, which no point-symmetric array can centre
- a MiM unit side outside 2 um to 30 um or off the 10 nm grid, and a split array whose units are not a multiple
  of 4

## Schematics

`python -m dinramp.symbols` writes an xschem symbol for every primitive into `xschem/symbols/`, with the netlist
writer's port list, and `tests/test_symbols.py` fails when a committed symbol differs from what it writes.
`xschem/xschemrc` adds those symbols to the kit's libraries. `make schematics` netlists every `xschem/*.sch` in
batch into `build/spice/`. A testbench that places a primitive includes its `build/spice/NAME.spice`, because the
symbols are marked as primitives so that xschem does not write an empty subcircuit over the netlist writer's.
A sheet with a symbol of the same name beside it, such as `xschem/comparator.sch` with `xschem/comparator.sym`, is a
block: `make schematics` netlists it as `.subckt NAME` with the symbol's pin order (xschem's `top_is_subckt`). A
sheet without one is a testbench and stays flat.

## Checks of our own

`python -m dinramp.geometry --schematics build/spice build/gds/*.gds` reads each layout with KLayout. It requires
matched devices, which it groups by gate net and by their source and drain nets, to share one centroid within
5 nm, and every guard ring to be closed in tap, li1 and met1. Devices that share a source net with two or more
gate nets form a pair, whose sides must share one centroid within 5 nm too. Devices with a source or drain on a
tapped net (a rail) are left out of pairs, because a rail joins devices that are not matched. A cell with MiM caps
and no transistor is checked as an array: its units are grouped by top-plate net, the groups' centroids must
coincide within 5 nm, every outer position of the unit grid must hold a dummy (both plates on one net), and no
inner position may hold a dummy or be empty. Every port of the cell's schematic must be labelled
in the top cell. Where a ptap ring lies inside an ntap ring, a deep n-well must enclose it, and the n-well must
cover the deep n-well's edge from 0.4 um outside to 1.03 um inside. The check runs in `make` and `make test`,
writes `build/reports/geometry.txt`, and is the command of the ring fault in `signoff/primitives.toml`.

`python -m dinramp.sizing` sizes the column from the specification's limits and the kit's operating points, and
writes `doc/sizing.md`, which says what made each figure. The operating points are single-device ngspice runs,
committed in `tests/cases/sizing/` with `make_kit_fixtures.py`, which makes them again. `make` runs the sizing, and
`tests/test_sizing.py` fails when the committed notes differ from what the code writes.

| fault | patch | must fail |
|---|---|---|
| ring_segment_removed | the guard-ring writer leaves out the east side | the geometry check |
| deep_nwell_removed | the isolated p-well cell is drawn without deep n-well | lvs (VPW joins SUB) |

`benches/crossings.sh` runs the mirror bench at the corner crossings outside CI. `doc/primitives.md` holds the
mirror and ring notes with their figures, and `doc/design_review.rst` the review record.

## ADC column

The comparator is drawn in `xschem/comparator.sch` from the primitives and is held on its schematic by
`signoff/adc_column.toml` until the column is laid out. Its benches run with bench stand-ins for the ramp generator
and its bias line. The ramp generator (`xschem/ramp.sch`) has benches of its own, one of which loads it with 17 full
comparator columns, and its INL and DNL under the columns are read from the converter's linearity frame. The converter (`xschem/converter.sch`) joins the ramp generator, 16 columns and the reference
column, and the conversion bench runs it with the counter and latches of `rtl/` (doc/rtl.md).

| bench | figures |
|---|---|
| `benches/frame.sp` | supply current, node range of every floating gate and decision delay, on a stand-in ramp |
| `benches/conversion.py` | the converter with the counter and latches in Verilog through d_cosim: conversion time, latched codes near both ends, step settling, and INL, DNL and missing codes from transition levels with 15 columns deciding together (doc/conversion.md) |
| `benches/ceiling.sp` | node range of every floating gate at the top trim code, with the ramp at its ceiling |
| `benches/offset.sp` | decision level at mid-scale after auto-zero, 40 mismatch samples |
| `benches/noise.sp` | input-referred noise, conversion and stored by auto-zero (`noise_transient.sp` checks it) |
| `benches/psrr.sp`, `benches/kickback.sp`, `benches/delay.sp` | supply rejection, ramp kick per column, delay against overdrive |
| `benches/ramp_handover.sp` | the ramp's start level at RESET falling after the columns' hand-over, with the reference column at VREFL and at VREFH |
| `benches/ramp_bow.sp` | the generator's own INL on a linear stand-in for the columns (`ramp_linearity.py` fits it) |
| `benches/ramp_startup.sp` | the reference's start-up after a 10 ms supply rise and from a forced zero-current state, and the injection's leak |
| `benches/ramp_power.sp` | the generator's power over one frame |
| `benches/ramp_trim.sp`, `benches/ramp_trim_overlap.sp` | the slope at one trim code; the fine range across the coarse 63 to 64 carry, 40 mismatch samples |

| fault | patch | must fail |
|---|---|---|
| comparator_tail_quartered | the tail is drawn with 4 of its 16 units | conversion time (pending until layout) |
| comparator_tail_quartered_node_range | the same patch | the floating gates' node range |
| ramp_cascode_min_length | the ramp's output mirror draws its cascodes at L 0.15 um | the generator's own bow |

`benches/comparator_crossings.sh` runs the frame bench and `benches/ramp_crossings.sh` the trim bench at the
corner crossings outside CI. `tests/cases/ramp/make_trim_table.py` writes the committed trim table
(`tests/cases/ramp/trim_table.csv`) from about 600 ramp runs, also outside CI, and
`tests/cases/sizing/make_delay_fixture.py` hands the measured decision delay to the sizing code. `doc/comparator.md`
and `doc/ramp.md` hold the design notes and figures.
