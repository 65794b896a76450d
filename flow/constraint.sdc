# Interleaver constraints
# Timing constraints of the interleaver (TRIG clock, RUN reset, PH into the unit drivers).
current_design interleaver

# TRIG, the comparator's output, is the clock: at most one rising edge per CK
# period of 2 ns (500 MHz), one pulse for each comparison that finds VOUT
# low. Its shortest low time, between two pulses of the earliest decisions
# (40 mV below, ss_cold: 0.576 ns; 0.771 ns at ff_hot, 2026-12-21), and its
# narrowest pulse, from a decision near a tie (ss_cold: 1.083 ns,
# 2026-12-20), both from bench cmp_block (docs/design.md, "Interleaver flow"),
# held as globals for sta.tcl's minimum pulse width checks. The
# clock's waveform carries the low time; sta.tcl checks the narrow pulse
# with a second waveform.
set ::trig_low_ns 0.576
set ::trig_high_min_ns 1.08
create_clock -name trig -period 2.0 -waveform [list 0 [expr {2.0 - $::trig_low_ns}]] [get_ports trig]
# Once the tree is built (post_cts.tcl and the routed timing set
# ::clock_tree_built) the clock is timed through its routed net: there is no
# tree (flow/pre_cts.tcl), TRIG goes straight to the 23 flops' clock pins.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks trig]
}
# TRIG's edge moves from comparison to comparison with the comparator's
# decision time: CK to TRIG 0.075 ns later at 1 mV of overdrive than at
# 40 mV at ss_cold (0.458 against 0.384 ns), 0.029 ns at ff_hot (0.287
# against 0.258 ns; bench cmp_block, this branch 2026-12-20). A launch by a late
# decision and a capture by an early one shorten the period by that spread:
# the setup uncertainty is the larger. Hold compares an edge with itself;
# 0.05 ns is kept for the edge's noise.
set_clock_uncertainty -setup 0.08 [get_clocks trig]
set_clock_uncertainty -hold 0.05 [get_clocks trig]

# TRIG's edges as the comparator's 8 um driver gives them into the routed
# block (cmp_block's set-up in a scratch run, ss_cold, 10 to 90%): 0.11 ns rising,
# 0.17 ns falling. A driving cell would add its own rise and fall delays to
# the clock's edges and so move the low time measured at the pin. RUN is
# driven as by inv_2, from the start-up latch.
set_input_transition -rise 0.11 [get_ports trig]
set_input_transition -fall 0.17 [get_ports trig]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports run]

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
# Each PH loaded as the floorplan gives it (docs/design.md, "Interleaver
# flow"): the route to the farthest unit driver, 260 um of met2 at about
# 0.1 fF/um = 26 fF, plus that driver's PH input, 21 fF extracted (the unit's
# extraction, build/extracted/unit_merged.spice: gate, overlap and its own
# wiring): 47 fF.
set_load 0.047 [get_ports {ph[*]}]

# 5% derate, early and late, on cells and nets at both Liberty corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
