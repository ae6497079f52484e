# Power of the routed controller at typical, with the activity of its gate-level simulation
read_liberty $::env(TYPICAL_LIBERTY)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design coda_ramp_ctrl
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
report_activity_annotation
report_power -digits 6
