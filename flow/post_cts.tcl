set ::clock_tree_built 1
source $::env(CAL_SDC)

source [file join [file dirname [info script]] tie_padding.tcl]
repair_timing_helper
detailed_placement
