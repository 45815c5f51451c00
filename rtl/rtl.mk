RTL_SOURCES := $(wildcard rtl/*.sv)

build/rtl/ldo_ctrl.vvp: $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -s ldo_ctrl_cosim -o $@ $(RTL_SOURCES)

.PHONY: rtl test-rtl

rtl: build/rtl/ldo_ctrl.vvp

test-rtl: rtl
	bash tests/rtl/run.sh
