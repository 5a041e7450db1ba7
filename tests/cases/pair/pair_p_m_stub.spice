* pair_p_m stand-in: two linear transconductors, each side with a series source and a strength of its own
.subckt pair_p_m INP INN DP DN S VDD
* 10 uA/V above 0.5 V, so a side carries 0.4 uA at 40 mV of overdrive
Bp S DP i = {10u * stub_p_inp_strength} * (v(S) - v(INP) + {stub_p_inp_shift} - 0.5)
Bn S DN i = {10u * stub_p_inn_strength} * (v(S) - v(INN) + {stub_p_inn_shift} - 0.5)
.ends
