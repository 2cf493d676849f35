# one Liberty corner of the routed block, with its parasitics and a 5% derate
source [file join [file dirname [info script]] routed.tcl]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $::env(TIMING_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(TIMING_REPORT)
check_setup -verbose >> $::env(TIMING_REPORT)

# an unconstrained design gives an infinite slack, which is no figure
foreach {name check} {setup_slack -max hold_slack -min} {
  set slack [worst_slack $check]
  if {abs($slack) > 1e6} {
    error "no $check path is constrained"
  }
  puts "$name = [format %.3f $slack]"
}
