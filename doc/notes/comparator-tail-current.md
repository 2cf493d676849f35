# Comparator noise at full scale and the tail current

With a weak clocked tail (W = 0.5, L = 1) the noise at the code-252 point was 1.70 mV at typical, against 0.93 mV at mid-scale. At full scale the two conducting input devices see 1.48 V of gate drive, the tail saturates at about four times the mid-scale current, and the integration time falls from 4.2 ns to 1.5 ns. The tail is now a mirror (W = 16, L = 0.5) from a 0.27 uA reference, with a clocked switch above it, so the tail current is 11 uA at mid-scale and 13 uA at code 252. Bypass capacitance on the mirror gate was needed because the gate lost channel charge at each clock rise and the bias jumped by 86 mV. Noise is 0.88 and 1.15 mV at typical. The reference is a pair of grounded-gate pfets, which gives more current at ff, so the code-252 point is still 1.72 mV at ff_hot.
