model/model_tables.sv
model/ring_osc.sv
model/ring_taps.sv
model/pass_current.sv
model/ldo_model.sv
rtl/ldo_ctrl.sv
rtl/ring_readout.sv
rtl/period_counter.sv
rtl/clock_gate.sv
