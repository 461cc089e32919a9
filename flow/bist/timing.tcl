foreach name {LIBERTY ODB SPEF SDC} {
  if {![info exists ::env(TIMING_$name)] || ![file exists $::env(TIMING_$name)]} {
    puts stderr "timing.tcl: TIMING_$name names no file"
    exit 1
  }
}

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# REPORT
set report $::env(TIMING_REPORT)
set channel [open $report w]
puts $channel "liberty $::env(TIMING_LIBERTY)"
close $channel
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -format end -digits 4 >> $report
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -format end -digits 4 >> $report

# An empty section means that every endpoint is clocked and constrained.
set channel [open $report a]
puts $channel "check_setup"
close $channel
check_setup -verbose >> $report
set channel [open $report a]
puts $channel "end check_setup"
close $channel

# FULL PATHS AND ANNOTATION, FOR THE LOG
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -digits 4 -fields {slew cap input_pins} -format full_clock_expanded
report_checks -path_delay min -digits 4 -fields {slew cap input_pins} -format full_clock_expanded
