SAR ADC macro datasheet
=======================

The macro is an 8-bit, 1 MS/s pseudo-differential successive-approximation ADC for SKY130. Each
input is sampled through a bootstrapped switch onto a hold array of 28 MIM units, half of them
flipped, so that the two hold nodes carry INP - INN about VREF/2 whatever the input common mode.
Two charge-sharing DAC arrays of 28 cap_mim_m3_1 units each build the reference levels by
averaging, a dual-input StrongARM compares the held difference with the DAC difference, an SR
latch holds each decision, and a SystemVerilog controller runs the search, the test mode and the
output register. doc/operation.rst walks through one frame.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, ground
   * - VREF
     - reference input
     - 1.5 V; sets the full scale of each input and charges the DAC units
   * - INP, INN
     - analog inputs
     - 0 to VREF each, through a source of up to 2 kOhm; code 128 is INP = INN
   * - CLK
     - input
     - 16 MHz, 16 cycles a conversion
   * - RST_N
     - input
     - asserted low at once, released on a falling edge of CLK
   * - TEST, FORCE[7:0]
     - inputs
     - test mode and its forced code, taken at cycle 0 of a frame
   * - CODE[7:0]
     - output
     - result of the last frame, updated with DONE
   * - DONE
     - output
     - high for one cycle when CODE is new
   * - DEC
     - output
     - each raw comparator decision

Transfer function
-----------------

The full scale is INP - INN = -VREF to +VREF, so one LSB is 2 VREF/256 = 11.72 mV differential.
Code c has its lower transition at INP - INN = -VREF + c LSB. An input beyond either end gives
code 0 or 255, never a folded code. Each side's DAC level for code c is c VREF/256 on P and
VREF - c VREF/256 on N, so the DAC common mode stays at VREF/2.

Frame timing
------------

A conversion takes 16 cycles of CLK (1 us). Cycles are counted by falling edges, and the
comparator evaluates while CLK is high.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cycle
     - Action
   * - 13, falling edge
     - d0 is read; the DAC is preset to the rail nearest its last level and the inputs are tracked
   * - 14
     - CODE updates and DONE strobes; the first level (VREF/2) is formed with the Vx short closed
   * - 0
     - TEST and FORCE are taken
   * - 2, falling edge
     - sampling instant after 312 ns of tracking; the hold tops join
   * - 4, 6, 8 to 13
     - decisions d7 to d0, each followed by a share on the next cycle

An input change is sampled at the falling edge of cycle 2, and its code appears at cycle 14, 12
cycles (750 ns) later.

Test mode
---------

With TEST high at cycle 0 the controller builds the level of FORCE on both arrays instead of
searching, holds it to the end of the frame and rebuilds it every frame. The comparator still
fires at every decision, DEC shows each raw decision and CODE holds them at DONE, so a tester
ramps the input and finds the transition of the forced code from DEC. The levels at codes 0, 64,
128, 192 and 255 are the dac_levels row below, read with the comparator in reset.

Characteristics
---------------

Each figure names its source: schematic (every block as transistors, the DAC array as its
schematic), extracted (the drawn DAC array from Magic, the other blocks as schematics), model (the
behavioural model with its parameters from those netlists at the same corner), RTL, or routed
(the controller's layout from the stock OpenROAD flow, with parasitics extracted from it by
OpenRCX). The runs are listed under the table. A figure in
bold misses its limit and stands in signoff/pending with its reason and its attempts
(doc/attempts.rst). Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 24 14 11 11 11 17 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
   * - conversion_typical, conversion_corners (worst of eight inputs)
     - 1 LSB at tt, 2 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - extracted
     - A
   * - power, VDD plus VREF at 1 MS/s
     - 40 uW at tt
     - 32.8 uW
     - 32.3 uW
     - 38.2 uW
     - extracted
     - A
   * - comparator_noise, estimate from .noise
     - 1.2 mV
     - 0.79 mV
     - 0.69 mV
     - 0.98 mV
     - schematic
     - A
   * - comparator_offset, comparator_offset_stretch: sigma of 30 seeds
     - 5 mV (stretch 2.5 mV, missed)
     - 3.91 mV
     - 4.00 mV
     - 3.99 mV
     - schematic
     - F, C
   * - dac_levels, codes 64, 128, 192 against the endpoint line
     - 0.5 LSB
     - **0.59 LSB**
     - 0.40 LSB
     - **0.78 LSB**
     - extracted
     - A
   * - dac_gain_error (reported)
     - none
     - -0.08 LSB
     - -0.08 LSB
     - -0.13 LSB
     - extracted
     - A
   * - dnl, 90th percentile of 100 draws
     - 0.5 LSB
     - 0.162 LSB
     - 0.150 LSB
     - 0.176 LSB
     - model
     - B
   * - inl, 90th percentile of 100 draws
     - 0.75 LSB
     - 0.565 LSB
     - 0.559 LSB
     - 0.603 LSB
     - model
     - B
   * - enob, near-Nyquist sine (stretch)
     - 7.6 bit
     - 7.68 bit
     - 7.70 bit
     - 7.63 bit
     - model
     - B
   * - model_agreement, test levels at 64, 128, 192
     - 0.2 LSB
     - 0.119 LSB
     - 0.066 LSB
     - 0.196 LSB
     - model against extracted
     - B
   * - logic_bench, failed checks
     - 0
     - 0
     -
     -
     - RTL
     - D
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
     - D
   * - flow_violations
     - 0
     - 0
     -
     -
     - routed
     - E
   * - setup_slack_slow, hold_slack_slow: ss_n40C_1v60, max RC, 5% derate
     - 0 ns or more
     - 0.154, 0.290 ns
     -
     -
     - routed
     - E
   * - setup_slack_fast, hold_slack_fast: ff_n40C_1v95, min RC, 5% derate
     - 0 ns or more
     - 1.930, 0.125 ns
     -
     -
     - routed
     - E
   * - logic_power at 16 MHz (reported): tt_025C_1v80 and nominal RC, ss_n40C_1v60 and max RC,
       ff_100C_1v95 and min RC
     - none
     - 588 uW
     - 457 uW
     - 740 uW
     - routed
     - E

The model's agreement is judged on the absolute levels at codes 64, 128 and 192. At the endpoints
the transistors read higher than the model (code 255 by 0.23, 0.16 and 0.31 LSB at tt, ss_cold
and ff_hot), so against the endpoint line the transistors' code 192 sits 0.2 to 0.5 LSB further
off than the model's (doc/test_levels.png). The model leaves out the switches' charge injection
and the comparator's kick, and that difference is the part of the dac_levels miss that Cp/Cu does
not explain.

The project's own rows beside the specification's hold the blocks to the plan's budgets. All come
from run A.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 23

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - cp_ratio, Vx parasitic over Cu (0.07 aimed)
     - 0.1
     - 0.0915
     - 0.0848
     - 0.0991
     - extracted
   * - held_node_shift
     - 0.3 mV
     - 0.11 mV
     - 0.10 mV
     - 0.14 mV
     - extracted
   * - comparator_decision, 0.1 LSB input
     - 20 ns
     - 9.9 ns
     - 15.7 ns
     - 7.2 ns
     - schematic
   * - comparator_startup, bias within 1%
     - 2 us
     - 0.92 us
     - 1.45 us
     - 0.67 us
     - schematic
   * - comparator_threshold, kick at full scale
     - 0.15 LSB
     - 0.099 LSB
     - 0.063 LSB
     - **0.151 LSB**
     - extracted
   * - kick_return
     - 0.15 LSB
     - 0.060 LSB
     - 0.039 LSB
     - 0.091 LSB
     - extracted
   * - share_first_level
     - 0.05 LSB
     - **0.084 LSB**
     - **0.087 LSB**
     - **0.051 LSB**
     - extracted
   * - share_trial_levels
     - 0.25 LSB
     - **0.273 LSB**
     - **0.379 LSB**
     - **0.333 LSB**
     - extracted
   * - hold_error, held against INP - INN
     - 0.3 LSB
     - **0.98 LSB**
     - **0.86 LSB**
     - **1.15 LSB**
     - schematic
   * - track_settling, hold_settling
     - 0.1 LSB
     - 0.017, 0.000 LSB
     - 0.062, 0.000 LSB
     - 0.005, 0.007 LSB
     - schematic
   * - hold_short_leakage
     - 1.5 nA
     - 0.006 nA
     - 0.002 nA
     - 0.27 nA
     - schematic
   * - sampling_order, tracking_order
     - 0 ns or more
     - 0.35, 0.40 ns
     - 0.59, 0.65 ns
     - 0.28, 0.32 ns
     - schematic
   * - sampler_stress, worst 1.8 V device pair
     - 1.98 V
     - 1.90 V
     - 1.71 V
     - **2.08 V**
     - schematic
   * - track_bus_dip
     - -0.1 V or more
     - -0.067 V
     - -0.049 V
     - -0.085 V
     - schematic

Runs:

A. Clean-clone CI (``HOME= bash .ci/run``, 8 cores) on commit 4b2dbea, 27.2 minutes in all. Its
   controller is the one restructured to meet 16 MHz (doc/notes/controller-decision-path.md);
   ``make equivalence`` compared its outputs with the previous controller's at 434,428 instants
   of about 6,770 frames from the same inputs, with no mismatch. Each figure that the tables
   take from run A was read from this run's values and logs, and each figure of runs B, D and E
   reads the same in this run at the precision printed here. The clean-clone CI run on commit
   07ce525, with the previous controller, gave the same figures at that precision except VREF's
   share of the power at tt, 20.8 uW where this run gives 20.7 uW.
B. ``make model-record`` on commit 080dc2e, which runs the model bench at each corner and
   writes doc/model.rst.
C. ``make offsets`` (doc/offsets.rst) on commit 6528bd3 for ss_cold and ff_hot; the row itself is
   held at tt.
D. ``signoff sim signoff/sar_adc.toml logic --corner tt`` on commit d8c2b89.
E. ``signoff sim signoff/sar_adc.toml flow --corner tt`` on commit d8c2b89, where the flow took
   669 s on 2 cores and placed 4,407 cells (35,152 um2) in a 78,871 um2 core; logic_power at
   ss_cold and ff_hot from ``signoff sim signoff/sar_adc.toml flow -j 3`` on commit 080dc2e,
   whose three runs shared one build of the same routed block and gave the same tt figures.
F. ``signoff sim signoff/sar_adc.toml comparator_offset --corner tt --samples 30`` on the deck of
   commit 6528bd3.

Power
-----

At tt and 1 MS/s the macro draws 12.0 uW from VDD and 20.7 uW from VREF, 32.8 uW in all against the
40 uW row (run A). VDD covers the bootstrapped samplers, the unit drivers, the shorts, the
comparator, its latch and the clock gate, and every control input's gate charge is counted once,
through those driver stages. VREF covers the charge of the DAC units and the flipped hold units,
which with the nearest-rail preset is about 14 Cu VREF a conversion. At ss_cold the split is 9.0
and 23.3 uW, and at ff_hot 19.8 and 18.4 uW, where the drivers' leakage adds to VDD.

The controller is reported apart, from its routed netlist with extracted parasitics and the
activity of a gate-level run of twelve conversions: 588 uW at tt and 16 MHz (run E), over ten
times the rest of the macro. The registers take 173 uW, the clock tree 148 uW and the other gates
267 uW; all 236 registers are clocked every cycle. That figure includes the load of every control
net, which is the gate capacitance of the analog driver stage it feeds.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area
     - Source
   * - DAC arrays, 56 units with a dummy ring
     - 37,149 um2
     - drawn, 214.86 by 172.90 um (``make layout``)
   * - hold arrays, 56 units
     - about 37,100 um2
     - not drawn; the DAC arrays' pitch assumed
   * - unit switches, drivers, samplers, shorts, comparator, latch and clock gate (1,814 MOSFETs)
     - about 13,000 um2
     - not drawn; 4,400 um2 of device footprint (W + 0.9 um by L + 1.2 um each), times 3 for wiring
   * - controller
     - 78,871 um2
     - routed core of the stock flow (run E)
   * - macro
     - about 166,000 um2
     - sum of the lines above, before the blocks are placed together

The controller's core is at 40% utilisation and almost half of the macro; at 30% its switch
controls missed the slow corner on longer wires (doc/notes/controller-decision-path.md). The plan gave the DAC and hold arrays together 0.06 mm2. At the drawn pitch they take about
0.074 mm2, which stands in signoff/pending until the hold arrays are drawn.

Curves
------

.. figure:: model_linearity.png

   DNL and INL of the model's 100 mismatch draws at tt, with the parameters of run B.

.. figure:: model_spectrum.png

   Output spectrum of the model converting a near-Nyquist sine at tt, with kT/C and comparator
   noise, run B.

.. figure:: test_levels.png

   Test-mode levels against the endpoint line through codes 0 and 255, on transistors (extracted
   array, schematic switches) and from the model, at each corner, run B.

.. figure:: dac_array_layout.png

   The drawn DAC arrays: 28 P and 28 N units interleaved inside a dummy ring, with the Vx trunks
   on met4.
