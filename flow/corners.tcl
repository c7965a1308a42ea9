# Final timing at each corner
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow slow_hot fast fast_hot
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner slow_hot $::env(SLOW_HOT_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner fast_hot $::env(FAST_HOT_LIB)
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# Extract the routed wires here. The flow's 6_final.spef escapes the brackets of the
# clock buffer names, which its reader then cannot match, so the clock tree would
# lose its wires.
extract_parasitics -ext_model_file $::env(RCX_RULES)

# Report the worst setup and hold slack at each corner in ns
foreach corner {slow slow_hot fast fast_hot} {
  set scene [sta::find_scene $corner]
  puts "corner $corner"
  puts [format "worst slack max %.4f" [expr {1e9 * [sta::worst_slack_scene $scene max]}]]
  puts [format "worst slack min %.4f" [expr {1e9 * [sta::worst_slack_scene $scene min]}]]
}
