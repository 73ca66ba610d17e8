.include build/sim/chop_in.spice
.include build/sim/ota_fc.spice
.include build/sim/rfb.spice
.include cells/chop_out.spice
.include build/sim/gm_cell.spice
.include build/sim/tune_amp.spice
.include build/sim/lpf.spice
.include cells/bias_dac.spice
