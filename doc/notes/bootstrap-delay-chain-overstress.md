# Overstress from the long-channel delay chain

The sampler's delay chain first used L = 1 um inverters. Their slow edges coupled through the large gate-drain capacitance and drove an internal node to 2.24 V at ff_hot, over the 1.98 V that a 1.8 V device may see. The chain now uses minimum-length inverters loaded by W = 4, L = 1 gate capacitors.

The chain has since moved to 5 V devices with L = 1 um and no load capacitors.
