Attempts on the open rows
=========================

Each row below is missed at one corner or more and stands in signoff/pending, except hold_error,
which is now met and keeps its attempts as a record. The attempts are
listed in the order they were made, each with the figure it gave, the corner, the netlist and the
bench that gave it. Every run named here is ``signoff sim signoff/sar_adc.toml BENCH --corner
CORNER`` on the design of that attempt.

dac_levels (at most 0.5 LSB, every corner)
------------------------------------------

The test-mode levels at codes 64 and 192 sit off the endpoint line by about 0.45 LSB at
Cp/Cu = 0.09 from the Vx parasitic alone, and charge injection from the Vx gates adds about
0.1 LSB. Meeting the row at ff_hot needs Cp/Cu near 0.06, while the Vx gate that settles the
shares at ss_cold puts it at 0.085 to 0.099 (share_trial_levels below).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
     - Netlist, bench
   * - First cut: per-unit drivers, first level on one cycle of the short
     - 0.66 LSB
     - 5.48 LSB
     - not run
     - schematic array, dac_levels
   * - Vx gate nfet and pfet 0.42 um, first level on four cycles of the short
     - 0.58 LSB
     - not run
     - not run
     - extracted array, dac_levels
   * - Vx gate pfet 0.84 um, short 3 um
     - 0.72 LSB
     - 0.52 LSB
     - 0.91 LSB
     - extracted array, dac_levels; code 0 sat 2.4 mV above its rail
       (doc/notes/code-zero-parasitic-charge.md)
   * - Code 0 taken to its rail twice, high-Vt logic pfets in the drivers
     - 0.59 LSB
     - 0.40 LSB
     - 0.78 LSB
     - extracted array, dac_levels (Cp/Cu read from code 64: 0.113, 0.083, 0.137)
   * - Vx gates closing 0.7 to 1.3 ns after they open (dac_driver close delay, e8ff5eb); not an
       attempt on this row, run to check it
     - not run
     - not run
     - 0.76 LSB
     - extracted array, dac_levels

The next lever is the plan's shorter comparator window, with the controller moving at its end,
which gives the shares more time and allows a narrower Vx gate.

share_trial_levels (at most 0.25 LSB) and the Vx gate width
-----------------------------------------------------------

The Vx gate and the hold join gate are identical low-Vt transmission gates (nfet L = 0.15 um,
pfet L = 0.35 um). dac_share at ss_cold gives the worst trial level against the level from
charge conservation with Cp, on codes 108 and 150. The Cp/Cu beside each width is the one that
dac_share read at ff_hot on the schematic array for that width.

.. list-table::
   :header-rows: 1

   * - nfet, pfet width
     - Trial level error at ss_cold
     - Cp/Cu at ff_hot
   * - 0.42, 0.42 um
     - 4.64 LSB
     - 0.0925
   * - 0.84, 0.42 um
     - 4.38 LSB
     - 0.109
   * - 0.42, 0.63 um
     - 4.14 LSB
     - 0.097
   * - 0.42, 0.70 um
     - 4.07 LSB
     - 0.0985
   * - 0.42, 0.84 um
     - 0.327 LSB
     - 0.1014
   * - 0.84, 0.84 um
     - 0.26 LSB
     - 0.118
   * - 0.42, 0.84 um with the short at 3 um (kept)
     - 0.374 LSB, 0.379 LSB with the high-Vt driver pfets
     - 0.0991 extracted (array_parasitic)

Below a pfet of 0.84 um a share near 0.85 V does not settle at ss_cold, and the 0.84 um nfet
pushes Cp/Cu over the specification's 0.1 at ff_hot. The kept width misses 0.25 LSB at ss_cold
on code 108 at cycle 9. With it, dac_share gives 0.273 LSB at tt and 0.333 LSB at ff_hot, where
the error grows over the late shares of two units, in which the gates' injection weighs most
against the Cp/Cu read from the first share. Every conversion still lands within 1 LSB at every
corner.

The Vx gates now close later than they open, so that no unit joins Vx before another has left
(doc/notes/unit-join-before-release.md). That delay takes settling from every share: dac_share
read 0.402 LSB at ss_cold with a five-device delay stage and 0.399 LSB with the three-device
stage kept (e8ff5eb), against 0.379 LSB before. share_trial_levels_skewed, the same paths with the
joins at the controls' earliest arrival and the releases at their latest, read 0.457 LSB on the
old driver, 0.439 LSB with the five-device stage (which put the converter at 2,054 MOSFETs) and
0.452 LSB with the kept stage, all at ss_cold with the extracted array.

share_first_level (at most 0.05 LSB)
------------------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - Units and short joined for one cycle before the sampling instant
     - not run
     - 4.19 LSB
     - not run
   * - Units and short joined at cycle 14, short released at the sampling instant (four cycles),
       Vx gate pfet 0.84 um, short 3 um, high-Vt driver pfets
     - 0.084 LSB
     - 0.087 LSB
     - 0.051 LSB (kept)
   * - Unit ground switch widened from 0.5 to 1 um, so that its charge at opening balances the
       VREF pfet's (trial, not kept)
     - 0.039 LSB
     - 0.053 LSB
     - 0.095 LSB

What is left is the common mode of the first level. When the units leave their rails for the
join at cycle 14, the 1.5 um VREF pfets inject more charge than the 0.5 um ground nfets, and
after a frame that ended low on the P side every P unit leaves ground and every N unit leaves
VREF. The differential level is exact. A bench of one unit pair with its driver (run outside the
project's benches, one deck a width and corner) put the balance at about 1.15 um at tt, but the
balance moves with the corner: at 1.15 um the pair gave +0.36 mV at ss_cold and -0.68 mV at
ff_hot on 1 pF. The third attempt took 1 um. dac_share (schematic blocks, extracted array)
then gave the figures above and
share_trial_levels 0.320, 0.404 and 0.365 LSB at tt, ss_cold and ff_hot, worse at every corner
than with 0.5 um (0.273, 0.379 and 0.333), so the switch was left at 0.5 um. Even with the
rails balanced, the first frame after reset and the frame after it differ by about 0.6 mV in
common mode (tt), a part the switch width does not reach.

hold_error (at most 0.3 LSB, project row)
-----------------------------------------

The held difference is short of INP - INN by a gain error (doc/notes/hold-gain-error.md).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
   * - First cut, flipped tops switched away from the plate (figure from the review of the first
       landing, row 23 of doc/design_review.rst)
     - 1.08 LSB at code 252
     - not run
     - not run
   * - Flipped tops routed and switched at the plate (kept)
     - 0.98 LSB
     - 0.86 LSB
     - 1.15 LSB
   * - Bare hold nodes precharged to their own bus while tracking (trial, not kept)
     - 0.28 LSB
     - not run
     - not run
   * - Bare hold nodes tied to their own bus by the halves of the short, groups released by
       their bottom plates, flipped units larger than Cu, part of each direct top's wire over its
       partner's bottom plate (kept; the row is met)
     - 0.175 LSB
     - 0.174 LSB
     - 0.233 LSB
   * - The same with the sampler's bus dummy (sampler_stress below; not kept)
     - 0.223 LSB
     - 0.195 LSB
     - 0.338 LSB

The row is met at every corner since the tie, and its attempts stay here as a record. With the
bus dummy the held common mode also read 0.223 LSB at ss_cold against its row's 0.2.

sampler_stress (at most 1.98 V, project row)
--------------------------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure at ff_hot
   * - 1.8 V inverters in the sampler's delay chain and off driver
     - 2.016 V
   * - Sampler drive of 5 V devices
     - 2.012 V
   * - Every sampler device 5 V, 0.8 pF on each track bus, slow track-line edges (kept)
     - 2.073 V
   * - High-Vt logic pfets in the hold driver
     - 2.083 V
   * - Hold ties and bottom-plate release, the hold nodes and the comparator's held pair now on
       the bus while tracking
     - 2.087 V
   * - A 5 V dummy on each bus, turned on slowly from the sampling edge to take up the track
       nfets' charge, and a ramped keeper for the main switch's (bus dip 90 to 1 mV; not kept,
       hold_error 0.338 LSB at ff_hot and held common mode 0.223 LSB at ss_cold)
     - 2.035 V

The figure is set by the direct track gates' pfets: the bus dips 90 mV below ground while their
gates sit at VDD, and the track nfet line overshoots the rail at the first track edge. Faster
pull-ups on the track nfet line cut the first-edge overshoot to 2.004 V but raised the one at the
sampling edge to 2.020 V (doc/notes/sampler-stress-at-high-supply.md). A dummy that takes up the
track nfets' charge removes the dip, but the hold nodes are now tied to the bus while tracking,
and the bus level at the sampling edge enters the held charge through the floating plates.

comparator_threshold (at most 0.15 LSB, project row)
----------------------------------------------------

The trip point on the floating hold and Vx nodes of the last decisions, against the same
comparator on stiff sources (benches/comparator_threshold.spice, schematic blocks with the
extracted array; hold_error from hold_sampling on the schematic). Run alone at ff_hot from a
copy of the deck, Vx floating gave -1.49 LSB and the hold nodes floating +1.64 LSB: the kick
moves the hold nodes about 10% more (doc/notes/kick-imbalance-at-full-scale.md).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure at ff_hot
     - hold_error at ff_hot
   * - Hold node wiring 8 fF, as estimated before the array was drawn (kept)
     - 0.151 LSB
     - 1.15 LSB
   * - Hold node wiring 12 fF, the extracted Vx trunks' (not kept: hold_error 1.02 and 0.89 LSB
       at tt and ss_cold, worse by 0.03 to 0.04 LSB at every corner)
     - 0.149 LSB
     - 1.19 LSB
   * - 10 fF to ground and 2 fF between the hold nodes, as between the Vx trunks (not kept)
     - 0.151 LSB
     - not run
   * - The DAC unit tops' extracted parasitic on the direct hold tops, 62 fF (120 fF in a
       second run); not kept: the held common mode moves by -54 mV (-97 mV) for inputs with
       INN at 0 V, and the conversion deck at tt with 62 fF read code 150 (INN at 0 V) as 143,
       196 as 194 and 213 as 216
     - 0.095 LSB (0.047 LSB)
     - 0.69 LSB (0.54 LSB)
   * - Hold groups released by their bottom plates (e8ff5eb), for the hold drift row; every hold top
       now stays on the hold node to the last decision
     - 0.328 LSB (0.214 LSB at tt, 0.144 LSB at ss_cold)
     - 0.233 LSB

With the groups leaving by their bottom plates, the hold node carries every hold top's parasitic
and the released units' floating bottoms in series at the last decisions, about 150 to 200 fF
that Vx does not carry, so the imbalance is now the other way and larger. Cp on Vx must stay
where it is, so what is left is the drawn hold arrays' own parasitics and a smaller kick from the
comparator's input pair.
