# Test-mode transitions away from the level read in reset

The tester's-view run at tt (`make tester-view`, doc/tester_view.rst, schematic blocks with the
extracted array) found one clean transition for each of codes 0,
31, 32, 191 and 192, but away from Vxp - Vxn read in reset by -0.70, +0.32, -0.30, -0.37 and
+0.20 LSB (transition minus level), against the 0.15 LSB that a tester needs. The spread has no
single sign, so it is neither the hold path's gain error alone nor one offset. When a code stops
building early (32 at cycle 8, 192 at cycle 6), the hold join groups stop leaving with the
shares, and a reading of the controller shows that the hold side then keeps as many units joined
as the DAC side keeps on Vx, so a capacitance mismatch at the decision is not the cause. The
cause is not found yet. The case stays in signoff/pending, and the comparator threshold bench
with the real node capacitances, which would separate kickback from the hold path, is not built
yet.
