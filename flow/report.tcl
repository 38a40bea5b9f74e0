# ==============================================================================
# report.tcl : slack and derate of the routed logic at one corner
# ==============================================================================

set timing_corner $::env(CORNERS)
if {[llength $timing_corner] != 1} {
  error "report.tcl times one corner at a time, not '$timing_corner'"
}
set report [file join $::env(FLOW_REPORT_DIR) $timing_corner]

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
with_output_to_variable sdc_messages { source $::env(LOGIC_SDC_FILE) }
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

# The flow goes on past an SDC name that matches nothing, so any message of
# the SDC and any finding of check_setup stop the report here.
if {[string trim $sdc_messages] ne ""} {
  error "the SDC is not read cleanly:\n$sdc_messages"
}
with_output_to_variable setup_messages { check_setup -verbose }
if {[string trim $setup_messages] ne ""} {
  error "check_setup finds:\n$setup_messages"
}

report_checks -path_delay max -format full_clock_expanded -digits 4 > $report.paths
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report.paths

# the half-cycle path from the falling-edge word register
report_checks -path_delay min_max -from [all_registers -fall_clock clk] \
  -format full_clock_expanded -digits 4 >> $report.paths

# worst slack over every path group, clocked, asynchronous and path delay
proc worst_slack {min_max} {
  set worst ""
  foreach path_end [find_timing_paths -path_delay $min_max -group_path_count 1] {
    set slack [get_property $path_end slack]
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  if {$worst eq ""} {
    error "no $min_max path is constrained"
  }
  return $worst
}

set setup [worst_slack max]
set hold  [worst_slack min]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

# Every arrival at the clock and output pins of the rising-edge registers
# counts from the edge at 0 ns, so the sums scale exactly with the derate.
# They are taken with the SDC's derate and again with none.
proc register_arrivals {min_max} {
  set total 0.0
  foreach pin [all_registers -rise_clock clk -clock_pins] {
    set total [expr {$total + [get_property $pin arrival_${min_max}_rise]}]
  }
  foreach pin [all_registers -rise_clock clk -output_pins] {
    foreach edge {rise fall} {
      set total [expr {$total + [get_property $pin arrival_${min_max}_$edge]}]
    }
  }
  return $total
}

set late_derated  [register_arrivals max]
set early_derated [register_arrivals min]
unset_timing_derate
sta::worst_slack_cmd max
set late_plain    [register_arrivals max]
set early_plain   [register_arrivals min]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set file [open $report.rpt.part w]
puts $file "# liaripple_logic, 6_final.odb with 6_final.spef"
puts $file "# arrivals in ns summed over the rising-edge registers, derated and plain"
puts $file [format "%-18s %s" corner $timing_corner]
puts $file [format "%-18s %.4f" setup_slack_ns $setup]
puts $file [format "%-18s %.4f" hold_slack_ns $hold]
puts $file [format "%-18s %.6f %.6f" late_arrival_ns $late_derated $late_plain]
puts $file [format "%-18s %.6f %.6f" early_arrival_ns $early_derated $early_plain]
close $file
file rename -force $report.rpt.part $report.rpt
