# power of the routed block at one Liberty corner, from the gate-level activity
read_liberty $::env(POWER_LIB)
read_verilog $::env(ROUTED_NETLIST)
link_design sar_ctrl

set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
read_spef $::env(SPEF_FILE)
read_vcd -scope activity_tb/dut $::env(ACTIVITY_VCD)

report_power -digits 6 > $::env(POWER_REPORT)
