Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Every finding below was fixed in the plan. A second reading of the plan later added two
cases (rows 10 and 11). The last column names the test or run that covers each case, and says
plainly where that test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The allocation 2, 2, 4, 4, 8, 8 runs out of stored units. Code 28 needs the level VREF/8
       on 10 units later, but it was made on 8, so 32 codes a side go missing.
     - serious
     - The averaging scheme's Table I allocation 2, 2, 4, 4, 6, 10, 14 with all 28 units of a
       side making the first level.
     - tests/logic/sar_ctrl_tb.sv walks all 256 codes and all 256 test levels with an ideal
       DAC and checks the unit count at every decision (``make logic``). The model's own walk
       and the planted 8, 8 fault are not built yet (signoff/pending).
   * - 2
     - The printed level equation of the reference does not conserve charge. One share at
       Cp = Cu differs by a factor of 2 on one Cp term.
     - serious for the model
     - Level derived from charge conservation.
     - Model known-answer test, not built yet (signoff/pending).
   * - 3
     - Cu = 10 Cp fails the test-mode levels. At Cp/Cu = 0.1 code 64 sits 0.502 LSB off the
       endpoint line, and at the low-capacitance corner 0.56 LSB.
     - serious
     - Cp/Cu at most 0.07 at every corner, counted with the comparator in reset.
     - benches/dac_share.spice prints the Cp/Cu of the schematic. dac_levels and the model's
       known answers are not built yet (signoff/pending).
   * - 4
     - With the input common mode pinned at VREF/2, INP = 1.00 V and INN = 0.20 V convert
       26 LSB low.
     - serious
     - 14 direct and 14 flipped hold units a side re-reference the held pair to VREF/2.
     - benches/conversion.spice converts codes 128 and 150 with INN at 0 V, 196 with INN at
       0.2 V and 213 with INP at VREF (conversion_typical, conversion_corners).
   * - 5
     - Kickback lands on 1 pF at the hold node and on 0.9 to 14 pF at Vx, which moves
       transitions by up to 0.61 LSB.
     - serious
     - Hold nodes built from 28 units and released in step with the shares, through switches
       identical to the Vx switches.
     - The tester's-view bench is not built yet (signoff/pending).
   * - 6
     - The offset bench measured where the offset is smallest (mid-scale).
     - serious
     - offset_mv is taken at the full-scale point, with the mid-scale and code-3 points
       printed beside it.
     - benches/comparator_offset.spice (comparator_offset).
   * - 7
     - Sampling on the edge that starts d7 let the kick refill from the source.
     - serious
     - Sampling instant at the falling edge inside cycle 3, comparator disabled while
       tracking.
     - rtl/sar_ctrl.sv; the held-node check at ss_cold is not built yet (signoff/pending).
   * - 8
     - The bootstrapped gate reaches 3.3 to 3.5 V, over the 1.8 V devices' rating.
     - minor
     - No 1.8 V device above 1.98 V across any terminal pair, the kit's 5 V devices where
       needed.
     - benches/sampler_stress.spice at ss_cold and ff_hot.
   * - 9
     - Cu is boxed in by the Cp ratio, the VREF power and the area.
     - minor
     - Cu derived from Cp, Cp at most 33 fF, VREF line 15 uW.
     - The power row prints VDD and VREF apart (benches/conversion.spice).
   * - 10
     - The hold nodes float at the previous sample while tracking. Code 3 followed by code 252
       leaves a 0.62 LSB error through the hold node's parasitic.
     - serious
     - The hold nodes are shorted together while tracking (a second vx_short instance),
       and the short opens before the join. The conversion bench converts codes 3 and 252 back
       to back.
     - benches/conversion.spice (conversion_typical, conversion_corners).
   * - 11
     - The noise row could pass at mid-scale while noise at code 252 exceeds 1.2 mV.
     - serious
     - noise_mv is the worse of the mid-scale and code-252 operating points, both referred to
       INP - INN, each with its own integration time.
     - benches/comparator_noise.spice (comparator_noise).
