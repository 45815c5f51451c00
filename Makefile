PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nitquietldo.toml
OUTSIDE := benches/outside_ci.toml
PYTHON_EXE ?= python3
JOBS ?= 2

.PHONY: all rtl layout layout-png test test-python test-rtl signoff sizing plot plot-count clean
.PHONY: step-sweep step-down loads crossings mismatch-corners ring-offset ring-mismatch noise

all: rtl layout

include rtl/rtl.mk

test: rtl test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

layout: build/gds/ring_pair.gds

build/gds/ring_pair.gds: layout/ring_pair.py
	$(PYTHON) layout/ring_pair.py --out $@

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/gds/ring_pair.gds doc/ring_pair_layout.png

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/ring_pair.toml

sizing:
	$(PYTHON) sizing/ring_tables.py
	$(PYTHON) sizing/pass_tables.py
	$(PYTHON) sizing/loop_study.py --write

plot: rtl layout
	$(SIGNOFF) sim $(CONFIG) regulation --corner tt --at iload=0.5m --samples 0 --out build/sim/plot
	$(SIGNOFF) sim $(CONFIG) load_step --corner tt --samples 0 --out build/sim/plot_step
	$(PYTHON) tools/plot_loop.py startup build/sim/plot doc/regulation_tt.png
	$(PYTHON) tools/plot_loop.py ripple build/sim/plot doc/ripple_tt.png
	$(PYTHON) tools/plot_loop.py step build/sim/plot_step doc/load_step_tt.png

# records too long for CI, each in its own folder under build/sim
step-sweep: rtl layout
	$(SIGNOFF) sim $(CONFIG) load_step_at --corner ss_cold --at step_delay=0,2n,4n,6n,8n,10n,12n,14n,16n,18n -j $(JOBS) --out build/sim/step_sweep

step-down: rtl layout
	$(SIGNOFF) sim $(CONFIG) load_step_down --corner tt --out build/sim/step_down

loads: rtl layout
	$(SIGNOFF) sim $(CONFIG) regulation --corner ff_cold,ss_cold --at iload=1.0m,1.5m --samples 0 -j $(JOBS) --out build/sim/loads

crossings: rtl layout
	$(SIGNOFF) sim $(OUTSIDE) ring_pair regulation load_step --corner ff_hot_low,ss_cold_high,ss_hot_high,tt_rc_low,tt_rc_high --samples 0 -j $(JOBS) --out build/sim/crossings

mismatch-corners: rtl layout
	$(SIGNOFF) sim $(CONFIG) regulation --corner ss_hot,ff_cold --samples 8 -j $(JOBS) --out build/sim/mismatch_corners

noise: layout
	$(SIGNOFF) sim $(OUTSIDE) noise --corner tt,ss_cold,ss_hot,ff_cold --schematic --samples 0 -j $(JOBS) --out build/sim/noise

ring-mismatch: layout
	$(SIGNOFF) sim $(CONFIG) ring_pair --corner ss_hot,ff_cold --samples 8 -j $(JOBS) --out build/sim/ring_mismatch

ring-offset: layout
	$(SIGNOFF) sim $(CONFIG) ring_pair --corner tt --samples 30 -j $(JOBS) --out build/sim/ring_offset

clean:
	rm -rf build

# real-number model of the loop, and its records outside CI
MODEL_PARAMS ?= $(wildcard build/model/params/*.txt)
MODEL_RECORDS := model-hold model-steps model-startup model-offset model-time-step

.PHONY: model model-params $(MODEL_RECORDS)

model: build/model/ldo_model.vvp

build/model/ldo_model.vvp: model/sources.f $(shell cat model/sources.f)
	mkdir -p build/model
	iverilog -g2012 -s ldo_model -o $@ -c model/sources.f

# one parameter file per corner from the model bench's block simulations
model-params: rtl layout
	$(SIGNOFF) sim $(CONFIG) model_blocks --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(JOBS) --out build/sim/model_params
	mkdir -p build/model/params
	for corner in tt ss_cold ss_hot ff_cold; do \
	  cp build/sim/model_params/spec/model_blocks/$$corner/model_parameters.txt build/model/params/$$corner.txt || exit 1; \
	done

$(MODEL_RECORDS): model-%: model
	@test -n "$(MODEL_PARAMS)" || { echo "no parameter files in build/model/params; run make model-params first"; exit 1; }
	$(PYTHON) model/records.py $(subst -,_,$*) --params $(MODEL_PARAMS) --jobs $(JOBS)

# the controller's routed layout into build/flow, and the readout sweep on its netlist
FLOW_RESULTS := build/flow/results/sky130hd/ldo_ctrl/base
CELL_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: flow gate-readout

flow:
	bash benches/flow.sh

gate-readout:
	@test -s $(FLOW_RESULTS)/6_final.v || { echo "no routed netlist in $(FLOW_RESULTS); run make flow first"; exit 1; }
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.3 -I tests/rtl -s tb_gate_readout -o build/flow/gate_readout.vvp \
	  $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $(FLOW_RESULTS)/6_final.v tests/rtl/ring_model.sv tests/rtl/tb_gate_readout.sv
	vvp -n build/flow/gate_readout.vvp | tee build/flow/gate_readout.log
	grep -qx 'PASS gate_readout' build/flow/gate_readout.log

plot-count: model-params
	$(PYTHON) tools/plot_count.py doc/count_size.png build/model/params/tt.txt build/model/params/ss_cold.txt build/model/params/ss_hot.txt build/model/params/ff_cold.txt
