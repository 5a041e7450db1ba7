input offset of pair_n_m and pair_p_m at 0.4 uA per side
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/pair_n_m.spice
.include ../build/spice/pair_p_m.spice

.param vdd=1.8
.param tail_current=0.8u

* The gates sit at the drain level, as they do in auto-zero. The pfet level leaves
* its tail about 0.15 V at ss, where the pair needs 1.1 V of source-gate voltage.
.param p_level={vdd-1.25}
.param n_level={vdd-0.6}

* SUPPLY
Vsupply vdd 0 {vdd}

* DIFFERENTIAL INPUT
* Vdifferential is read in millivolts, so each gate takes half of it times 1m.
Vdifferential differential 0 0
Vlevel_p p_level 0 {p_level}
Vlevel_n n_level 0 {n_level}
Einput_pp p_inp p_level differential 0 0.5m
Einput_pn p_inn p_level differential 0 -0.5m
Einput_np n_inp n_level differential 0 0.5m
Einput_nn n_inn n_level differential 0 -0.5m

* PFET PAIR
Itail_p vdd p_source {tail_current}
Xpair_p p_inp p_inn p_dp p_dn p_source vdd pair_p_m
Vdrain_pp p_dp 0 {p_level}
Vdrain_pn p_dn 0 {p_level}

* NFET PAIR
Itail_n n_source 0 {tail_current}
Xpair_n n_inp n_inn n_dp n_dn n_source 0 pair_n_m
Vdrain_np n_dp 0 {n_level}
Vdrain_nn n_dn 0 {n_level}

.control
* A fine dc sweep finds the balance exactly in DC, with no feedback loop whose gain or sign could bias it.
dc Vdifferential -20 20 0.02

* FIGURES
let n_difference = i(vdrain_np) - i(vdrain_nn)
let p_difference = i(vdrain_pp) - i(vdrain_pn)
meas dc n_offset_mv when n_difference=0
meas dc p_offset_mv when p_difference=0

* HEADROOM
op
let p_tail_headroom = v(vdd) - v(p_source)
let n_tail_headroom = v(n_source)
print p_tail_headroom n_tail_headroom
.endc
.end
