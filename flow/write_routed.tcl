# Routed interleaver for simulation
# The routed interleaver for simulation: its Verilog and its wire parasitics at nominal RC.
# Run by flow/run.sh: openroad -no_init -exit flow/write_routed.tcl, with
#   RT_LIB      a Liberty of the kit (tt: only the cells' pins are needed)
#   RT_RCX      the kit's OpenRCX rules at nominal RC
#   RT_RESULTS  the flow's results folder (6_final.odb)
#   RT_OUT      the folder to write interleaver_final.v and interleaver_nom.spef
# flow/routed_to_spice.py turns the two into build/routed/interleaver.sp.
foreach v {RT_LIB RT_RCX RT_RESULTS RT_OUT} {
  if { ![info exists ::env($v)] } { error "write_routed.tcl: $v is not set" }
}
foreach f [list $::env(RT_LIB) $::env(RT_RCX) $::env(RT_RESULTS)/6_final.odb] {
  if { ![file exists $f] } { error "write_routed.tcl: missing $f" }
}
read_liberty $::env(RT_LIB)
read_db $::env(RT_RESULTS)/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RT_RCX)
file mkdir $::env(RT_OUT)
write_spef $::env(RT_OUT)/interleaver_nom.spef
write_verilog $::env(RT_OUT)/interleaver_final.v
