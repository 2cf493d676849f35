# 1.8 V devices at the 1.98 V supply

Once the stress bench ran at the real ff_hot supply, every 1.8 V inverter of the sampler read 1.99 to 2.0 V, because at 1.98 V a rail-to-rail gate already spans the limit and any edge overshoot or kick adds to it. The sampler's delay chain, off driver and base switch are now 5 V devices, so it holds no 1.8 V device. The row is then set by the direct track gates: the 84 mV bus dip against a pfet gate at VDD gives 2.073 V at ff_hot (1.898 V at tt, 1.709 V at ss_cold), and the track nfet line itself overshoots to 2.01 V at the first track edge. The row stays open. Meeting it needs a bus that never goes below ground while a track gate sits at VDD, and track-line edges with no overshoot at all.
