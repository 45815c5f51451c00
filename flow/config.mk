FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ldo_ctrl
export DESIGN_NICKNAME = ldo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/ldo_ctrl.sv \
                       $(ROOT_DIR)/rtl/ring_readout.sv \
                       $(ROOT_DIR)/rtl/period_counter.sv \
                       $(FLOW_DIR)/clock_gate.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the logic runs from vin, 1.6 to 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the adder map gives full-adder ripple chains, which are slow at ss
export ADDER_MAP_FILE :=

# a sparser core routes no faster, because the detailed router's time goes
# into pin access and the first iterations
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# setup misses by tens of nanoseconds, so repair stops at the worst 5 % of the
# endpoints and is not repeated after global routing
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_exit.tcl
