# Final timing at each corner
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow slow_hot fast fast_hot
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner slow_hot $::env(SLOW_HOT_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner fast_hot $::env(FAST_HOT_LIB)
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# List the clocks with their periods in ns and their source pins
foreach clock [all_clocks] {
  puts [format "clock %s period %.4f sources %d" [get_name $clock] [get_property $clock period] \
          [llength [get_property $clock sources]]]
}

# List the input ports and the outputs that drive no load, which have no wire to annotate
foreach port [all_inputs] {
  puts "input port [get_full_name $port]"
}
foreach instance [[ord::get_db_block] getInsts] {
  foreach pin [$instance getITerms] {
    if {![$pin isOutputSignal]} continue
    set net [$pin getNet]
    if {$net eq "NULL" || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
      puts "no load [string map {\\ {}} [$pin getName]]"
    }
  }
}

# Report every unconstrained endpoint and unclocked register
puts "check_setup begin"
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
puts -nonewline [sta::redirect_string_end]
puts "check_setup end"

# Extract the routed wires with the kit's max rules for the slow corners and its min
# rules for the fast ones, and read each result into its corners. The parasitics that
# extract_parasitics leaves in memory reach no corner, and the SPEF it writes escapes
# the brackets of bus names, which read_spef then cannot match, so the escapes are
# removed before the file is read back.
define_process_corner -ext_model_index 0 X
set rules [dict create]
foreach {name corners} {max {slow slow_hot} min {fast fast_hot}} {
  set file $::env(RCX_[string toupper $name]_RULES)
  extract_parasitics -ext_model_file $file
  set spef $::env(WORK_DIR)/6_final_$name.spef
  write_spef $spef.escaped
  set stream [open $spef.escaped]
  set text [read $stream]
  close $stream
  set stream [open $spef w]
  puts -nonewline $stream [string map [list "\\\[" "\[" "\\\]" "\]"] $text]
  close $stream
  foreach corner $corners {
    read_spef -corner $corner $spef
    dict set rules $corner [file tail $file]
  }
}

# Report the annotation and the worst setup and hold slack at each corner in ns
foreach corner {slow slow_hot fast fast_hot} {
  set scene [sta::find_scene $corner]
  sta::set_cmd_scene $scene
  puts "corner $corner"
  puts "rules [dict get $rules $corner]"
  report_parasitic_annotation -report_unannotated
  puts [format "worst slack max %.4f" [expr {1e9 * [sta::worst_slack_scene $scene max]}]]
  puts [format "worst slack min %.4f" [expr {1e9 * [sta::worst_slack_scene $scene min]}]]
}
