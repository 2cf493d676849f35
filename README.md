# mosaic-share: 8-bit 1 MS/s SAR ADC macro on SKY130

This is an 8-bit, 1 MS/s pseudo-differential SAR ADC hard macro for a SKY130 microcontroller. Each input is sampled through a bootstrapped switch onto a hold array of 28 MIM units, half of which are flipped so that the two hold nodes carry INP - INN about VREF/2 whatever the input common mode. Two charge-sharing DAC arrays of 28 cap_mim_m3_1 units each build the reference levels by averaging: every new level is the mean of the present level and one stored on units left behind earlier (Chen, Chandrakasan and Stojanovic, "A Low-power Area-efficient Switching Scheme for Charge-sharing DACs in SAR ADCs", Section III). A dual-input StrongARM compares the held difference with the DAC difference, an SR latch holds the decision, and a SystemVerilog controller runs the search, the test mode and the output register.

```
 INP --2k--+--> [sampler P] --bus--> [hold P: 14 direct, 14 flipped] --vhp--+
           +-------------------------> bottoms of hold N flipped           |
 INN --2k--+--> [sampler N] --bus--> [hold N: 14 direct, 14 flipped] --vhn--+
           +-------------------------> bottoms of hold P flipped           |
                                                                           v
 VREF --> [28 dac_switch P] --vxp--+--------------------------------> [comparator] --> [output_latch]
          [28 dac_switch N] --vxn--+  [vx_short] between vxp and vxn                       | dec
          [dac_array: 28 P units interleaved with 28 N units]                              v
 CLK, RST_N, TEST, FORCE[7:0] -------------------------------------------------------> [sar_ctrl] --> CODE[7:0], DONE, DEC
```

doc/operation.rst walks through one frame: the preset, the first level, sampling, a share with balanced release, and the test mode. doc/datasheet.rst gives the macro as a user sees it: pins, timing, the test mode, every row at every corner with the run that made it, power, area and the main curves.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | reference input | 1.5 V from the bench; sets the full scale of each input |
| INP, INN | analog inputs | 0 to VREF each, pseudo-differential; code 128 is INP = INN |
| CLK | input | 16 MHz, 16 cycles a conversion |
| RST_N | input | asserted low at once, released on a falling edge of CLK; after power-up it must stay low for at least 2 us once VDD is within its range, while the comparator bias settles (comparator_startup), because a frame that starts sooner can read a wrong code |
| TEST, FORCE[7:0] | inputs | test mode and the code whose level both arrays build, taken at cycle 0 |
| CODE[7:0] | output | result of the last frame, updated with DONE |
| DONE | output | high for one cycle when CODE is new |
| DEC | output | each raw comparator decision |

## Results

The figures below come from the clean-clone CI run on commit 26cd753 (`HOME= bash .ci/run`), in which `signoff run` ran each bench at each corner on one ngspice thread, as `signoff sim signoff/sar_adc.toml BENCH --corner CORNER` does alone (and `signoff/dac_array.toml` for cp_ratio), on the netlists named in the last column; doc/datasheet.rst names the run of each. In the converter decks the DAC array is the extracted layout and every other block is the schematic. The rows that are missed are listed, with their reasons, in `signoff/pending`, and doc/attempts.rst records what was tried on each.

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| conversion_typical | at most 1 LSB at tt | 0 LSB | | | met | schematic, extracted array |
| conversion_corners | at most 2 LSB | 0 LSB | 1 LSB | 0 LSB | met | schematic, extracted array |
| power | at most 40 uW at tt | 36.2 uW | 35.0 uW | 43.3 uW | met | schematic, extracted array |
| held_node_shift | at most 0.3 mV | 0.12 mV | 0.10 mV | 0.15 mV | met | schematic, extracted array |
| comparator_noise (estimate from .noise) | at most 1.2 mV | 0.79 mV | 0.69 mV | 0.98 mV | met | schematic |
| comparator_offset (30 seeds) | sigma at most 5 mV | 3.91 mV | | | met | schematic |
| comparator_decision | at most 20 ns | 9.9 ns | 15.7 ns | 7.2 ns | met | schematic |
| comparator_startup | at most 2 us | 0.92 us | 1.45 us | 0.67 us | met | schematic |
| comparator_threshold (trip point on the floating nodes at full scale) | at most 0.15 LSB | 0.214 LSB | 0.144 LSB | 0.328 LSB | missed at tt and ff_hot | schematic, extracted array |
| kick_return (kept pair after a unit leaves on cclk) | at most 0.15 LSB | 0.065 LSB | 0.040 LSB | 0.096 LSB | met | schematic, extracted array |
| dac_levels | at most 0.5 LSB | 0.581 LSB | 0.391 LSB | 0.759 LSB | missed at tt and ff_hot | extracted array, schematic switches |
| dac_gain_error | reported | -0.10 LSB | -0.12 LSB | -0.13 LSB | reported | extracted array, schematic switches |
| cp_ratio (array_parasitic) | at most 0.1 (0.07 aimed) | 0.0915 | 0.0848 | 0.0991 | met, the 0.07 aim missed | extracted array |
| share_first_level | at most 0.05 LSB | 0.083 LSB | 0.087 LSB | 0.047 LSB | missed at tt and ss_cold | schematic, extracted array |
| share_trial_levels | at most 0.25 LSB | 0.233 LSB | 0.399 LSB | 0.262 LSB | missed at ss_cold and ff_hot | schematic, extracted array |
| share_trial_levels_skewed (controls over the routed window) | at most 0.25 LSB | | 0.452 LSB | | missed | schematic, extracted array |
| driver_close_lag, driver_order | at least 0.6 ns, at least 0 ns | 0.89, 0.088 ns | 1.25, 0.116 ns | 0.73, 0.080 ns | met | schematic |
| hold_error | at most 0.3 LSB | 0.175 LSB | 0.174 LSB | 0.233 LSB | met | schematic |
| hold_drift (held difference d7 to d0, full scale) | at most 0.1 LSB | 0.071 LSB | 0.047 LSB | 0.087 LSB | met | schematic |
| held_common_mode (twice its distance from VREF/2) | at most 0.2 LSB | 0.113 LSB | 0.188 LSB | 0.173 LSB | met | schematic |
| track_settling, hold_settling | at most 0.1 LSB | 0.025, 0.000 LSB | 0.086, 0.001 LSB | 0.007, 0.001 LSB | met | schematic |
| hold_short_leakage (the larger hold tie) | at most 1.5 nA | 0.002 nA | 0.001 nA | 0.016 nA | met | schematic |
| sampling_order, tracking_order | at least 0 ns | 0.35, 0.45 ns | 0.59, 0.74 ns | 0.27, 0.13 ns | met | schematic |
| sampler_stress | at most 1.98 V | 1.89 V | 1.75 V | 2.09 V | missed at ff_hot | schematic |
| track_bus_dip | at least -0.1 V | -0.075 V | -0.057 V | -0.090 V | met | schematic |
| dnl (90th percentile of 100 draws) | at most 0.5 LSB | 0.168 LSB | 0.150 LSB | 0.183 LSB | met | model |
| inl (90th percentile of 100 draws) | at most 0.75 LSB | 0.565 LSB | 0.559 LSB | 0.603 LSB | met | model |
| enob (near-Nyquist sine, stretch) | at least 7.6 bit | 7.68 bit | 7.71 bit | 7.64 bit | met | model |
| model_agreement (test levels at 64, 128, 192) | at most 0.2 LSB | 0.119 LSB | 0.067 LSB | 0.196 LSB | met | model against extracted array |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | met | RTL |
| flow_violations | 0 | 0 | | | met | routed controller |
| setup_slack_slow, hold_slack_slow (ss_n40C_1v60, max RC, 5% derate) | at least 0 ns | 0.154, 0.290 ns | | | met | routed controller |
| setup_slack_fast, hold_slack_fast (ff_n40C_1v95, min RC, 5% derate) | at least 0 ns | 1.930, 0.047 ns | | | met | routed controller |
| control_spread (unit and hold controls' arrival, slow Liberty corner) | at most 0.6 ns | 0.55 ns | | | met | routed controller |
| logic_power (16 MHz, each corner's nearest Liberty) | reported | 588 uW | 457 uW | 740 uW | reported | routed controller |

The power row covers VDD and VREF at 1 MS/s, without the controller's logic: VDD 15.4 uW and VREF 20.8 uW at tt, VDD 11.6 uW and VREF 23.4 uW at ss_cold, VDD 24.9 uW and VREF 18.5 uW at ff_hot. The eight inputs (codes 3, 252, 40, 127, 128, 150, 196 and 213, the first of them right after the supply ramp and reset) read exactly at tt and ff_hot, and at ss_cold all but code 150 (INN at 0 V), which reads 151.

The hold path keeps the held difference still and at unity gain. While tracking, each bare hold node is tied to its own side's track bus (spice/hold_tie.spice), so it stores its own input like a direct unit; the flipped units are drawn larger than Cu by their share of the direct side's excess, so the held common mode stays at VREF/2. The hold groups leave by their bottom plates: a group's ground switches open (their sources sit at 0 V, so the charge they leave does not depend on the signal) while its tops stay joined until tracking, and the held difference moves by less than 0.1 LSB from d7 to d0. The planted fault tests/faults/hold_join_release.patch releases the groups through their join gates again, and hold_drift then reads 0.89 LSB at tt. The model takes the hold gain at each decision from the same hold sampling deck. Each unit driver closes its Vx gates 0.7 to 1.3 ns after it opens them, more than the 0.55 ns over which the routed controller's unit and hold controls arrive, so no unit joins Vx before another has left.

The drawn array measures 214.86 by 172.90 um (37,149 um2), as `make layout` prints from the drawn layout (doc/dac_array_layout.png). Its Cp/Cu is read by array_parasitic on the extracted array with its unit switches and the comparator input in reset, against the specification's 0.1 and the plan's own budget of 0.07.

The model rows come from the model bench (`model/bench.py`), which simulates at the corner the extracted array with its switches (Cp/Cu and every unit), the comparator's noise and its offsets at three operating points on 12 fixed seeds, the hold path's gain at each decision from the hold sampling deck, the kit's MIM mismatch and the transistor test-mode levels of codes 0, 64, 128, 192 and 255, writes the model's parameter file from them, and then runs the model: 100 fixed-seed draws for DNL and INL, a near-Nyquist sine for ENOB, and its own test-mode levels against the transistors'. The model agrees with the transistors within 0.2 LSB at codes 64, 128 and 192, but not at the endpoints (code 255 reads 0.14 to 0.30 LSB higher on transistors than in the model, doc/model_levels.csv from `make model-record` on the tree of 5459fe3), so against the endpoint line the transistors' code 192 sits 0.2 to 0.5 LSB further off than the model's. The model leaves out the switches' charge injection and the comparator's kick, which make that difference: in a trial run of dac_levels at tt with the comparator held in reset, before the hold path was reworked, code 192 read 0.47 LSB instead of 0.59 LSB. The controller's bench (`tests/logic/run_logic.sh`) runs the RTL around the model's exported levels and checks the units on Vx and the level at every one of the 4,096 decisions of 256 conversions and 256 test levels, with TEST, FORCE and RST_N changed mid-frame and inputs beyond full scale; a reset test in Icarus counts unknown outputs. The flow bench (`flow/run_flow.sh`) takes `rtl/sar_ctrl.sv` through the kit's stock OpenROAD flow on sky130hd at 16 MHz, extracts the routed block, times it at the slow and fast Liberty corners with a 5% derate and takes its power from the activity of twelve conversions of the routed netlist. signoff runs it at each corner, because the logic_power row names none: the routed block is built once, in build/flow under a lock, and reused while its inputs are unchanged, and each run takes the power at the Liberty and RC nearest its own corner. `make signoff` starts that build beside the macro's `signoff run`, so that it is done by the time the flow bench's turn comes. The flow itself took 11 minutes on 2 cores on commit d8c2b89, and the controller is restructured for it as doc/notes/controller-decision-path.md tells. Records kept outside CI, each written by its make target from its own runs:

| Record | What it shows |
|---|---|
| doc/crossings.rst | each block's shortest bench at ss with 1.62 V and 105 C, ff with 1.62 V and -40 C, and passives against transistors (`make crossings` on ebf673b); cp_ratio reaches 0.107 at ss with low capacitors and track_settling 0.103 LSB at ss with 105 C, both listed in `signoff/pending` |
| doc/offsets.rst | the 30 offset seeds at ss_cold (4.00 mV sigma) and ff_hot (3.99 mV sigma) |
| doc/model.rst | the model bench at the three corners, with the transistor and model test-mode levels in doc/model_levels.csv and the datasheet's curves |
| doc/tester_view.rst | codes 0, 31, 32, 191 and 192 as a tester finds them on the whole macro at tt, recorded before the hold path was reworked; each had one clean transition, 0.20 to 0.70 LSB from Vxp - Vxn read in reset against the 0.15 LSB that a tester needs, listed in `signoff/pending`; the transitions record that replaces it is not built yet |

## Running it

The project needs the `signoff` command, ngspice 45 with Icarus Verilog for d_cosim, OpenROAD-flow-scripts under `FLOW_HOME` with `openroad`, `sta` and `yosys` on the path, Python 3 with gdstk, numpy and pytest (matplotlib for the datasheet's curves; the model imports no scipy, so CI installs none), and the SKY130 kit under `PDK_ROOT`. `signoff` is the project's sign-off tool: only a run whose last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

Build the netlists, the controller and the array layout, then convert the eight fixed inputs at the typical corner:

```
make all layout
signoff sim signoff/sar_adc.toml conversion --corner tt -j 1
```

That transient took 14.7 minutes (884 s) on one core on commit e8ff5eb (`/usr/bin/time signoff sim signoff/sar_adc.toml conversion --corner tt -j 1`, with six other single-thread runs on the 8 cores). The converter holds 1,998 MOSFETs, as `make count` prints from the flattened top netlist; it fails above 2,000.

The tests (the generated netlists, the MOSFET count, the model's own tests, then `signoff run` on the array's configuration and on the macro's, whose logic bench runs the controller's bench around the model's levels and its reset test, as `make logic` does alone) are run by

```
make test
```

and CI runs `.ci/run`, which installs what it needs and calls `make test`. On a clean clone, `HOME= bash .ci/run` took 26.8 minutes (1,606 s: the spec check of sar_adc 1,275 s, its seven planted faults 298 s) on 8 cores on commit 26cd753, run A of the datasheet, and ended SIGNOFF OPEN for sar_adc, with the rows of `signoff/pending` open and every fault caught, and SIGNOFF PASS for dac_array; the routed controller's build beside it took 873 s on 2 cores. On commit 114eea4, whose tree the head repeats, it took 30.1 minutes (1,805 s: spec 1,447 s, faults 322 s) with every figure the same, and on 9fbdb17, which only moved the share rows and was reverted, 31.9 minutes (1,911 s: spec 1,517 s, faults 360 s), the converter decks alone taking 1,442 to 1,486 s. Both are over the 30-minute aim, which stands in `signoff/pending`. On commit 84fff18, before the hold path was reworked, it took 27.9 minutes (1,674 s).

Records that are too long for CI are make targets: `make crossings`, `make offsets`, `make tester-view` and `make model-record` each run their benches and rewrite their page in doc/. `make equivalence` runs the controller against its previous implementation cycle for cycle (doc/notes/controller-decision-path.md); it is kept out of `make test` because a later change to the controller may leave the earlier one on purpose.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; `sar_adc.spice`, `hold_array.spice` and `dac_array.spice` are written by scripts in tools/ |
| rtl/ | the controller and its d_cosim wrapper |
| model/ | the behavioural model, its parameter file, its sign-off bench and the decks that the bench runs |
| flow/ | the controller's configuration, constraints and script for the stock OpenROAD flow |
| benches/ | ngspice decks run by `signoff`; the converter decks, the front-end decks with the stress bench's device list, and `controller.spice` are written by scripts in tools/ |
| tests/ | the controller's benches, the model's tests and their cases, and the planted faults |
| tools/ | the netlist and deck writers, the array layout script, the MOSFET count and the record runner |
| tables/ | gm/ID and inverter delay tables at the three corners, written by `make tables` |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/, records/ | configurations kept outside signoff/ for the crossings and the tester's view |
| doc/ | the frame walk-through, the design review, the records, the attempts on open rows and the notes on design failures |
