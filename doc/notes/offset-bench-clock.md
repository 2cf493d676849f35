# Offset search ran to its ends at ss_cold

`make offsets` first gave a sigma of 14.9 mV at ss_cold on the schematic, against 3.9 mV at tt. The 30 samples sat
at the ends and halving points of the search (0.008, 16, 24 and 32 mV), so the search was not
tracking anything. The bench clocked the comparator at 40 MHz, and its 11.7 ns high phase was
shorter than the 15.7 ns decision at ss_cold, so q often held the previous cycle's decision.
The bench now runs at the macro's 16 MHz with a 30 ns high phase, as the converter gives the
comparator. The row itself is held at tt.
