# Dead zone of the Vx and join switch

The first unit switch to Vx was a transmission gate of regular 1.8 V devices, 0.42/0.15 each. With body effect both devices are nearly off near mid-rail: the share bench measured about 950 kOhm at 0.75 V at ss, 1.62 V, -40 C and 39 kOhm at 1.0 V at typical, so shares near 1.0 V missed 0.1 LSB after 25 ns even at typical. The gate now uses low-Vt devices (nfet_01v8_lvt 0.42/0.15 and pfet_01v8_lvt 0.42/0.35, at most 5 kOhm over 0 to 1.5 V at typical and 36 kOhm at ss_cold) in both the DAC unit and the hold join switch, which must stay identical. The slow corner still needs a wider gate, and its junctions count in Cp.
