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
     - asserted low at once, released on a falling edge of CLK; after power-up it must stay low for
       at least 2 us once VDD is within its range, while the comparator bias settles
       (comparator_startup), because a frame that starts sooner can read a wrong code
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
     - 0 LSB
     - 1 LSB
     - 0 LSB
     - extracted
     - A
   * - power, VDD plus VREF at 1 MS/s
     - 40 uW at tt
     - 36.2 uW
     - 35.0 uW
     - 43.3 uW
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
     - A, C
   * - dac_levels, codes 64, 128, 192 against the endpoint line
     - 0.5 LSB
     - **0.58 LSB**
     - 0.39 LSB
     - **0.76 LSB**
     - extracted
     - A
   * - dac_gain_error (reported)
     - none
     - -0.10 LSB
     - -0.12 LSB
     - -0.13 LSB
     - extracted
     - A
   * - dnl, 90th percentile of 100 draws
     - 0.5 LSB
     - 0.168 LSB
     - 0.150 LSB
     - 0.183 LSB
     - model
     - A, B
   * - inl, 90th percentile of 100 draws
     - 0.75 LSB
     - 0.565 LSB
     - 0.559 LSB
     - 0.603 LSB
     - model
     - A, B
   * - enob, near-Nyquist sine (stretch)
     - 7.6 bit
     - 7.68 bit
     - 7.71 bit
     - 7.64 bit
     - model
     - A, B
   * - model_agreement, test levels at 64, 128, 192
     - 0.2 LSB
     - 0.119 LSB
     - 0.067 LSB
     - 0.196 LSB
     - model against extracted
     - A, B
   * - logic_bench, failed checks
     - 0
     - 0
     -
     -
     - RTL
     - A
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
     - A
   * - flow_violations
     - 0
     - 0
     -
     -
     - routed
     - A
   * - setup_slack_slow, hold_slack_slow: ss_n40C_1v60, max RC, 5% derate
     - 0 ns or more
     - 0.154, 0.290 ns
     -
     -
     - routed
     - A
   * - setup_slack_fast, hold_slack_fast: ff_n40C_1v95, min RC, 5% derate
     - 0 ns or more
     - 1.930, 0.047 ns
     -
     -
     - routed
     - A
   * - logic_power at 16 MHz (reported): tt_025C_1v80 and nominal RC, ss_n40C_1v60 and max RC,
       ff_100C_1v95 and min RC
     - none
     - 588 uW
     - 457 uW
     - 740 uW
     - routed
     - A

The model's agreement is judged on the absolute levels at codes 64, 128 and 192. At the endpoints
the transistors read higher than the model (code 255 by 0.22, 0.14 and 0.30 LSB at tt, ss_cold
and ff_hot, run B), so against the endpoint line the transistors' code 192 sits further off than
the model's (doc/test_levels.png). The model leaves out the switches' charge injection
and the comparator's kick, and that difference is the part of the dac_levels miss that Cp/Cu does
not explain.

The project's own rows beside the specification's hold the blocks to the plan's budgets. All come
from run A, except cp_ratio, which comes from the same run's sign-off of the drawn array.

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
     - 0.12 mV
     - 0.10 mV
     - 0.15 mV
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
     - **0.214 LSB**
     - 0.144 LSB
     - **0.328 LSB**
     - extracted
   * - kick_return
     - 0.15 LSB
     - 0.065 LSB
     - 0.040 LSB
     - 0.096 LSB
     - extracted
   * - share_first_level
     - 0.05 LSB
     - **0.083 LSB**
     - **0.087 LSB**
     - 0.047 LSB
     - extracted
   * - share_trial_levels
     - 0.25 LSB
     - 0.233 LSB
     - **0.399 LSB**
     - **0.262 LSB**
     - extracted
   * - share_trial_levels_skewed, controls over the routed window
     - 0.25 LSB
     -
     - **0.452 LSB**
     -
     - extracted
   * - driver_close_lag, driver_order: Vx close after open, hand-over in the pair
     - 0.6 ns, 0 ns or more
     - 0.89, 0.088 ns
     - 1.25, 0.116 ns
     - 0.73, 0.080 ns
     - schematic
   * - control_spread, unit and hold controls' arrival at the slow Liberty corner
     - 0.6 ns
     - 0.55 ns
     -
     -
     - routed
   * - hold_error, held against INP - INN
     - 0.3 LSB
     - 0.175 LSB
     - 0.174 LSB
     - 0.233 LSB
     - schematic
   * - hold_drift, held difference from d7 to d0 at full scale
     - 0.1 LSB
     - 0.071 LSB
     - 0.047 LSB
     - 0.087 LSB
     - schematic
   * - held_common_mode, twice its distance from VREF/2
     - 0.2 LSB
     - 0.113 LSB
     - 0.188 LSB
     - 0.173 LSB
     - schematic
   * - track_settling, hold_settling
     - 0.1 LSB
     - 0.025, 0.000 LSB
     - 0.086, 0.001 LSB
     - 0.007, 0.001 LSB
     - schematic
   * - hold_short_leakage, the larger hold tie
     - 1.5 nA
     - 0.002 nA
     - 0.001 nA
     - 0.016 nA
     - schematic
   * - sampling_order, tracking_order
     - 0 ns or more
     - 0.35, 0.45 ns
     - 0.59, 0.74 ns
     - 0.27, 0.13 ns
     - schematic
   * - sampler_stress, worst 1.8 V device pair
     - 1.98 V
     - 1.89 V
     - 1.75 V
     - **2.09 V**
     - schematic
   * - track_bus_dip
     - -0.1 V or more
     - -0.075 V
     - -0.057 V
     - -0.090 V
     - schematic

Runs:

A. Clean-clone CI (``HOME= bash .ci/run``, 8 cores) on commit 26cd753, 26.8 minutes in all. Each
   figure that the tables take from run A was read from this run's values and logs. Its routed
   controller is the one restructured to meet 16 MHz (doc/notes/controller-decision-path.md),
   built with the controls' output delays by port group; the flow took 873 s on 2 cores and
   placed 4,407 cells in a 78,871 um2 core.
B. ``make model-record`` on the tree committed as 5459fe3, which runs the model bench at each
   corner and writes doc/model.rst, doc/model_levels.csv and the curves; its figures equal run
   A's at the precision printed here.
C. ``make offsets`` (doc/offsets.rst) on commit 6528bd3 for ss_cold and ff_hot; the row itself is
   held at tt, where run A gives 3.91 mV.

Power
-----

At tt and 1 MS/s the macro draws 15.4 uW from VDD and 20.8 uW from VREF, 36.2 uW in all against the
40 uW row (run A). VDD covers the bootstrapped samplers, the unit drivers, the hold ties, the Vx
short, the comparator, its latch and the clock gate, and every control input's gate charge is
counted once, through those driver stages. VREF covers the charge of the DAC units and the
flipped hold units, which with the nearest-rail preset is about 14 Cu VREF a conversion. At
ss_cold the split is 11.6 and 23.4 uW, and at ff_hot 24.9 and 18.5 uW, where leakage adds to VDD.
The reworked hold path raised VDD by 3.4 uW at tt and by 5.1 uW at ff_hot against the earlier
design (12.0 and 19.8 uW); the power row holds tt only, and the ff_hot figure is reported.

The controller is reported apart, from its routed netlist with extracted parasitics and the
activity of a gate-level run of twelve conversions: 588 uW at tt and 16 MHz (run A), over ten
times the rest of the macro. In the flow run on commit d8c2b89, which gave the same total, the
registers took 173 uW, the clock tree 148 uW and the other gates 267 uW; all 236 registers are
clocked every cycle. That figure includes the load of every control net, which is the gate
capacitance of the analog driver stage it feeds.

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
     - about 37,400 um2
     - not drawn; the DAC arrays' pitch assumed, with the flipped units 15.433 um on a side
   * - unit switches, drivers, samplers, shorts, comparator, latch and clock gate (1,998 MOSFETs)
     - about 15,600 um2
     - not drawn; 5,213 um2 of device footprint (W + 0.9 um by L + 1.2 um each), times 3 for wiring
   * - controller
     - 78,871 um2
     - routed core of the stock flow (run A)
   * - macro
     - about 169,000 um2
     - sum of the lines above, before the blocks are placed together

The controller's core is at 40% utilisation and almost half of the macro; at 30% its switch
controls missed the slow corner on longer wires (doc/notes/controller-decision-path.md). The plan gave the DAC and hold arrays together 0.06 mm2. At the drawn pitch they take about
0.075 mm2, which stands in signoff/pending until the hold arrays are drawn.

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
