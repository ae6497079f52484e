# Cell and wire delays of the routed controller at typical, for its gate-level simulation
source [file join [file dirname [info script]] routed_typical.tcl]
unset_timing_derate
write_sdf -include_typ -digits 4 $::env(SDF)
