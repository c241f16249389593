# The routed mdll_ctrl timed at one corner with a 5% derate
set corner $::env(TIMING_CORNER)
set derate 0.05
set parasitics $::env(RESULTS_DIR)/6_final.spef
set report $::env(REPORTS_DIR)/7_time_$corner

# The platform's own lists, so that a slip in config.mk can't time the wrong library
set libraries [dict create slow $::env(WC_NLDM_LIB_FILES) fast $::env(BC_NLDM_LIB_FILES)]
foreach library [dict get $libraries $corner] {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $parasitics

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# A load set after the parasitics is timed wrongly until they are read again
read_spef $parasitics

set_timing_derate -early [expr {1 - $derate}]
set_timing_derate -late [expr {1 + $derate}]

sta::redirect_file_begin $report.rpt
puts "derate early [expr {1 - $derate}] late [expr {1 + $derate}]"
report_units
puts "constraint check"
check_setup -verbose
puts "constraint check done"
report_clock_properties
report_checks -path_delay max -fields {slew cap fanout} -digits 2
report_checks -path_delay min -fields {slew cap fanout} -digits 2
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
sta::redirect_file_end
puts "timed $corner into $report.rpt"
