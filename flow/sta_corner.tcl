# Times the routed logic at one corner with only that corner's Liberty loaded (the flow's own
# sessions load both corners at once). Run by flow/run.sh through the flow's `run` target, with
# STA_CORNER = slow or fast; reads the flow's 6_final.odb, 6_final.sdc and 6_final.spef (the
# parasitics the flow extracted from the routed layout) and writes
# $REPORTS_DIR/7_sta_$STA_CORNER.rpt and the constraints as the timer holds them,
# $REPORTS_DIR/7_sta_$STA_CORNER.sdc.

set corner $::env(STA_CORNER)
set lib_key "[string toupper $corner]_LIB_FILES"
if { ![info exists ::env($lib_key)] || [llength $::env($lib_key)] == 0 } {
  error "no Liberty files for corner $corner ($lib_key)"
}
foreach lib $::env($lib_key) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set rpt $::env(REPORTS_DIR)/7_sta_$corner.rpt
set f [open $rpt w]
puts $f "sta_corner: $corner"
foreach lib $::env($lib_key) {
  puts $f "liberty: [file tail $lib]"
}
close $f

# Each report under a "==== TITLE" line, through the timer's own redirection; an error stops the run.
proc section { rpt title args } {
  set f [open $rpt a]
  puts $f "\n==== $title"
  close $f
  if { [llength $args] == 0 } {
    return
  }
  sta::redirect_file_append_begin $rpt
  set failed [catch { uplevel 1 $args } msg]
  sta::redirect_file_end
  if { $failed } {
    error "$title: $msg"
  }
}

section $rpt "report_units" report_units
section $rpt "report_clock_properties" report_clock_properties
section $rpt "report_parasitic_annotation" report_parasitic_annotation
section $rpt "check_setup -verbose" check_setup -verbose
section $rpt "report_worst_slack -max" report_worst_slack -max -digits 4
section $rpt "report_worst_slack -min" report_worst_slack -min -digits 4
section $rpt "report_tns" report_tns -digits 4
section $rpt "report_checks -path_delay max" \
  report_checks -path_delay max -group_path_count 1 -digits 4 -format full_clock_expanded
section $rpt "report_checks -path_delay min" \
  report_checks -path_delay min -group_path_count 1 -digits 4 -format full_clock_expanded
section $rpt "report_check_types -max_slew -max_capacitance -max_fanout -violators" \
  report_check_types -max_slew -max_capacitance -max_fanout -violators
section $rpt "end"

write_sdc -no_timestamp $::env(REPORTS_DIR)/7_sta_$corner.sdc
