* Leaf cells for decks run in a drawn block's own configuration, which lists only that block
* and replaces its copy here by the extracted netlist. Drawn blocks run as schematics with
* their estimated wire loads (build/sim, from `make wires`).
.include build/sim/chop_in.spice
.include build/sim/ota_fc.spice
.include build/sim/rfb.spice
.include cells/chop_out.spice
.include cells/gm_cell.spice
.include cells/tune_amp.spice
.include cells/bias_dac.spice
