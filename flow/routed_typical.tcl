# The routed controller at typical, with the flow's own parasitics
read_liberty $::env(TYPICAL_LIBERTY)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design coda_ramp_ctrl
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
