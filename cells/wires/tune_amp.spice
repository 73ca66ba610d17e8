* wire load estimate: vtune to the integrating capacitor
Cw_vt vtune vss 30f
* wire load estimate: the master's outputs to R_L and the OTA
Cw_sp vsp vss 10f
Cw_sn vsn vss 10f
