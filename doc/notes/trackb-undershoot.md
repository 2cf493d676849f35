# Undershoot on the sampler's track drive

When tracking starts, the boosted gate node kicks the complementary track drive below ground through the 5 V pfet's gate capacitance. This puts a 1.8 V device at 2.016 V across its terminals at ff_hot, over the 1.98 V limit. A W = 8, L = 1 load and a stronger driver cut the dip from 55 mV to 36 mV. The stress is still over the limit at ff_hot and is listed as open.

The off driver is now a 5 V stage, so the dip no longer lands on a 1.8 V device.
