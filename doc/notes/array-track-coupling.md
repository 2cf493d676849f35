# Coupling between unit top tracks

The first drawn array ran the top-plate tracks of each channel 0.3 um apart on met4 with nothing between them. Extraction gave up to 10 fF between the tops of two units, so a floating unit would move by about 3 LSB when its neighbour is charged to a rail. A VSS shield now runs between neighbouring tracks for as long as both are present, and the largest top-to-top coupling fell to 0.5 fF. The shields moved that capacitance to VSS instead, which adds to each unit. The tracks now all run the full height, so that load is the same on every unit, and the cuts in the shields beside each via4 landing put the largest coupling at 0.54 fF (doc/notes/array-unit-spread.md).
