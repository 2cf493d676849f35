# 1.8 V devices at the 1.98 V supply

Once the stress bench ran at the real ff_hot supply, every 1.8 V inverter of the sampler read 1.99 to 2.0 V, because at 1.98 V a rail-to-rail gate already spans the limit and any edge overshoot or kick adds to it. The sampler's delay chain, off driver and base switch are now 5 V devices, so it holds no 1.8 V device. The row is then set by the direct track gates: the 84 mV bus dip against a pfet gate at VDD gives 2.073 V at ff_hot (1.898 V at tt, 1.709 V at ss_cold), and the track nfet line itself overshoots to 2.01 V at the first track edge.

A dummy in the sampler that took up the bus dip (doc/notes/track-gate-charge-on-the-bus.md) brought the direct track gates from 2.083 V to 2.026 V at ff_hot. It was taken out again because it moved the hold rows over their limits, so the figures below were read with it in place and the row now reads 2.087 V at ff_hot. With VDD equal to the limit, a track pfet is over it whenever its bus or top sits below ground, and a track nfet whenever its line sits above VDD, by any amount. What was left at ff_hot with the dummy in place, with vx_short cells standing in for the hold ties:

| Device | Reading | Cause |
|---|---|---|
| hold tie pfets, comparator held pair | 2.088 to 2.091 V | the tie's channel charge leaves the bare hold node 108 mV below ground from the sampling edge to the join, with the comparator's drains at VDD in reset |
| direct track pfets | 2.022 to 2.026 V | at every track start the direct bottom floats between dhold opening and dsample closing while the top floats too, and the pair dips 40 to 46 mV below ground |
| direct track nfets | 2.017 V | the track nfet line is already at VDD when the sampler closes at the first track start, and the bus and tops rising under it couple it 17 mV above the rail |

The row stays open. The first two need changes outside the sampler and the track lines: the tie must open without leaving its charge on the bare node, and the direct bottom must not float while its top does (the direct units' hold and sample switches both go to ground, so they could overlap). A per-unit dummy on the bus side of each direct track nfet, gated by the pfet line, would take up the nfets' charge at exactly the right time, where the sampler's lift is timed from its own chain.

The track line's overshoot did not yield to its edge. A pull-up three times as strong on the nfet line brought the first-edge overshoot to 4 mV, but its larger gate slowed the line's fall on the sampling edge, and the bus lift then pushed the line 20 mV above the rail. Closing the direct gates after the sampler, through a NAND with L = 4 pull-downs or a slow-rising delay stage, left the line 16 to 30 mV above the rail while the tops settled under it, and the weakly driven node was kicked 0.4 to 0.6 V past the rails by the Miller steps of its neighbours. The track-line stages of hold_driver are therefore unchanged.
