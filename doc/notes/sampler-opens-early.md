# Sampler opening before the unit track switches

With the shorter delay chain alone the bootstrapped switch opened 145 ps before the units' own track switches at ff_hot, so the bus was left floating while the units still tracked it. Gate-capacitor loads on the chain restored a lead of 0.55 ns at ff_hot and 1.25 ns at ss_cold.
