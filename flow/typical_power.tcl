# Power of the routed controller at typical, with the activity of its gate-level simulation
source [file join [file dirname [info script]] routed_typical.tcl]
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
report_activity_annotation
report_power -digits 6
