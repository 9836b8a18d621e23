PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
COSIM := $(BUILD)/cosim
SEQUENCER_RTL := rtl/subpix_seq.sv rtl/subpix_seq_cosim.sv
BENCH_LONG_WAIT := 16
BENCH_SETTLE_WAIT := 0

.PHONY: all build gmid cosim layout layout-png test signoff channel startup startup-0na startup-1na crossings ring clean FORCE

all: build

build: cosim layout model flow

gmid:
	$(PYTHON) scripts/gmid.py

cosim: $(COSIM)/subpix_seq.vvp $(COSIM)/subpix_seq_bench.vvp $(COSIM)/subpix_seq_model.inc $(COSIM)/subpix_seq_product_model.inc

$(COSIM)/subpix_seq.vvp: $(SEQUENCER_RTL)
	mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -Wall -o $@ -s subpix_seq_cosim $(SEQUENCER_RTL)

# benches start from the operating point, where the analog is already settled, so their
# build has no settle phase and a long count of 8 us
$(COSIM)/subpix_seq_bench.vvp: $(SEQUENCER_RTL)
	mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -Wall -o $@ -s subpix_seq_cosim -Psubpix_seq_cosim.SETTLE_WAIT=$(BENCH_SETTLE_WAIT) \
	  -Psubpix_seq_cosim.LONG_WAIT=$(BENCH_LONG_WAIT) $(SEQUENCER_RTL)

# ngspice takes the vvp path from the working directory and lowers its case, so the
# model gets the absolute path, which sign-off also replaces with a link in its run folder.
# Both files name the model seq_cosim, which benches/sequencer_cosim.inc instantiates:
# the bench build for the benches that start from the operating point, the product
# build for the start-up bench. They are written on every make cosim, because a moved
# checkout changes the path.
$(COSIM)/subpix_seq_model.inc: $(COSIM)/subpix_seq_bench.vvp FORCE
	printf '%s\n' '.model seq_cosim d_cosim simulation="ivlng" sim_args=["$(abspath $<)"]' > $@

$(COSIM)/subpix_seq_product_model.inc: $(COSIM)/subpix_seq.vvp FORCE
	printf '%s\n' '.model seq_cosim d_cosim simulation="ivlng" sim_args=["$(abspath $<)"]' > $@

# gds of the discriminator and the trim DAC in build/, never committed; layout-png redraws
# the committed pictures doc/layout_disc.png and doc/layout_trim_dac.png from it
layout: $(BUILD)/layout/disc.gds $(BUILD)/layout/trim_dac.gds

$(BUILD)/layout/disc.gds $(BUILD)/layout/trim_dac.gds &: layout/draw.py cells/disc.spice cells/trim_dac.spice
	$(PYTHON) layout/draw.py

layout-png: layout
	$${PYTHON_EXE:-python3} layout/png.py

test:
	$(PYTHON) -m pytest -q tests

# main job: the whole channel at typical
channel: build
	signoff sim signoff/subpix.toml channel --corner tt

signoff: build
	signoff run signoff/subpix.toml

# start-up bench of signoff/subpix.toml at CORNER (tt by default); startup-0na and startup-1na
# run it at those leakages in place of the 100 pA of the row
STARTUP := $(BUILD)/startup
CORNER ?= tt

startup: build
	signoff sim signoff/subpix.toml startup --corner $(CORNER) --out $(STARTUP)/run-100pa

startup-0na startup-1na: startup-%: build
	signoff sim signoff/subpix.toml startup --corner $(CORNER) --out $(STARTUP)/run-$* -D startup_leakage=$(subst na,n,$*)

# pulse, loop and start-up benches at the six crossings of supply, temperature and passives;
# signoff/crossings.toml brings the first two corners, the pulse and loop benches, the peaking rows
# and the compensation margin at 1 nA
CROSSING_BENCHES ?= pulse loop startup
crossings: build $(BUILD)/crossings/crossings.toml
	signoff sim $(BUILD)/crossings/crossings.toml $(CROSSING_BENCHES) --out $(BUILD)/crossings/run $(if $(JOBS),-j $(JOBS))

$(BUILD)/crossings/crossings.toml: signoff/crossings.toml FORCE
	mkdir -p $(BUILD)/crossings
	printf '%s\n' 'include = "signoff/crossings.toml"' \
	  '[[corner]]' 'name = "ff_hot_low_supply"' 'process = "ff"' 'vdd = 1.62' 'temp = 85' 'res = "low"' 'cap = "low"' 'params = {vddd = 1.62}' \
	  '[[corner]]' 'name = "slow_cold"' 'process = "ss"' 'vdd = 1.62' 'temp = -40' 'res = "high"' 'cap = "high"' 'params = {vddd = 1.62}' \
	  '[[corner]]' 'name = "tt_hot_low_supply"' 'process = "tt"' 'vdd = 1.62' 'temp = 85' 'params = {vddd = 1.62}' \
	  '[[corner]]' 'name = "tt_cold_high_supply"' 'process = "tt"' 'vdd = 1.98' 'temp = -40' 'params = {vddd = 1.98}' \
	  '[[bench]]' 'name = "startup"' 'command = "python3 -m subpix.startup_bench --leakage 100p"' \
	  'cell = ["bias", "csa", "shaper", "disc", "trim_dac"]' 'minutes = 60' \
	  '[[spec]]' 'name = "pm_csa_fine"' 'figure = "loop.pm_fine_deg"' 'min = 55' \
	  '[[spec]]' 'name = "pm_csa_coarse"' 'figure = "loop.pm_coarse_deg"' 'min = 55' \
	  '[[spec]]' 'name = "pm_shaper"' 'figure = "loop.pm_shaper_deg"' 'min = 55' \
	  '[[spec]]' 'name = "pm_krummenacher_fine"' 'figure = "loop.pm_krum_fine_deg"' 'min = 55' \
	  '[[spec]]' 'name = "pm_krummenacher_coarse"' 'figure = "loop.pm_krum_coarse_deg"' 'min = 55' \
	  '[[spec]]' 'name = "pm_krummenacher_coarse_1na"' 'figure = "loop.pm_krum_coarse_1na_deg"' 'min = 55' \
	  '[[spec]]' 'name = "startup"' 'figure = "startup.settle_margin_us"' 'min = 0' > $@

# ring of the leakage compensation: csa_out after one pulse from the operating point at 100 pA,
# 300 pA, 500 pA, 1 nA and 2 nA (benches/ring.sp), at CORNER; a record, not a row
ring: build $(BUILD)/ring/ring.toml
	signoff sim $(BUILD)/ring/ring.toml ring --corner $(CORNER) --out $(BUILD)/ring/run-$(CORNER)

$(BUILD)/ring/ring.toml: signoff/subpix.toml FORCE
	mkdir -p $(BUILD)/ring
	printf '%s\n' 'include = "signoff/subpix.toml"' \
	  '[[bench]]' 'name = "ring"' 'deck = "benches/ring.sp"' 'post = "python3 -m subpix.post ring"' > $@

# plots of doc/datasheet.md from the run folders of a sign-off run (PLOTS_FROM holds spec/)
.PHONY: plots
PLOTS_FROM ?= $(BUILD)/signoff/subpix
PLOTS_RUN ?= sign-off run in $(PLOTS_FROM)

plots:
	$(PYTHON) -m subpix.plots --runs $(PLOTS_FROM) --run "$(PLOTS_RUN)" --out doc/plots

# sequencer through the stock OpenROAD flow on sky130hd, product parameters, into build/flow;
# the flow folder is made afresh when the RTL or a flow file changes
.PHONY: flow
FLOW_RESULT := $(BUILD)/flow/results/sky130hd/subpix_seq/base/6_final.odb

flow: $(FLOW_RESULT)

$(FLOW_RESULT): rtl/subpix_seq.sv flow/config.mk flow/subpix_seq.sdc flow/post_cts.tcl flow/run.sh
	rm -rf $(BUILD)/flow
	flow/run.sh

# Verilog-A model of the CSA and shaper for ngspice (osdi), and the records made with it.
# model-linearity runs the model bench at each corner for its parameters, then sweeps the model;
# a missed row still leaves the parameters, and a crash leaves none, which the sweep reports.
.PHONY: model model-linearity model-calibration
MODEL := $(BUILD)/model
MODEL_CORNERS := tt slow_cold fast_hot

model: $(MODEL)/csa_shaper.osdi

$(MODEL)/csa_shaper.osdi: model/csa_shaper.va
	mkdir -p $(MODEL)
	openvaf $< -o $@

model-linearity: build model
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/subpix.toml model --corner $$corner --out $(MODEL)/records/run-$$corner || echo "model bench at $$corner: see above"; \
	done
	$(PYTHON) -m subpix.model_bench linearity --out $(MODEL)/records/linearity \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=$(MODEL)/records/run-$(corner)/spec/model/$(corner))

model-calibration:
	$(PYTHON) -m subpix.model_bench calibration model/calibration_inputs.toml --pixels 10000 --seed 1

clean:
	rm -rf $(BUILD)/gmid $(COSIM) $(BUILD)/flow $(BUILD)/model

FORCE:
