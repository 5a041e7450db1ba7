* mirror_p_m stand-in: an exact copy of the input current at a gain of stub_p_gain, with no output conductance
.subckt mirror_p_m IN OUT1 VCAS VDD
Rdiode VDD diode 1meg
Vsense diode IN 0
Fcopy VDD OUT1 Vsense {stub_p_gain}
.ends
