# constraint.sdc: timing constraints of the interleaver (TRIG clock, RUN reset, PH into the unit drivers)
current_design interleaver

# TRIG, the comparator's output, is the clock: at most one rising edge per CK
# period of 2 ns (500 MHz).
create_clock -name trig -period 2.0 [get_ports trig]
# Once the tree is built (post_cts.tcl and the routed timing set
# ::clock_tree_built) the clock is timed through it.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks trig]
}
# The comparator's decision time moves TRIG's edge from cycle to cycle.
set_clock_uncertainty -setup 0.10 [get_clocks trig]
set_clock_uncertainty -hold 0.05 [get_clocks trig]

# Inputs driven as by inv_2: weaker rising than the comparator's TRIG driver
# (4 um PMOS), about as strong falling (1 um NMOS); RUN comes from the
# start-up latch.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {trig run}]

# RUN is asynchronous to TRIG. Its fall clears the two-stage synchroniser at
# once; its rise is taken up by that synchroniser, whose second stage then
# releases the Johnson stages on a TRIG edge (that recovery and removal are
# ordinary paths). So RUN keeps a bound, one period from the port to the
# synchroniser (recovery at its RESET_B), and no removal check.
set_input_delay -clock trig -max 0.4 [get_ports run]
set_input_delay -clock trig -min 0.0 [get_ports run]
# asynchronous input (comment above): a bound of one period, no latency credit
set_max_delay 2.0 -ignore_clock_latency -from [get_ports run]
# asynchronous input (comment above): its release is synchronised, no removal check
set_false_path -hold -from [get_ports run]

# PH[7:0] into the eight unit drivers, which hold no register: a PH edge
# starts its unit's firing at once. Its latency is in the first-firing
# budget, judged on transistors at the regulator's corners (docs/design.md,
# Budgets; its "Interleaver flow" gives the routed TRIG to PH). Here PH must
# settle within the period: one TRIG's toggle complete before the next TRIG.
set_output_delay -clock trig -max 0.0 [get_ports {ph[*]}]
set_output_delay -clock trig -min 0.0 [get_ports {ph[*]}]
# One driver input each (spice/gdrv.sp, NAND NP: XNPP1 6 x 0.15 um PMOS,
# XNPN1 8 x 0.15 um NMOS). Gate area times the kit's Cox (3.9 e0 / toxe;
# toxe 4.148 nm nfet_01v8, 4.23 nm pfet_01v8): 1.20 um2 x 8.33 fF/um2
# + 0.90 um2 x 8.16 fF/um2 = 17.3 fF. Overlap and the route to the unit are
# not in it.
set_load 0.0173 [get_ports {ph[*]}]

# 5% derate, early and late, on cells and nets at both Liberty corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
