# Routed interleaver timing
# The routed interleaver's worst setup, hold and minimum pulse width slack at one Liberty corner.
# Run by flow/run.sh: openroad -no_init -exit flow/sta.tcl, with
#   STA_CORNER  slow or fast          STA_LIB  that corner's Liberty
#   STA_RCX     the kit's OpenRCX rules at the matching RC extreme (max or min)
#   STA_RESULTS the flow's results folder (6_final.odb)
#   STA_OUT     the figures' file      INTERLEAVER_SDC  flow/constraint.sdc
foreach v {STA_CORNER STA_LIB STA_RCX STA_RESULTS STA_OUT INTERLEAVER_SDC} {
  if { ![info exists ::env($v)] } { error "sta.tcl: $v is not set" }
}
foreach f [list $::env(STA_LIB) $::env(STA_RCX) $::env(STA_RESULTS)/6_final.odb $::env(INTERLEAVER_SDC)] {
  if { ![file exists $f] } { error "sta.tcl: missing $f" }
}
set corner $::env(STA_CORNER)

read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
# the tree is built: the SDC propagates the clock
set ::clock_tree_built 1
read_sdc $::env(INTERLEAVER_SDC)
set sta_recovery_removal_checks_enabled 1

# Parasitics of the routed nets from the kit's own OpenRCX rules at the RC
# extreme that goes with the corner (slow: max, fast: min).
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX)
set spef [file join [file dirname $::env(STA_OUT)] 6_final_$corner.spef]
write_spef $spef
read_spef $spef

puts "== $corner: check_setup"
check_setup -verbose
puts "== $corner: worst setup and recovery paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 3
puts "== $corner: worst hold and removal paths"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 3
puts "== $corner: slew, capacitance and fanout violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# TRIG to PH, port to port, for the first-firing budget (the routed design
# has a clock tree that the simulated netlist has not).
foreach mm {max min} word {latest earliest} {
  set t {}
  foreach pe [find_timing_paths -to [get_ports {ph[*]}] -path_delay $mm -group_path_count 8] {
    lappend t [expr { [$pe data_arrival_time] * 1e9 }]
  }
  set t [lsort -real $t]
  set v [expr { $mm eq "max" ? [lindex $t end] : [lindex $t 0] }]
  puts [format "== %s: TRIG to PH %s %.3f ns" $corner $word $v]
}

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]

# Minimum pulse width at the flops' clock pins (the Liberty's min_pulse_width
# for the clock pin's slew) against TRIG's real pulses (flow/constraint.sdc):
# its shortest low time on the SDC's waveform, then its narrowest pulse on a
# second waveform. The worst slack of the two; no pin checked is a failure.
proc mpw_worst { what } {
  sta::redirect_string_begin
  report_check_types -min_pulse_width -format slack_only -digits 4
  set text [sta::redirect_string_end]
  set worst {}
  foreach line [split $text "\n"] {
    if { [regexp {^\s*(\S+)\s+\((high|low)\)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> pin edge req act slack] } {
      if { $worst eq {} || $slack < $worst } { set worst $slack }
    }
  }
  puts "== [set ::corner]: minimum pulse width, $what"
  report_check_types -min_pulse_width -verbose -digits 3
  if { $worst eq {} } { error "sta.tcl: no minimum pulse width check ($what)" }
  return $worst
}
set mpw_low [mpw_worst "TRIG low $::trig_low_ns ns"]
create_clock -name trig -period 2.0 -waveform [list 0 $::trig_high_min_ns] [get_ports trig]
set_propagated_clock [get_clocks trig]
set mpw_high [mpw_worst "TRIG high $::trig_high_min_ns ns"]
set mpw [expr { min($mpw_low, $mpw_high) }]
# No constrained path leaves an infinite slack: that is a failure, not a pass.
foreach {name v} [list setup $setup hold $hold] {
  if { ![string is double -strict $v] || abs($v) > 1e6 } {
    error "sta.tcl: no $name slack at $corner ($v)"
  }
}
set out [open $::env(STA_OUT) w]
puts $out [format "setup_slack_ns %.4f" $setup]
puts $out [format "hold_slack_ns %.4f" $hold]
puts $out [format "min_pulse_slack_ns %.4f" $mpw]
close $out
puts [format "== %s: worst setup %.4f ns, worst hold %.4f ns, worst minimum pulse width %.4f ns" $corner $setup $hold $mpw]
