# No clock tree on TRIG
# No clock tree on TRIG (PRE_CTS_TCL): the clock is taken away for the CTS step alone.
# TRIG is driven by the comparator's own TRIG driver, sized for the 22 clock
# pins and the route (spice/cmp.sp), straight into the flops: a tree would
# add its insertion delay (0.28 ns at tt, two clkbuf_8 levels) to every
# first firing. With no clock defined TritonCTS finds no clock net and builds
# nothing (CTS-0083, a warning); post_cts.tcl reads the SDC again, so that
# the repair after this step and every later step time TRIG as a propagated
# clock on its routed net.
source [file join [file dirname [info script]] pad_tie.tcl]
delete_clock [get_clocks trig]
