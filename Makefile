PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nitquietldo.toml
OUTSIDE := benches/outside_ci.toml
PYTHON_EXE ?= python3
JOBS ?= 2

.PHONY: all rtl layout layout-png test test-python test-rtl signoff sizing plot clean
.PHONY: step-sweep step-down loads crossings mismatch-corners ring-offset ring-mismatch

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

plot: rtl
	$(SIGNOFF) sim $(CONFIG) regulation --corner tt --at iload=0.5m --samples 0 --out build/sim/plot
	$(PYTHON) tools/plot_regulation.py build/sim/plot doc/regulation_tt.png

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

ring-mismatch: layout
	$(SIGNOFF) sim $(CONFIG) ring_pair --corner ss_hot,ff_cold --samples 8 -j $(JOBS) --out build/sim/ring_mismatch

ring-offset: layout
	$(SIGNOFF) sim $(CONFIG) ring_pair --corner tt --samples 30 -j $(JOBS) --out build/sim/ring_offset

clean:
	rm -rf build
