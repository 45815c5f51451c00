PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nitquietldo.toml

.PHONY: all rtl test test-python test-rtl signoff sizing plot clean

all: rtl

include rtl/rtl.mk

test: rtl test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

sizing:
	$(PYTHON) sizing/ring_tables.py
	$(PYTHON) sizing/pass_tables.py
	$(PYTHON) sizing/loop_study.py --write

plot: rtl
	$(SIGNOFF) sim $(CONFIG) regulation --corner tt --at iload=0.5m --samples 0 --out build/sim/plot
	$(PYTHON) tools/plot_regulation.py build/sim/plot doc/regulation_tt.png

clean:
	rm -rf build
