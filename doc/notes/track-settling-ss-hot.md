# Track settling at ss, 1.62 V, 105 C

With a minimum VREF pfet on the flipped tops, a nearly full-scale step left 0.106 LSB of differential error at the end of the 312 ns track phase at the ss, 1.62 V, 105 C crossing, against 0.1 LSB. The flipped unit charges through its track gate and that pfet in series, and the pfet set the slow pole. At 0.84 um the crossing gives 0.072 LSB and ss_cold 0.061 LSB, for about 0.2 fF more on each flipped top.
