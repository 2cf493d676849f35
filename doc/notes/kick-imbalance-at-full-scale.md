# Kick on the hold nodes larger than on Vx at full scale

The comparator threshold bench (benches/comparator_threshold.spice, schematic blocks with the
extracted array) loads the comparator with the hold and Vx nodes as the macro builds them at the
last decisions of codes 252 and 3, floating as in the converter. Its trip point lies 0.099 LSB
(tt), 0.063 LSB (ss_cold) and 0.151 LSB (ff_hot) from that of the same comparator on stiff
sources, always away from mid-scale, against the project's 0.15 LSB. The row misses at ff_hot.

Cause: the kick moves the hold nodes about 10% more than Vx. Two runs of the same bench at
ff_hot, one with only Vx floating and one with only the hold nodes floating (run from a copy of
the deck, not kept in the project), gave -1.49 and +1.64 LSB; in the macro the two nearly cancel,
and the 0.15 LSB is what is left. The node wiring is not the cause: the hold node's replica
wiring at the extracted Vx trunks' 12 fF instead of 8 fF moved the figure to 0.149 LSB, and 2 fF
between the hold nodes, as between the two Vx trunks, left it at 0.151 LSB. What the hold units
lack is the parasitic of the DAC unit tops, about 33 fF each in the extraction, which sits behind
the gates with the units.

Fix tried: the same capacitance on the direct hold tops (62 fF, then 120 fF; the flipped tops
cannot take it, because there it holds VREF and becomes gain error) brought the figure to 0.095
and 0.047 LSB at ff_hot, and hold_error to 0.69 and 0.54 LSB. But the direct units then outweigh
the flipped ones, and the held common mode moves with the input's: -54 and -97 mV for inputs
with INN at 0 V, against -5.6 mV now. The comparator's two pairs then sit at different common
modes, which turns into a decision error: the conversion deck at tt with 62 fF read code 150
(INN at 0 V) as 143, 7 LSB off. It was not kept (doc/attempts.rst), and the row stays in
signoff/pending. A replica that keeps the direct and flipped units equal, or less top-plate
parasitic on the drawn DAC units, is what is left to try.

Since the hold groups leave by their bottom plates (for the hold drift row), every hold top stays on the hold node until tracking, with its own parasitic and its floating bottom in series with Cu, while the released DAC units leave Vx through their gates. At the last decisions the hold node now carries about 150 to 200 fF more than Vx, and the figure moved the other way: 0.214 LSB at tt, 0.144 LSB at ss_cold and 0.328 LSB at ff_hot (clean-clone CI on 26cd753). Cp on Vx stays where it is, so the levers left are the drawn hold arrays, whose parasitics then come from extraction, and a smaller kick from the comparator's input pair.
