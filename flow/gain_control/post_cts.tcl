# timing repair on the built tree, at both corners
set ::clock_tree_built 1
source $::env(GAIN_FLOW_SDC)
repair_timing_helper
source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
