supply power of the ramp generator over one conversion frame, with stand-ins for the 17 columns
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_ramp_p.spice
.include ../build/spice/mirror_fine_p.spice
.include ../build/spice/mirror_p_m.spice
.include ../build/spice/caparray_l.spice
.include ../build/spice/ring_dnw_reset.spice
.include ../build/spice/ramp.spice

* SOLVER
.option klu

.param vdd=1.8

* TIMING
.param t_reset=2.94u
.param t_frame=25u

* CORNER SCALE
* The columns' share of the ramp capacitance is MiM like the generator's own array, so it
* follows the corner's MiM capacitance of a 10 um unit, read from the kit's own parameters.
.param cap_scale={sw_cap_mim_ca/2e-15*((10e-6+sw_cap_mim_dw)/10.15e-6)**2}

* SUPPLIES
* Only Vsupply feeds the generator. The trim code, RESET and the column drains have their own
* sources, so none of their current is counted.
Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Vcolumns column_drain 0 {vdd}

* CONTROL
Vreset reset 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+1n} 0)

* TRIM CODE
* Coarse 42 (0101010 on TRIM12 to TRIM6) and fine 28 (011100 on TRIM5 to TRIM0)
Xr vdd 0 reset 0 high 0 high 0 high 0 0 high high high 0 0 ramp ibn ramp

* COLUMN STAND-INS
* 6.7 pF brings the ramp to 8.8 pF with the generator's own 2.1 pF array.
Cramp ramp 0 {6.7p*cap_scale}
Xcolumns column_drain ibn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=17

.control
tran 400n 25u

* FIGURES
* A reference that never started would draw almost nothing and pass, so the figures are
* printed only if the ramp moved.
meas tran supply avg i(vsupply) from=0 to=25u
meas tran columns avg i(vcolumns) from=0 to=25u
meas tran supply_level find v(vdd) at=1u
meas tran ramp_end find v(ramp) at=25u
if ramp_end < 0.1
  echo "error: the ramp did not run"
else
  let ramp_uw = -supply*supply_level*1e6
  let ibn_columns_ua = -columns*1e6
  print ramp_uw ibn_columns_ua
end
.endc
.end
