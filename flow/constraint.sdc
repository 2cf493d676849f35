# sar_ctrl on cclk, the macro's CLK delayed in clock_gate

set period 62.5

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers
# The last stage of the delay chain (nfet 0.42 um, pfet 0.84 um) is a little weaker than inv_1,
# and the latch's NANDs (1 um devices) are close to nand2_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports dec]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n test force_code[*]}]

# loads
# Each is the charge that the driver's first stage draws over a full-swing edge divided by the
# swing, from flow/control_loads.spice, the largest of tt, ss and ff rounded up. Only the gates
# are counted, because the macro's wiring to the drivers is not drawn yet.
set_load 0.0012 [get_ports {up[*] dn[*] sh[*]}]
set_load 0.0032 [get_ports track]
set_load 0.0010 [get_ports sample]
set_load 0.0022 [get_ports {join_group[0]}]
set_load 0.0012 [get_ports {join_group[1] join_group[2] join_group[3] join_group[4] join_group[5]}]
set_load 0.0017 [get_ports {hold_short vx_short}]
set_load 0.0021 [get_ports comp_en]
# SoC wiring and a buffer input beyond the macro's pins, an estimate
set_load 0.010 [get_ports {code[*] done dec_out}]

# comparator decision
# The comparator decides within 20 ns of CLK rising and the latch adds well under 1 ns.
# cclk lags CLK by 2 to 4 ns, which is kept as margin. dec then holds until the next
# evaluation, half a period after the controller's edge.
set_input_delay -clock clk -max 21 [get_ports dec]
set_input_delay -clock clk -min 0 [get_ports dec]

# tester inputs
# The tester moves TEST, FORCE and RST_N with CLK rising and holds them for whole frames.
set_input_delay -clock clk -max 15 [get_ports {rst_n test force_code[*]}]
set_input_delay -clock clk -min 0 [get_ports {rst_n test force_code[*]}]

# switch controls
# The benches move every control 0.25 ns after cclk falls, and each ns beyond that comes off a
# share's settling, which has about 27 ns at ss_cold. The controls must settle within 3 ns of
# the falling edge, which against the next falling edge is an output delay of the period less
# 3 ns. A control that moved sooner than 0.25 ns would race the comparator's reset harder than
# the benches showed, so 0.25 ns is the hold bound of comp_en and vx_short.
set unit_controls [get_ports {up[*] dn[*] sh[*]}]
set hold_controls [get_ports {track sample hold_short join_group[*]}]
set other_controls [get_ports {comp_en vx_short}]
set_output_delay -clock clk -clock_fall -max [expr {$period - 3.0}] [concat $unit_controls $hold_controls $other_controls]
set_output_delay -clock clk -clock_fall -min -0.25 $other_controls

# arrival window of the unit and hold controls
# Each dac_driver closes its Vx gates more slowly than it opens them, by more than the spread of
# these controls, so that no unit joins Vx before another has left. The upper bound is the one
# above. The lower bound is checked at the fast corner, where the controls arrive about three
# times sooner than at the slow one: 0.6 ns there stands for about 1.9 ns at the slow corner,
# so a control that left its register well ahead of the rest fails hold. The routed controller
# meets it with no hold buffer on these paths, and the flow bench prints the spread at the slow
# corner.
set_output_delay -clock clk -clock_fall -min -0.6 [concat $unit_controls $hold_controls]

# macro outputs
# The SoC takes CODE, DONE and DEC on CLK rising, half a period after they move, and 10 ns of
# that is left for its wiring and setup.
set_output_delay -clock clk -max 10 [get_ports {code[*] done dec_out}]
set_output_delay -clock clk -min 0 [get_ports {code[*] done dec_out}]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
