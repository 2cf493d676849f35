# First level settled for one cycle only

The first cut joined the 56 units and closed vx_short for one cycle before the sampling instant. At ss_cold the first level was 4.19 LSB off VREF/2 in a transient, and it carried straight into the test-mode levels (5.48 LSB in dac_levels). The preset now follows d0 at once, every unit joins Vx with the short closed at cycle 14, and the short opens at the sampling instant on the falling edge of cycle 2, so the first level gets four cycles.
