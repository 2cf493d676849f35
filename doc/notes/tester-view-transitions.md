# Test-mode transitions away from the level read in reset

The tester's-view run at tt (`make tester-view`, doc/tester_view.rst, schematic blocks with the
extracted array) found one clean transition for each of codes 0,
31, 32, 191 and 192, but away from Vxp - Vxn read in reset by -0.70, +0.32, -0.30, -0.37 and
+0.20 LSB (transition minus level), against the 0.15 LSB that a tester needs. The spread has no
single sign, so it is neither the hold path's gain error alone nor one offset. When a code stops
building early (32 at cycle 8, 192 at cycle 6), the hold join groups stop leaving with the
shares, and a reading of the controller shows that the hold side then keeps as many units joined
as the DAC side keeps on Vx, so a capacitance mismatch at the decision is not the cause. The
cause is not found yet, and the case stays in signoff/pending.

The comparator threshold bench (benches/comparator_threshold.spice) now separates the kick from
the hold path at full scale: on the macro's own floating nodes the trip point moves 0.099 LSB at
tt, away from mid-scale (doc/notes/kick-imbalance-at-full-scale.md). That is smaller than four
of the five misses and has one sign, so the kick is not their main cause. The hold sampling
bench (schematic) shows a part of the hold path that could be: at full scale the held difference is about
1 LSB short of INP - INN at the first decision (hold_error) but only about 0.23 LSB short at the
end of the frame, after the hold groups have released (end_error in its log, tt). Whether Vx
moves alike at the same releases has not been measured.
