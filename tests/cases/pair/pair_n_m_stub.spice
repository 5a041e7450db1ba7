* pair_n_m stand-in: two linear transconductors, each side with a series source and a strength of its own
.subckt pair_n_m INP INN DP DN S VSS
* 10 uA/V above 0.5 V, so a side carries 0.4 uA at 40 mV of overdrive
Bp DP S i = {10u * stub_n_inp_strength} * (v(INP) - {stub_n_inp_shift} - v(S) - 0.5)
Bn DN S i = {10u * stub_n_inn_strength} * (v(INN) - {stub_n_inn_shift} - v(S) - 0.5)
.ends
