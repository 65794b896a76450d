# Repair after CTS
# Timing repair once the clock tree is built (POST_CTS_TCL; SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
read_sdc $::env(INTERLEAVER_SDC)
estimate_parasitics -placement
repair_timing_helper
source [file join [file dirname [info script]] pad_tie.tcl]
detailed_placement
check_placement -verbose
