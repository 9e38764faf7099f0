# mixer_ctrl final checks

# Report a result line that the flow bench reads
proc report_result { name value } {
  puts "ctrl_check $name $value"
}

# Read both corners' libraries
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
    report_result library "$corner [file tail $library]"
  }
}

# Load the routed design with its extracted parasitics
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# Count the detailed router's DRC violations
set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
if { ![file exists $drc_report] } {
  error "no detailed-route DRC report $drc_report"
}
set drc_count 0
set report_file [open $drc_report r]
while { [gets $report_file line] >= 0 } {
  if { [regexp {violation type:} $line] } {
    incr drc_count
  }
}
close $report_file

# Compare with the router's own count
# An empty report also means an unwritten one, so both must agree.
set metrics_file [open $::env(LOG_DIR)/5_2_route.json r]
set metrics [read $metrics_file]
close $metrics_file
if { ![regexp {"detailedroute__route__drc_errors": *([0-9]+)} $metrics -> router_count] } {
  error "no DRC count in the router's metrics"
}
if { $router_count != $drc_count } {
  error "the router counts $router_count DRC violations, its report $drc_count"
}
report_result drc $drc_count

# Count antenna violations
report_result antenna [check_antennas]

# Count slew, capacitance and fanout violations over both corners
# The report runs first because the fanout count alone crashes OpenROAD
# (signal 11 in CheckFanouts) before any fanout check has been set up.
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_result max_slew [sta::max_slew_violation_count]
report_result max_capacitance [sta::max_capacitance_violation_count]
report_result max_fanout [sta::max_fanout_violation_count]

# Find the worst setup and hold slack at each corner
# An output that no timed path reaches fails the check, so a constraint
# without port delays cannot pass with an empty or infinite slack.
set outputs {}
foreach port [all_outputs] {
  lappend outputs [get_full_name $port]
}
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set paths [find_timing_paths -scenes $corner -path_delay $delay \
      -group_path_count 1000 -endpoint_path_count 1]
    set endpoints {}
    set worst ""
    foreach path $paths {
      set slack [sta::time_sta_ui [$path slack]]
      if { abs($slack) > 1e6 } {
        continue
      }
      lappend endpoints [get_full_name [[$path vertex] pin]]
      if { $worst == "" || $slack < $worst } {
        set worst $slack
      }
    }
    foreach output $outputs {
      if { [lsearch -exact $endpoints $output] < 0 } {
        error "output $output has no timed $delay path at the $corner corner"
      }
    }
    report_result endpoints "$corner $delay [llength $endpoints]"
    report_result slack "$corner $delay $worst"
  }
}

# Show the worst paths
report_checks -path_delay max -fields {slew cap} -format full_clock_expanded
report_checks -path_delay min -fields {slew cap} -format full_clock_expanded
report_result done 1
