.include build/sim/chop_in.spice
.include build/sim/ota_fc.spice
.include build/sim/rfb.spice
.include cells/chop_out.spice
.include cells/gm_cell.spice
.include cells/tune_amp.spice
.include cells/bias_dac.spice
