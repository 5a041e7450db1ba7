* mirror_n_m stand-in: an exact copy of the input current at a gain of stub_n_gain, with no output conductance
.subckt mirror_n_m IN OUT1 VCAS VSS
Vsense IN diode 0
Rdiode diode VSS 1meg
Fcopy OUT1 VSS Vsense {stub_n_gain}
.ends
