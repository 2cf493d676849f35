# Break-before-make margin at ff_hot

In the hold unit, the track switch was still on 5 ps after the join switch started to close at ff, 1.98 V, 105 C, and the VREF switch of a flipped unit closed 4 ps after its join switch opened. Two inverters were added in each feedback path, which gives at least 29 ps at ff_hot and over 100 ps at ss_cold. In the DAC unit switch the tightest hand-over is sh to dn, 26 ps at ff_hot.
