source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc [file join [file dirname [info script]] phosc_digital.sdc]
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# unconstrained or unclocked logic, one line each
set check_file $::env(REPORTS_DIR)/7_check_setup.rpt
check_setup -verbose > $check_file
set lines [llength [lsearch -all -inline -not [split [read [open $check_file]] "\n"] ""]]
puts "check_setup $lines"

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded
  report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded
  foreach {check min_max} {setup max hold min} {
    puts [format "slack %s %s %.4f" $corner $check [worst_slack -corner $corner -$min_max]]
  }
}
