Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Every finding below was fixed in the plan. A second reading of the plan later added two
cases (rows 10 and 11), and a review of the first landing added rows 12 to 27: a behavioural
walk of the controller with the measured gate I-V, a review of the revised plan, and a reading
of the landed netlists with single blocks run at the corners and crossings. A review of the
landed model and controller flow added rows 28 to 37, and a second reading of the plan revised
after it added rows 38 to 42. The last column names the test or run that covers each case, and
says plainly where that test or the fix itself is not built yet.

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
     - tests/logic/sar_ctrl_model_tb.sv walks all 256 codes and all 256 test levels with its
       own charge DAC and checks the units on Vx and the level at every decision against the
       model's levels (logic_bench). The model follows the controller's unit picks, and
       tests/model/test_levels.py finds every conversion level and every test level exact at
       Cp = 0. The planted fault tests/faults/controller_allocation.patch restores 8, 8 for
       bits 5 and 4 and must fail logic_bench.
   * - 2
     - The printed level equation of the reference does not conserve charge. One share at
       Cp = Cu differs by a factor of 2 on one Cp term.
     - serious for the model
     - Level derived from charge conservation.
     - tests/model/test_share.py works one share at Cp = Cu by hand (2/3 V), which the planted
       fault tests/faults/model_cp_factor.patch fails.
   * - 3
     - Cu = 10 Cp fails the test-mode levels. At Cp/Cu = 0.1 code 64 sits 0.502 LSB off the
       endpoint line, and at the low-capacitance corner 0.56 LSB.
     - serious
     - Cp/Cu at most 0.07 at every corner, counted with the comparator in reset.
     - array_parasitic prints the extracted Cp/Cu (cp_ratio in signoff/dac_array.toml), and
       dac_levels judges codes 64, 128 and 192 on the extracted array at every corner, with its
       own Cp/Cu beside them. tests/model/test_levels.py checks the model's test levels at
       Cp/Cu = 0.1 and 0.07 against these figures, which take code 0 on the rail. The
       controller's extra turn leaves code 0 at 128 (Cp/(28 Cu + Cp))^2 steps of VREF/256
       (0.0016 LSB at 0.1), so the model reads 0.5005 and -0.3108 LSB at 0.1.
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
     - benches/comparator_threshold.spice (project row comparator_threshold, at most 0.15 LSB):
       the comparator's trip point on the hold and Vx nodes as the macro builds them at the
       last decisions of codes 252 and 3, floating as in the converter, against the same
       comparator on stiff sources, at every corner. ``make tester-view`` finds the test-mode
       transitions at codes 0, 31, 32, 191 and 192 from the last decision against Vxp - Vxn
       read in reset and records them in doc/tester_view.rst; all five miss 0.15 LSB
       (signoff/pending).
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
     - benches/conversion.spice prints the held difference after the d7 reset against its
       value before the comparator first fires, on every frame (codes 3 and 252 included), and
       the row held_node_shift holds it to 0.3 mV at every corner.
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
   * - 12
     - Every DAC and hold unit had its own break-before-make driver, about 5,000 MOSFETs. A
       converter transient took 37 minutes on one core and CI ran past the bench limit, and the
       drivers drew about 20 uW of the 24.6 uW of VDD power.
     - serious
     - Drivers shared wherever the controls are: one dac_driver for units P i and N i, one
       hold_driver with a track and sample stage per kind and a join stage per group.
     - ``make count`` prints the converter's MOSFET count and fails above 2,000. The README
       records the CI time and the converter deck's time on one core. The power row prints VDD
       and VREF apart.
   * - 13
     - The minimum low-Vt Vx gate is 33 kOhm at 0.75 V and 79 kOhm at 0.85 V at ss_cold, so no
       width settles the unit tops in half a cycle at Cp/Cu 0.07.
     - serious
     - Balanced release, so only the trial level at the decision instant must settle. Cu kept
       near 0.5 pF.
     - dac_share at every corner (share_trial_levels), conversion_corners. The gate width was
       chosen from six widths run through dac_share at ss_cold (doc/attempts.rst).
   * - 14
     - Units left Vx in index order. At ss_cold a walk put 12 codes at 2 LSB.
     - serious
     - Units kept on Vx and units taken from storage are picked evenly from both sides of the
       last share, the odd one from the stored side, from a bit per unit.
     - tests/logic/sar_ctrl_model_tb.sv checks every pick on all 256 codes and all 256 test
       levels (logic_bench), conversion_corners.
   * - 15
     - The first level had one cycle with the short, 4.19 LSB off at ss_cold.
     - serious
     - Preset right after d0, units and short joined at cycle 14, short released at the sampling
       instant, four cycles in all.
     - dac_share prints the first level (share_first_level), dac_levels at every corner.
   * - 16
     - The comparator tail tracked VDD and process upward, so the code-252 integration fell to
       2.1 ns and the noise estimate rose to 1.72 mV at ff_hot.
     - serious
     - The clock switch moved below the tail mirror and about 8 fF of integration capacitance
       added on each of dp and dn (6.2 ns at ff_hot). The reference still tracks VDD, see
       doc/notes/comparator-tail-switch-order.md.
     - comparator_noise at every corner, comparator_decision (benches/comparator_delay.spice) at
       every corner, comparator_offset at tt, the planted fault
       tests/faults/comparator_sizing.patch.
   * - 17
     - A preset of 14 units to each rail draws 22 Cu VREF a conversion against 14 with the
       nearest-rail preset.
     - serious
     - Nearest-rail preset kept, the first level gets its accuracy from four cycles of the short.
     - The power row prints VDD and VREF apart (benches/conversion.spice).
   * - 18
     - The Vx gate was sized at mid-rail and judged against its own settled level, while code 108
       is 0.86 LSB off at d1 and d0 and codes with d7 = 1 and d6 = 0 are 0.62 LSB off at d5.
     - serious
     - The measure is the trial level at the decision instant against the ideal level with Cp, on
       the worst paths.
     - dac_share converts codes 108 and 150 and judges every trial level (share_trial_levels).
   * - 19
     - The hold node had 31 ns to settle before d7. At ss_cold code 128 with INN at 0 V read 127.
     - serious
     - Sampling instant moved to the falling edge of cycle 2 (track 312 ns), 94 ns between the
       join and d7.
     - benches/conversion.spice converts code 128 with INN at 0 V at every corner and prints the
       held node after the d7 reset (held_shift_mv). benches/hold_sampling.spice prints the hold
       node at d7.
   * - 20
     - An 18 um unit closes Cp/Cu on paper only and costs VREF power and settling.
     - moderate
     - Cu kept at the 15.3 um unit (about 0.48 pF at tt). The specification's ratio of 0.1 is
       locked as cp_ratio on the drawn array.
     - cp_ratio in signoff/dac_array.toml at every corner, dac_levels on the extracted array.
   * - 21
     - Reset left the samplers tracking, so the bootstrap capacitor was never charged and the
       first sample at ss_cold was 0.37 V for 1.48 V.
     - serious
     - Reset holds the samplers and hold units in hold with the hold short closed and releases
       into the cycle before tracking.
     - Frame 0 of benches/conversion.spice follows the supply ramp and reset at every corner
       (conversion_corners).
   * - 22
     - Only the bench's 1 ns d_cosim delay kept the switches from moving before the comparator
       reset.
     - serious
     - The controller runs on cclk, delayed by four gate-loaded inverters in clock_gate, and the
       decks set the d_cosim output delay to 0.25 ns.
     - The converter decks at every corner, and benches/kick_return.spice (project row
       kick_return, at most 0.15 LSB): at the levels of codes 252 and 3, one unit pair leaves
       Vx on cclk through its own driver with the decks' 0.25 ns clock-to-output, and the
       kept pair's level is read against the same case with the comparator held in reset.
   * - 23
     - The flipped units' top-plate parasitic gave -1.08 LSB at code 252.
     - serious
     - Flipped tops routed and switched at the plate.
     - benches/hold_sampling.spice with its row on the re-referencing error at every corner.
   * - 24
     - The track bus dipped to -0.34 V when the 14 track gates opened together, 2.14 to 2.30 V
       across the track gates' pfets.
     - serious
     - A 0.8 pF MIM on each track bus and track lines that fall over about 1.5 ns
       (doc/notes/track-bus-below-ground.md).
     - sampler_stress with the real track gates and bus at every corner.
   * - 25
     - The design benches modelled another circuit and were never judged.
     - moderate
     - The share and hold benches are built from the macro's own subcircuits with their next
       stages, with project rows.
     - dac_share and hold_sampling in signoff/sar_adc.toml at every corner.
   * - 26
     - The ideal bridges supplied the gate charge of every control input, about 1.4 uW for the
       hold units alone.
     - moderate
     - Every control input of the macro now enters one small driver stage (dac_driver,
       hold_driver, vx_short, clock_gate), and its gate charge is counted once, as the nets' load
       in the controller's logic power, not in the macro's power row.
     - logic_power from the flow bench, with the load of every control net: 588 uW at tt and
       16 MHz (doc/datasheet.rst, run A), reported.
   * - 27
     - The hold and Vx shorts leaked 2.05 nA at ff_hot between the full-scale levels.
     - minor
     - The nfet of vx_short drawn at 0.35 um like its pfet, 0.33 nA at ff_hot.
     - hold_short_leakage (benches/hold_sampling.spice) at every corner, share_first_level for the
       same cell on Vx.
   * - 28
     - The held difference moved by about 1% from d7 to d0, because each release opened join gates
       whose signal-dependent channel charge landed on the units left. Code 32 was 1.5 LSB wide
       on transistors, while the model, which left the mechanism out, gave 0.16 LSB of DNL.
     - serious
     - A hold group leaves by its bottom plate: its ground nfet opens, with its source at 0 V,
       and its join gate stays closed until tracking. One bottom line per group in hold_driver.
       The model takes the hold gain at each decision from the hold sampling bench.
     - hold_drift (benches/hold_sampling.spice, every corner, releases at the controller's cycles
       5, 7, 8, 9 and 11), with the planted fault tests/faults/hold_join_release.patch, which
       wires the join gates to the bottom lines again and must fail it. The model bench writes
       the hold gain at each decision from the same deck (hold.gain in its parameter file). The
       converter's own transitions on transistors (make transitions) are not built yet.
   * - 29, 38
     - The bare hold node stored the common mode of the short, 0.57% of gain error (0.98 to
       1.15 LSB at full scale). Tied to its own bus instead, it stores the own input, and the
       held common mode then follows the input's.
     - serious
     - Each bare hold node is tied to its own track bus while tracking (spice/hold_tie.spice),
       opened on the sampling edge. The flipped units are drawn larger than Cu by their share of
       the direct side's excess, and part of each direct top's wire runs over its partner's
       bottom plate, so the held common mode stays at VREF/2 and the gain near one.
     - hold_error and held_common_mode (twice the held common mode's distance from VREF/2 at the
       worst decision, codes 150 with INN at 0 V and 213 with INP at VREF), both in
       benches/hold_sampling.spice at every corner; the conversion deck's codes 150, 196 and 213.
   * - 30, 41
     - The test levels carry the first level's endpoint offset and the Vx gates' injection and
       kick beside the Vx parasitic, and the Cp levers alone leave ff_hot over the row.
     - serious
     - Measured and removed part by part, with Cu set against the power row.
     - Not built yet. dac_levels still misses at tt and ff_hot and stands in signoff/pending.
   * - 31
     - array_parasitic steps one Vx against a stiff other side, which leaves out the coupling
       between the two sides.
     - serious
     - The bench steps both sides in antiphase.
     - Not built yet: cp_ratio is still measured with one side held.
   * - 32, 40
     - The routed controller's unit controls arrive up to 0.55 ns apart at the slow corner, and
       each dac_driver ordered only its own pair, so a unit could join Vx before another had
       left. A join strobe behind the latest release would cost each share about 3.4 ns.
     - serious
     - The flow bounds the controls' arrival window by output delays per port group and prints
       it. Each dac_driver closes its Vx gates later than it opens them by more than that window
       (doc/notes/unit-join-before-release.md).
     - control_spread (flow bench, slow Liberty corner), driver_close_lag and driver_order
       (benches/dac_driver_timing.spice, every corner), and share_trial_levels_skewed
       (benches/dac_share_skewed.spice at ss_cold, joins at the earliest arrival and releases at
       the latest, then every control late), which misses as share_trial_levels does and stands
       in signoff/pending.
   * - 33, 42
     - The routed controller draws 588 uW at tt and 16 MHz, eighteen times the analog part, and
       a 100 uW design does not follow from its own figures.
     - serious
     - A controller with about 45 state registers, gated unit controls and still pick logic,
       within 150 uW (aimed at 100) and 30,000 um2.
     - Not built yet: logic_power is still reported only.
   * - 34
     - The tester's view of code 0 drove the inputs out of range.
     - moderate
     - Code 1 stands for the bottom endpoint.
     - Not built yet: the transitions record (make transitions) that replaces the tester's view.
   * - 35
     - The track gates' pfets saw 2.083 V at ff_hot, because the bus dipped 85 mV below ground.
     - serious
     - The dip removed at its source.
     - sampler_stress at every corner. A dummy on the bus that took up the track nfets' charge
       brought the dip to 5 mV but, with the hold ties, moved hold_error and the held common mode
       over their rows, so it was taken out again; the row still misses at ff_hot and stands in
       signoff/pending with its attempts.
   * - 36
     - The kick moved the hold nodes more than Vx at full scale, because the hold units lacked the
       extracted parasitic of the DAC unit tops.
     - moderate
     - The hold arrays drawn with the hold-node trunks drawn as the Vx trunks.
     - Not built yet. Since the groups leave by their bottom plates, every hold top stays on the
       hold node, so at the last decisions the hold node is now heavier than Vx and
       comparator_threshold misses the other way (signoff/pending).
   * - 37
     - One difference converted one code apart at a low and a high input common mode.
     - moderate
     - Found with the hold sampling bench over the common mode and fixed with rows 28 to 30.
     - held_common_mode holds the common mode of codes 150 and 213; the pair of conversions at
       0.1 and 1.4 V of common mode in the transitions record is not built yet.
   * - 39
     - None of the first drift fixes reached 0.1 LSB: dummies on the join gates over-cancel and
       follow the corner, and keeping every unit joined leaves the kick 1.4 LSB apart.
     - serious
     - Release by the bottom plate, with a 0.42 um dummy on each 2 um ground nfet for the
       common-mode step (doc/notes/release-dummy-size.md).
     - hold_drift and held_common_mode at every corner; comparator_threshold.
   * - 43
     - No user document gave RST_N's low time after power-up, while the comparator bias
       settles.
     - moderate
     - At least 2 us, in the Pins tables and under Reset.
     - comparator_startup, at most 2 us; the conversion bench holds RST_N 2 us.

Findings still open
-------------------

The rows that judge these findings still miss at one corner or more, or at a crossing, or their
fix is not built yet. Each stands in signoff/pending with its best figure, and doc/attempts.rst
records what was tried. The figures are from the clean-clone CI run on commit 26cd753.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - #
     - What still misses
     - Pending row
   * - 3, 20, 30, 31, 41
     - dac_levels at tt (0.58 LSB) and ff_hot (0.76 LSB); cp_ratio meets 0.1 at the corners but
       not the plan's 0.07, and reaches 0.107 at ss with low capacitors; the endpoint, injection
       and antiphase work is not built
     - sar_adc:spec:dac_levels, crossing_cp_ratio
   * - 5, 36
     - comparator_threshold at tt (0.214 LSB) and ff_hot (0.328 LSB), now with the hold node the
       heavier one; the hold arrays are not drawn
     - sar_adc:spec:comparator_threshold, array_area
   * - 13, 18, 32, 40
     - share_trial_levels at ss_cold (0.399 LSB) and ff_hot (0.262 LSB), and with the controls
       skewed at ss_cold (0.452 LSB)
     - sar_adc:spec:share_trial_levels, sar_adc:spec:share_trial_levels_skewed
   * - 15
     - share_first_level at tt (0.083 LSB) and ss_cold (0.087 LSB)
     - sar_adc:spec:share_first_level
   * - 24, 35
     - sampler_stress at ff_hot (2.087 V), and 1.8 V devices of the hold driver up to 2.24 V
     - sar_adc:spec:sampler_stress, front_end_stress
   * - 28, 34, 37
     - the converter's own transitions on transistors, and the tester's view against them
     - transitions_record, tester_view
   * - 29
     - track_settling at ss, 1.62 V, 105 C (0.103 LSB) since the flipped bottoms reach the other
       input through the shared switch
     - crossing_track_settling
   * - 33, 42
     - the controller's power, 588 uW at tt and 16 MHz, reported only
     - none yet: the row comes with the controller designed for power
