input-referred noise of the comparator at its decision, in LSB rms of the ramp input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_cmp_p.spice
.include ../build/spice/pair_p_m.spice
.include ../build/spice/caparray_m.spice
.include ../build/spice/comparator.spice

.param vdd=1.8
.param vin=1.05
.param lsb={1.0/1024}

* TIMING
* The hold runs from auto-zero opening to the full-scale crossing, the longest in a frame.
.param fclk=49.6e6
.param slope={fclk*1.0/1024}
.param hold={2/fclk + vin/slope}
Vtiming_hold hold 0 {hold}
Vtiming_lsb lsb 0 {lsb}

* CORNER SCALE
.param cap_scale={sw_cap_mim_ca/2e-15*((10e-6+sw_cap_mim_dw)/10.15e-6)**2}

* SUPPLIES
Vsupply vdd 0 {vdd}
Vcomparator vdd_dut 0 {vdd}

* IBN STAND-IN
Ireference vdd ibn {50n*cap_scale}
Xibn_diode ibn ibn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4

* CONTROL
* Conversion phase first. The control section closes auto-zero for the stored noise.
Vaz az 0 0
Vsample sample 0 0
Vin vin 0 dc {vin} ac 0

* RAMP STAND-IN
Vramp ramp 0 dc {vin} ac 1

* HELD CHARGE
* ngspice takes .noise only from a DC point, so noiseless bench resistors across the open
* switches hold the floating nodes at their auto-zero levels, where benches/frame.sp finds
* them at the decision, and leave them floating above about 1 kHz. Stage 2 takes the largest
* value because its own gain multiplies the resistor's loading.
Rhold_p xdut.g1 xdut.dp 1e9 noisy=0
Rhold_n xdut.g2 xdut.dn 1e9 noisy=0
Rhold_load xdut.vl xdut.vbn 1e9 noisy=0
Rhold_stage2a xdut.ga xdut.d3 1e11 noisy=0
Rhold_stage2b xdut.gb xdut.db 1e11 noisy=0

* CHARGE PROBES
Iprobe_g1 0 xdut.g1 dc 0 ac 0
Iprobe_g2 0 xdut.g2 dc 0 ac 0
Iprobe_vl 0 xdut.vl dc 0 ac 0
Iprobe_ga 0 xdut.ga dc 0 ac 0
Iprobe_gb 0 xdut.gb dc 0 ac 0
Iprobe_dp 0 xdut.dp dc 0 ac 0
Iprobe_dn 0 xdut.dn dc 0 ac 0
Cquiet_g1 xdut.g1 quiet_g1 1e-18
Vquiet_g1 quiet_g1 0 0
Cquiet_g2 xdut.g2 quiet_g2 1e-18
Vquiet_g2 quiet_g2 0 0
Cquiet_vl xdut.vl quiet_vl 1e-18
Vquiet_vl quiet_vl 0 0
Cquiet_ga xdut.ga quiet_ga 1e-18
Vquiet_ga quiet_ga 0 0
Cquiet_gb xdut.gb quiet_gb 1e-18
Vquiet_gb quiet_gb 0 0
Cquiet_dp xdut.dp quiet_dp 1e-18
Vquiet_dp quiet_dp 0 0
Cquiet_dn xdut.dn quiet_dn 1e-18
Vquiet_dn quiet_dn 0 0

* STORED NOISE PROBE
* Reads the voltages stored at auto-zero as a shift of the decision level. A held node's
* charge is its capacitance times its voltage, less its shares of x, dp and dn times theirs.
Vweight_g1 weight_g1 0 0
Vshare_x_g1 share_x_g1 0 0
Vshare_dp_g1 share_dp_g1 0 0
Vshare_dn_g1 share_dn_g1 0 0
Vweight_g2 weight_g2 0 0
Vshare_x_g2 share_x_g2 0 0
Vshare_dp_g2 share_dp_g2 0 0
Vshare_dn_g2 share_dn_g2 0 0
Vweight_vl weight_vl 0 0
Vshare_x_vl share_x_vl 0 0
Vshare_dp_vl share_dp_vl 0 0
Vshare_dn_vl share_dn_vl 0 0
Vweight_ga weight_ga 0 0
Vshare_x_ga share_x_ga 0 0
Vshare_dp_ga share_dp_ga 0 0
Vshare_dn_ga share_dn_ga 0 0
Vweight_gb weight_gb 0 0
Vshare_x_gb share_x_gb 0 0
Vshare_dp_gb share_dp_gb 0 0
Vshare_dn_gb share_dn_gb 0 0
Bstored stored 0 v = -(v(weight_g1)*(v(xdut.g1) - v(share_x_g1)*v(xdut.x) - v(share_dp_g1)*v(xdut.dp) - v(share_dn_g1)*v(xdut.dn))
+ + v(weight_g2)*(v(xdut.g2) - v(share_x_g2)*v(xdut.x) - v(share_dp_g2)*v(xdut.dp) - v(share_dn_g2)*v(xdut.dn))
+ + v(weight_vl)*(v(xdut.vl) - v(share_x_vl)*v(xdut.x) - v(share_dp_vl)*v(xdut.dp) - v(share_dn_vl)*v(xdut.dn))
+ + v(weight_ga)*(v(xdut.ga) - v(share_x_ga)*v(xdut.x) - v(share_dp_ga)*v(xdut.dp) - v(share_dn_ga)*v(xdut.dn))
+ + v(weight_gb)*(v(xdut.gb) - v(share_x_gb)*v(xdut.x) - v(share_dp_gb)*v(xdut.dp) - v(share_dn_gb)*v(xdut.dn)))

Xdut vdd_dut 0 vin ramp az sample ibn out comparator
.control
op
let supply = v(vdd)
let hold = v(hold)
let lsb = v(lsb)
set supply = $&supply
set hold = $&hold
set lsb = $&lsb

* GAIN TO THE DECISION NODE
* The output stage switches on d3, so the noise bandwidth is that of both stages.
* 100 kHz lies on the gain's plateau at every corner.
ac lin 1 100k 100k
let gain = real(v(xdut.d3))
set gain = $&gain
if $gain < 10
  echo error: the ramp reaches d3 with a gain of only $gain
  quit 1
end
alter @vramp[acmag] = 0

* SHIFT PER HELD CHARGE
* jw v(d3)/i over the ramp's gain. Charges rather than voltages, because the common-mode
* loop makes the load gate's voltage a poor measure of its charge.
alter @iprobe_g1[acmag] = 1
ac lin 1 100k 100k
let shift = real(j(2*pi*frequency)*v(xdut.d3))/$gain
set shift_g1 = $&shift
alter @iprobe_g1[acmag] = 0
alter @iprobe_g2[acmag] = 1
ac lin 1 100k 100k
let shift = real(j(2*pi*frequency)*v(xdut.d3))/$gain
set shift_g2 = $&shift
alter @iprobe_g2[acmag] = 0
alter @iprobe_vl[acmag] = 1
ac lin 1 100k 100k
let shift = real(j(2*pi*frequency)*v(xdut.d3))/$gain
set shift_vl = $&shift
alter @iprobe_vl[acmag] = 0
alter @iprobe_ga[acmag] = 1
ac lin 1 100k 100k
let shift = real(j(2*pi*frequency)*v(xdut.d3))/$gain
set shift_ga = $&shift
alter @iprobe_ga[acmag] = 0
alter @iprobe_gb[acmag] = 1
ac lin 1 100k 100k
let shift = real(j(2*pi*frequency)*v(xdut.d3))/$gain
set shift_gb = $&shift
alter @iprobe_gb[acmag] = 0

* HELD CAPACITANCES
* Each held node driven, the others and both drains tied to ground
alter cquiet_g1 = 1u
alter cquiet_g2 = 1u
alter cquiet_vl = 1u
alter cquiet_ga = 1u
alter cquiet_gb = 1u
alter cquiet_dp = 1u
alter cquiet_dn = 1u
alter cquiet_g1 = 1e-18
alter @iprobe_g1[acmag] = 1
ac lin 1 100k 100k
let capacitance = real(1/(j(2*pi*frequency)*v(xdut.g1)))
set capacitance_g1 = $&capacitance
let weight = $shift_g1*capacitance
alter vweight_g1 = $&weight
alter @iprobe_g1[acmag] = 0
alter cquiet_g1 = 1u
alter cquiet_g2 = 1e-18
alter @iprobe_g2[acmag] = 1
ac lin 1 100k 100k
let capacitance = real(1/(j(2*pi*frequency)*v(xdut.g2)))
set capacitance_g2 = $&capacitance
let weight = $shift_g2*capacitance
alter vweight_g2 = $&weight
alter @iprobe_g2[acmag] = 0
alter cquiet_g2 = 1u
alter cquiet_vl = 1e-18
alter @iprobe_vl[acmag] = 1
ac lin 1 100k 100k
let capacitance = real(1/(j(2*pi*frequency)*v(xdut.vl)))
set capacitance_vl = $&capacitance
let weight = $shift_vl*capacitance
alter vweight_vl = $&weight
alter @iprobe_vl[acmag] = 0
alter cquiet_vl = 1u
alter cquiet_ga = 1e-18
alter @iprobe_ga[acmag] = 1
ac lin 1 100k 100k
let capacitance = real(1/(j(2*pi*frequency)*v(xdut.ga)))
set capacitance_ga = $&capacitance
let weight = $shift_ga*capacitance
alter vweight_ga = $&weight
alter @iprobe_ga[acmag] = 0
alter cquiet_ga = 1u
alter cquiet_gb = 1e-18
alter @iprobe_gb[acmag] = 1
ac lin 1 100k 100k
let capacitance = real(1/(j(2*pi*frequency)*v(xdut.gb)))
set capacitance_gb = $&capacitance
let weight = $shift_gb*capacitance
alter vweight_gb = $&weight
alter @iprobe_gb[acmag] = 0
alter cquiet_gb = 1u

* A held node missing from the comparator exists only through the bench elements.
if $capacitance_g1 < 10e-15 | $capacitance_g2 < 10e-15 | $capacitance_vl < 10e-15 | $capacitance_ga < 10e-15 | $capacitance_gb < 10e-15
  echo error: a held node (g1, g2, vl, ga, gb) has no capacitance in the comparator netlist
  quit 1
end

* SHARES OF X, DP AND DN
* Each is driven against the tied held nodes, whose current is read at their ties because
* the drains also carry the pair's transconductance current.
alter @vramp[acmag] = 1
ac lin 1 100k 100k
let share = real(i(vquiet_g1)/(j(2*pi*frequency)*v(xdut.x)))/$capacitance_g1
alter vshare_x_g1 = $&share
let share = real(i(vquiet_g2)/(j(2*pi*frequency)*v(xdut.x)))/$capacitance_g2
alter vshare_x_g2 = $&share
let share = real(i(vquiet_vl)/(j(2*pi*frequency)*v(xdut.x)))/$capacitance_vl
alter vshare_x_vl = $&share
let share = real(i(vquiet_ga)/(j(2*pi*frequency)*v(xdut.x)))/$capacitance_ga
alter vshare_x_ga = $&share
let share = real(i(vquiet_gb)/(j(2*pi*frequency)*v(xdut.x)))/$capacitance_gb
alter vshare_x_gb = $&share
alter @vramp[acmag] = 0
alter cquiet_dp = 1e-18
alter @iprobe_dp[acmag] = 1
ac lin 1 100k 100k
let share = real(i(vquiet_g1)/(j(2*pi*frequency)*v(xdut.dp)))/$capacitance_g1
alter vshare_dp_g1 = $&share
let share = real(i(vquiet_g2)/(j(2*pi*frequency)*v(xdut.dp)))/$capacitance_g2
alter vshare_dp_g2 = $&share
let share = real(i(vquiet_vl)/(j(2*pi*frequency)*v(xdut.dp)))/$capacitance_vl
alter vshare_dp_vl = $&share
let share = real(i(vquiet_ga)/(j(2*pi*frequency)*v(xdut.dp)))/$capacitance_ga
alter vshare_dp_ga = $&share
let share = real(i(vquiet_gb)/(j(2*pi*frequency)*v(xdut.dp)))/$capacitance_gb
alter vshare_dp_gb = $&share
alter @iprobe_dp[acmag] = 0
alter cquiet_dp = 1u
alter cquiet_dn = 1e-18
alter @iprobe_dn[acmag] = 1
ac lin 1 100k 100k
let share = real(i(vquiet_g1)/(j(2*pi*frequency)*v(xdut.dn)))/$capacitance_g1
alter vshare_dn_g1 = $&share
let share = real(i(vquiet_g2)/(j(2*pi*frequency)*v(xdut.dn)))/$capacitance_g2
alter vshare_dn_g2 = $&share
let share = real(i(vquiet_vl)/(j(2*pi*frequency)*v(xdut.dn)))/$capacitance_vl
alter vshare_dn_vl = $&share
let share = real(i(vquiet_ga)/(j(2*pi*frequency)*v(xdut.dn)))/$capacitance_ga
alter vshare_dn_ga = $&share
let share = real(i(vquiet_gb)/(j(2*pi*frequency)*v(xdut.dn)))/$capacitance_gb
alter vshare_dn_gb = $&share
alter @iprobe_dn[acmag] = 0
alter cquiet_dn = 1u
alter cquiet_g1 = 1e-18
alter cquiet_g2 = 1e-18
alter cquiet_vl = 1e-18
alter cquiet_ga = 1e-18
alter cquiet_gb = 1e-18
alter cquiet_dp = 1e-18
alter cquiet_dn = 1e-18
alter @vramp[acmag] = 1

* CONVERSION NOISE
* Auto-zero subtracts the noise it stored one hold earlier, 4 sin^2(pi f hold) in power.
* Half of it is taken here and half on the stored noise, smoothed to 2x^2/(1 + 2x^2) so
* that the log grid cannot alias it.
noise v(xdut.d3) vramp dec 20 1 1g
setplot previous
let frequency_hz = real(frequency)
let last = length(frequency_hz) - 1
let step_hz = frequency_hz[1,last] - frequency_hz[0,last-1]
let phase = pi*frequency_hz*$hold
let weight = 2*phase^2/(1 + 2*phase^2)
let output = weight*onoise_spectrum^2/$gain^2
let shape = weight*(onoise_spectrum/inoise_spectrum)^2/$gain^2
let conversion = mean(step_hz*(output[1,last] + output[0,last-1])/2)*last
let bandwidth = mean(step_hz*(shape[1,last] + shape[0,last-1])/2)*last
set conversion = $&conversion
set bandwidth = $&bandwidth

* STORED NOISE
alter vaz = $supply
alter vsample = $supply
alter vramp = 0
alter @vin[acmag] = 1
noise v(stored) vin dec 20 1 1g
setplot previous
let frequency_hz = real(frequency)
let last = length(frequency_hz) - 1
let step_hz = frequency_hz[1,last] - frequency_hz[0,last-1]
let phase = pi*frequency_hz*$hold
let weight = 2*phase^2/(1 + 2*phase^2)
let output = weight*onoise_spectrum^2
let stored = mean(step_hz*(output[1,last] + output[0,last-1])/2)*last

* FIGURES
let conversion_uv = sqrt($conversion)*1e6
let sampled_uv = sqrt(stored)*1e6
let bandwidth_mhz = $bandwidth*1e-6
let input_lsb = sqrt($conversion + stored)/$lsb
print input_lsb conversion_uv sampled_uv bandwidth_mhz
.endc
.end
