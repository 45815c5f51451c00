read_liberty $::env(TYPICAL_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FILE)
report_activity_annotation -report_unannotated
report_power -digits 6
