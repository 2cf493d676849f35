# the routed block at one Liberty corner with its parasitics, constrained as after the tree
read_liberty $::env(LIBERTY)
read_verilog $::env(ROUTED_NETLIST)
link_design sar_ctrl

set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
read_spef $::env(SPEF_FILE)
