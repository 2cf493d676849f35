# Comparator noise at the wrong operating point

.noise at the free latch's metastable operating point put the input devices in triode at the code-252 point and gave 95 mV. The latch outputs are now held at VDD in the noise deck, which puts the input pairs in saturation as during integration. Weighting the density with sinc² then picked up the rising density above the integrating node's pole and gave 3.3 mV, so the band now stops at 1/(2T), with T the integration time taken from a short transient at each operating point. This is an estimate, and the deck says so.
