# power of the routed block at one Liberty corner, from the gate-level activity
source [file join [file dirname [info script]] routed.tcl]
read_vcd -scope activity_tb/dut $::env(ACTIVITY_VCD)

report_power -digits 6 > $::env(POWER_REPORT)
