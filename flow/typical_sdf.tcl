# Cell and wire delays of the routed controller at typical, for its gate-level simulation
read_liberty $::env(TYPICAL_LIBERTY)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design coda_ramp_ctrl
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
unset_timing_derate
write_sdf -include_typ -digits 4 $::env(SDF)
