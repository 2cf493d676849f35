# Comparator tail switch above the mirror

With the clock switch between the input pairs and the tail mirror, the mirror's drain was pulled to ground during reset while the common source floated up to a threshold below the highest input gate, which is highest at the code-252 point. At each clock rise that node was recharged through the conducting input devices, so dp and dn took a fast step that was not part of the integration. The code-252 integration time was 2.1 ns at ff_hot and the .noise estimate 1.72 mV there. The switch now sits below the mirror, so the charge left on the mirror's source goes to ground through the switch and the pair current is held by the mirror from the start. This alone brought code 252 at ff_hot to 4.7 ns (1.10 mV). An nfet capacitor of about 8 fF on each of dp and dn brings it to 6.2 ns (0.98 mV), and the decision for 1.17 mV at ss_cold takes 15.7 ns.

The reference still comes from VDD through the grounded-gate pfets. The tail current is about 7.8 uA at ss_cold, 12.3 uA at tt and 16.9 uA at ff_hot, so the ss_cold decision time sets how much integration capacitance we can add. A reference built from long nfets in triode with their gates at VDD varied only 1.3 times across the corners, but at 0.42 um by 30 um it still draws about 1 uA in each of its two branches, several times the present 0.27 uA, which the power budget does not allow.
