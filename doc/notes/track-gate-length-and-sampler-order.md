# Longer track nfet let the sampler open before the track gates

To cut the leakage of the 14 joined direct tops, the direct track nfet went from 2/0.15 um to 2/0.35 um. Its gate line, with 2.3 times the gate charge on the same weak pull-down, then fell so late at ff_hot that the sampler's delayed turn-off came while the track gates were still on, and part of its channel charge stayed on the direct tops. The held common mode for INN at 0 V sat -5.4 mV (code 128) and -3.7 mV (code 150) from VREF/2 at ff_hot, 0.62 LSB on the held_common_mode row. A slower pull-down (0.42/1.5 um) made it -17.6 mV, a fast one -2.7 mV with the bus dipping to -0.13 V, and with the old 2/0.15 um nfet it was -1.8 mV. The nfet is now 1/0.35 um, the old channel area at half the leakage: -1.2 mV at code 150 and 0.195 LSB on the row at ff_hot.
