# correlation matrix with a negative eigenvalue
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
unit_n_ff = [500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0, 500.0]
cp_cu = 0.1
sigma_cu_pct = 0.3

[hold]
units = 28
unit_ff = 500.0
gain = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]

[comparator]
noise_mv = { mid = 0.8, code252 = 0.7, code3 = 0.6 }
offset_sigma_mv = { mid = 3.0, code252 = 4.0, code3 = 5.0 }
offset_correlation = [[1.0, 0.9, -0.9], [0.9, 1.0, 0.9], [-0.9, 0.9, 1.0]]
