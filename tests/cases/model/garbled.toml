# cut off in the middle of the N units
[source]
corner = "tt"
netlist = "equal units of 500 fF, for known answers"
run = "none, written for the model's tests"

[reference]
vref_v = 1.5
temperature_c = 27.0

[array]
units = 28
unit_p_ff = [500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0]
unit_n_ff = [500.0, 500.0, 500.0, 500.0,
