# Sizes of the release 0.1 cell review. The sizes found then (W 5.065, W 0.425, L 0.155) are
# refused now, so the nearest drawable ones are built. Every coordinate of W 5.07 and W 0.43
# with L 1 falls on 10 nm, so Magic saves those devices without a magscale line.

[[mirror]]
name = "regress_mirror_scale"
device = "nfet_01v8"
width = 5.07
length = 2.5
fingers = 3
multiplier = 2
reference = 1
outputs = [3]

[[mirror]]
name = "regress_mirror_narrow"
device = "nfet_01v8"
width = 0.43
length = 0.16
fingers = 1
multiplier = 2
outputs = [1]

[[ring]]
name = "regress_ring_scale"
ring = "ptap"
device = "nfet_01v8"
width = 0.43
length = 1.0
fingers = 1

[[ring]]
name = "regress_ring_short"
ring = "ntap"
device = "pfet_01v8"
width = 1.0
length = 0.16
fingers = 1

# Random-size review, seed 20261222. With two or more fingers below L 0.26 um the generator
# interleaves its gate contacts, which shorted every port.
[[ring]]
name = "regress_ring_interleaved"
ring = "ptap"
device = "nfet_01v8"
width = 0.42
length = 0.15
fingers = 2

[[mirror]]
name = "regress_mirror_interleaved"
device = "nfet_01v8"
width = 0.42
length = 0.15
fingers = 2
multiplier = 2
outputs = [1]

[[mirror]]
name = "regress_mirror_random"
device = "nfet_01v8"
width = 10.0
length = 0.15
fingers = 3
multiplier = 8
reference = 5
outputs = [2, 3, 2]

# A cascode tier at the kit's minimum L under a long mirror, as the ramp fault draws it
[[mirror]]
name = "regress_mirror_short_cascode"
device = "pfet_01v8"
width = 2.5
length = 3.0
cascode_length = 0.15
fingers = 2
multiplier = 2
outputs = [1]
