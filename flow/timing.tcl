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

# arrival of the unit and hold controls after the controller's falling edge
# The spread takes the latest arrival under the late derate against the earliest under the early
# derate, each over both edges, so it covers any pair of controls on the die.
set falling_edge [expr {[get_property [get_clocks clk] period] / 2}]
set controls [get_ports {up[*] dn[*] sh[*] track sample hold_short join_group[*]}]
set arrivals {}
foreach check {max min} {
  set bound [expr {$check eq "max" ? -1e9 : 1e9}]
  foreach port $controls {
    set end [lindex [find_timing_paths -to $port -path_delay $check] 0]
    set arrival [expr {[get_property [lindex [get_property $end points] end] arrival] - $falling_edge}]
    lappend arrivals "[get_full_name $port] $check [format %.3f $arrival]"
    set bound [expr {$check eq "max" ? max($bound, $arrival) : min($bound, $arrival)}]
  }
  set arrival_$check $bound
}
set report [open $::env(TIMING_REPORT) a]
puts $report "\ncontrol arrival after the falling edge, ns"
puts $report [join $arrivals \n]
close $report
puts "control_arrival_min = [format %.3f $arrival_min]"
puts "control_arrival_max = [format %.3f $arrival_max]"
puts "control_spread = [format %.3f [expr {$arrival_max - $arrival_min}]]"
