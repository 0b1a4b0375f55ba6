source $::env(PLATFORM_TCL)

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

check_setup -verbose
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report $::env(REPORTS_DIR)/7_${check}_${corner}.rpt
    set file [open $report w]
    puts $file "time 1[sta::unit_scale_abbreviation time][sta::unit_suffix time]"
    close $file
    report_checks -path_delay $delay -corner $corner -group_path_count 1 -fields {slew cap fanout} -digits 2 >> $report
  }
}
