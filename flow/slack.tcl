# Worst slack of the routed counter at one Liberty corner
set results $::env(RESULTS_DIR)

read_db $results/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC_PATH)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set sta_recovery_removal_checks_enabled 1

# Drivers without parasitics, other than the tree's dummy loads, which drive
# nothing
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  set pin [string trim $line]
  if { ![regexp {^\S+/\S+$} $pin] } {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $pin]]
  if { $net ni {"" NULL} && [llength [get_pins -quiet -of_objects $net]] > 1 } {
    incr unannotated
  }
}

# Worst paths for the log
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Slew, capacitance and fanout limits
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [sta::redirect_string_end]
puts $electrical

puts "figure setup [format %.4f [worst_slack -max]]"
puts "figure hold [format %.4f [worst_slack -min]]"
puts "figure unannotated $unannotated"
puts "figure electrical [regexp -all {VIOLATED} $electrical]"
