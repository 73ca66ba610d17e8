SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/bridge_afe.toml

.PHONY: setup cosim sim test pytest signoff layout wires extracted layout-plots datasheet-plots model_tt noise_tt multisine longnoise clockstop crossings overload lpf_h0 lpf_noise lpf_loops out_offset thd_chain blocks

# Drawn blocks: one Magic script each (layout/CELL.tcl) writes build/gds/CELL.gds.
LAYOUTS := chop_in ota_fc rfb lpf
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	touch $@

# The main job: the whole chain at typical amplifies a bridge step and prints its figures.
sim: setup layout wires extracted cosim
	$(SIM) step --corner tt

# What CI runs: the known-answer tests, then signoff on every configuration in signoff/.
test: pytest signoff

pytest: setup
	python -m pytest -q tests

signoff: setup layout wires extracted cosim
	@set -e; for cfg in $(CONFIGS); do echo "== signoff run $$cfg"; signoff run $$cfg; done

# Longer runs for the design review, recorded in doc/design_review.rst (failures too).
overload: setup wires extracted cosim   # R2: +10 mV full scale at ss_cold; lpf driven with 245 mV +- 128 mV at 200 kHz
	$(SIM) overload --corner ss_cold
	$(SIM) lpf_overload --corner ss_cold

lpf_h0: setup wires extracted     # R7: lpf H(0) at N = 0, 16, 31 at ss_hot and ff_cold
	$(SIM) lpf_h0 --corner ss_hot
	$(SIM) lpf_h0 --corner ff_cold

lpf_noise: setup wires extracted  # R8: lpf with bias_dac, noise referred to the bridge, at tt and ss_hot
	$(SIM) lpf_noise --corner tt
	$(SIM) lpf_noise --corner ss_hot

lpf_loops: setup layout wires extracted   # the filter's loops from a small step each, on the drawn filter
	$(SIM) lpf_loops --corner ff_hot
	$(SIM) lpf_loops --corner ss_cold

out_offset: setup layout wires extracted cosim   # R29: the chain's output offset, 12 mismatch samples
	$(SIM) out_offset --corner tt --samples 12 -j 4 --out build/review/out_offset_tt
	$(SIM) out_offset --corner ss_hot --samples 12 -j 4 --out build/review/out_offset_ss_hot
	$(SIM) out_offset --corner ss_cold --samples 12 -j 4 --out build/review/out_offset_ss_cold

clockstop: setup wires extracted  # clk and clkb held 50 us in each of four states, then restarted: tt and ss_cold
	$(SIM) clockstop --corner tt,ss_cold --at state=0,1,2,3 -j 4 --out build/clockstop

thd_chain: setup layout wires extracted cosim   # the model's THD tone on transistors at the five corners
	$(SIM) thd_chain --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 3 --out build/review/thd

# Crossings that the sign-off corners leave out (benches/crossings.toml; not run by CI)
XCORNERS := tt,ss_cold_rctyp,ff_hot_lv,ss_rclow_lv,ss_rclow_hv,ff_rchigh_lv,ff_rchigh_hv
XBENCHES := chop dac ota_ol stb dc_gain lpf_ac trim
crossings: setup layout wires
	@set -e; for b in $(XBENCHES); do signoff sim benches/crossings.toml $$b --corner $(XCORNERS) -j 3 --out build/crossings/$$b; done

blocks: setup wires extracted     # block benches at typical: choppers, bias DAC, the OTA loaded by rfb, the filter
	$(SIM) chop --corner tt
	$(SIM) dac --corner tt
	$(SIM) ota_ol --corner tt
	$(SIM) lpf_ac --corner tt

# afe_ctrl for the chain benches that run it through d_cosim (benches/ctrl_word.inc), compiled
# by Icarus; the decks reach it as $ROOT/build/cosim/afe_ctrl_cosim.vvp. Built here, never committed.
cosim: build/cosim/afe_ctrl_cosim.vvp
build/cosim/afe_ctrl_cosim.vvp: benches/afe_ctrl_cosim.sv rtl/afe_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

layout: $(LAYOUTS:%=build/gds/%.gds)
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -20 build/gds/$*.log; exit 1; }

# The drawn blocks as the chain simulates them (the extracted keys in signoff/*.toml): Magic's
# capacitance-only extraction with parallel fingers merged. Generated here, never committed.
extracted: $(LAYOUTS:%=build/extracted_merged/%.spice)
build/extracted_merged/%.spice: build/gds/%.gds layout/extract.tcl
	@mkdir -p build/extracted_merged
	@rm -f $@
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/extracted_merged/$*.log 2>&1 || { tail -20 build/extracted_merged/$*.log; exit 1; }
	@test -s $@ || { echo "layout/extract.tcl wrote no $@"; tail -20 build/extracted_merged/$*.log; exit 1; }

# Small PNGs of the drawn blocks for the README (committed, with their generator)
layout-plots: layout
	$${PYTHON_EXE:-python3} doc/plots/plot_layout.py

# The datasheet's plots and code table, from a signoff run's folder (default: the last
# `signoff run signoff/bridge_afe.toml` here): make datasheet-plots RUN=path/to/spec NAME="..."
RUN ?= build/signoff/bridge_afe/spec
NAME ?= signoff run
datasheet-plots: setup
	python doc/plots/plot_datasheet.py $(RUN) "$(NAME)"

# A drawn block's schematic (cells/CELL.spice), and those of lpf's cells gm_cell and tune_amp, are
# what LVS reads and carry no wire loads. Where one runs as a schematic, it runs as
# build/sim/CELL.spice: the same subcircuit with the estimated loads of cells/wires/CELL.spice
# inserted before .ends (design review R16, R24). Generated here, never committed.
WIRED := $(LAYOUTS) gm_cell tune_amp
wires: $(WIRED:%=build/sim/%.spice)
build/sim/%.spice: cells/%.spice cells/wires/%.spice
	@mkdir -p build/sim
	awk -v w=cells/wires/$*.spice '/^\.ends/{while((getline l < w) > 0) print l} {print}' $< > $@

# Design-review runs on the real-number model at tt (doc/design_review.rst); not run by CI.
# The model bench writes the parameter file, the noise bench vn_nv and noise_spectrum.txt.
REVIEW := build/review
model_tt: setup layout wires extracted
	$(SIM) model --corner tt --out $(REVIEW)/model
noise_tt: setup layout wires extracted
	$(SIM) noise --corner tt --out $(REVIEW)/noise

multisine: model_tt   # random-phase odd multisine at code 16, chopped: G_BLA, odd and even distortion
	python model/multisine.py --params $(REVIEW)/model/spec/model/tt/bridge_afe_params.mem --out $(REVIEW)/multisine

longnoise: model_tt noise_tt   # 200 ms of the chopped amplifier's noise through the model: PSD at 1 kHz vs vn_nv
	python model/longnoise.py --params $(REVIEW)/model/spec/model/tt/bridge_afe_params.mem --noise $(REVIEW)/noise/spec/noise/tt --out $(REVIEW)/longnoise
