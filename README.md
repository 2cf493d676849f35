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
| RST_N | input | asserted low at once, released on a falling edge of CLK |
| TEST, FORCE[7:0] | inputs | test mode and the code whose level both arrays build, taken at cycle 0 |
| CODE[7:0] | output | result of the last frame, updated with DONE |
| DONE | output | high for one cycle when CODE is new |
| DEC | output | each raw comparator decision |

## Results

The figures below come from single runs, one bench at one corner on one ngspice thread, of `signoff sim signoff/sar_adc.toml BENCH --corner CORNER` (and `signoff/dac_array.toml` for cp_ratio), on the netlists named in the last column; doc/datasheet.rst names the run of each. In the converter decks the DAC array is the extracted layout and every other block is the schematic. The rows that are missed are listed, with their reasons, in `signoff/pending`, and doc/attempts.rst records what was tried on each.

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| conversion_typical | at most 1 LSB at tt | 1 LSB | | | met | schematic, extracted array |
| conversion_corners | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB | met | schematic, extracted array |
| power | at most 40 uW at tt | 32.8 uW | 32.3 uW | 38.2 uW | met | schematic, extracted array |
| held_node_shift | at most 0.3 mV | 0.11 mV | 0.10 mV | 0.14 mV | met | schematic, extracted array |
| comparator_noise (estimate from .noise) | at most 1.2 mV | 0.79 mV | 0.69 mV | 0.98 mV | met | schematic |
| comparator_offset (30 seeds) | sigma at most 5 mV | 3.91 mV | | | met | schematic |
| comparator_decision | at most 20 ns | 9.9 ns | 15.7 ns | 7.2 ns | met | schematic |
| comparator_startup | at most 2 us | 0.92 us | 1.45 us | 0.67 us | met | schematic |
| comparator_threshold (trip point on the floating nodes at full scale) | at most 0.15 LSB | 0.099 LSB | 0.063 LSB | 0.151 LSB | missed at ff_hot | schematic, extracted array |
| kick_return (kept pair after a unit leaves on cclk) | at most 0.15 LSB | 0.060 LSB | 0.039 LSB | 0.091 LSB | met | schematic, extracted array |
| dac_levels | at most 0.5 LSB | 0.59 LSB | 0.40 LSB | 0.78 LSB | missed at tt and ff_hot | extracted array, schematic switches |
| dac_gain_error | reported | -0.08 LSB | -0.08 LSB | -0.13 LSB | reported | extracted array, schematic switches |
| cp_ratio (array_parasitic) | at most 0.1 (0.07 aimed) | 0.0915 | 0.0848 | 0.0991 | met, the 0.07 aim missed | extracted array |
| share_first_level | at most 0.05 LSB | 0.084 LSB | 0.087 LSB | 0.051 LSB | missed | schematic, extracted array |
| share_trial_levels | at most 0.25 LSB | 0.273 LSB | 0.379 LSB | 0.333 LSB | missed | schematic, extracted array |
| hold_error | at most 0.3 LSB | 0.98 LSB | 0.86 LSB | 1.15 LSB | missed | schematic |
| track_settling, hold_settling | at most 0.1 LSB | 0.017, 0.000 LSB | 0.062, 0.000 LSB | 0.005, 0.007 LSB | met | schematic |
| hold_short_leakage | at most 1.5 nA | 0.006 nA | 0.002 nA | 0.27 nA | met | schematic |
| sampling_order, tracking_order | at least 0 ns | 0.35, 0.40 ns | 0.59, 0.65 ns | 0.28, 0.32 ns | met | schematic |
| sampler_stress | at most 1.98 V | 1.90 V | 1.71 V | 2.08 V | missed at ff_hot | schematic |
| dnl (90th percentile of 100 draws) | at most 0.5 LSB | 0.162 LSB | 0.150 LSB | 0.176 LSB | met | model |
| inl (90th percentile of 100 draws) | at most 0.75 LSB | 0.565 LSB | 0.559 LSB | 0.603 LSB | met | model |
| enob (near-Nyquist sine, stretch) | at least 7.6 bit | 7.68 bit | 7.70 bit | 7.63 bit | met | model |
| model_agreement (test levels at 64, 128, 192) | at most 0.2 LSB | 0.119 LSB | 0.066 LSB | 0.196 LSB | met | model against extracted array |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | met | RTL |
| flow_violations | 0 | 0 | | | met | routed controller |
| setup_slack_slow, hold_slack_slow (ss_n40C_1v60, max RC, 5% derate) | at least 0 ns | 0.154, 0.290 ns | | | met | routed controller |
| setup_slack_fast, hold_slack_fast (ff_n40C_1v95, min RC, 5% derate) | at least 0 ns | 1.930, 0.125 ns | | | met | routed controller |
| logic_power (16 MHz, each corner's nearest Liberty) | reported | 588 uW | 457 uW | 740 uW | reported | routed controller |
| track_bus_dip | at least -0.1 V | -0.067 V | -0.049 V | -0.085 V | met | schematic |

The power row covers VDD and VREF at 1 MS/s, without the controller's logic: VDD 12.0 uW and VREF 20.7 uW at tt, VDD 9.0 uW and VREF 23.3 uW at ss_cold, VDD 19.8 uW and VREF 18.4 uW at ff_hot. The eight inputs (codes 3, 252, 40, 127, 128, 150, 196 and 213, the first of them right after the supply ramp and reset) read 3, 252, 40, 127, 128, 149, 196 and 214 at all three corners. At ff_hot the drivers' leakage was most of the excess before their logic pfets became high-Vt (doc/notes/driver-leakage-at-ff-hot.md).

The drawn array measures 214.86 by 172.90 um (37,149 um2), as `make layout` prints from the drawn layout (doc/dac_array_layout.png). Its Cp/Cu is read by array_parasitic on the extracted array with its unit switches and the comparator input in reset, against the specification's 0.1 and the plan's own budget of 0.07.

The model rows come from the model bench (`model/bench.py`), which simulates at the corner the extracted array with its switches (Cp/Cu and every unit), the comparator's noise and its offsets at three operating points on 12 fixed seeds, the kit's MIM mismatch and the transistor test-mode levels of codes 0, 64, 128, 192 and 255, writes the model's parameter file from them, and then runs the model: 100 fixed-seed draws for DNL and INL, a near-Nyquist sine for ENOB, and its own test-mode levels against the transistors'. The model agrees with the transistors within 0.2 LSB at codes 64, 128 and 192, but not at the endpoints (code 255 reads 0.23 to 0.31 LSB higher on transistors than in the model), so against the endpoint line the transistors' code 192 sits 0.2 to 0.5 LSB further off than the model's. The model leaves out the switches' charge injection and the comparator's kick, which make that difference: in a trial run of dac_levels at tt with the comparator held in reset, code 192 read 0.47 LSB instead of 0.59 LSB. The controller's bench (`tests/logic/run_logic.sh`) runs the RTL around the model's exported levels and checks the units on Vx and the level at every one of the 4,096 decisions of 256 conversions and 256 test levels, with TEST, FORCE and RST_N changed mid-frame and inputs beyond full scale; a reset test in Icarus counts unknown outputs. The flow bench (`flow/run_flow.sh`) takes `rtl/sar_ctrl.sv` through the kit's stock OpenROAD flow on sky130hd at 16 MHz, extracts the routed block, times it at the slow and fast Liberty corners with a 5% derate and takes its power from the activity of twelve conversions of the routed netlist. signoff runs it at each corner, because the logic_power row names none: the routed block is built once, in build/flow under a lock, and reused while its inputs are unchanged, and each run takes the power at the Liberty and RC nearest its own corner. `make signoff` starts that build beside the macro's `signoff run`, so that it is done by the time the flow bench's turn comes. The flow itself took 11 minutes on 2 cores on commit d8c2b89, and the controller is restructured for it as doc/notes/controller-decision-path.md tells. Records kept outside CI, each written by its make target from its own runs:

| Record | What it shows |
|---|---|
| doc/crossings.rst | each block's shortest bench at ss with 1.62 V and 105 C, ff with 1.62 V and -40 C, and passives against transistors; cp_ratio reaches 0.107 at ss with low capacitors and hold_short_leakage 3.47 nA at ss with 105 C, both listed in `signoff/pending` |
| doc/offsets.rst | the 30 offset seeds at ss_cold (4.00 mV sigma) and ff_hot (3.99 mV sigma) |
| doc/model.rst | the model bench at the three corners, with the transistor and model test-mode levels in doc/model_levels.csv and the datasheet's curves |
| doc/tester_view.rst | codes 0, 31, 32, 191 and 192 as a tester finds them on the whole macro at tt; each has one clean transition, 0.20 to 0.70 LSB from Vxp - Vxn read in reset against the 0.15 LSB that a tester needs, listed in `signoff/pending` |

## Running it

The project needs the `signoff` command, ngspice 45 with Icarus Verilog for d_cosim, OpenROAD-flow-scripts under `FLOW_HOME` with `openroad`, `sta` and `yosys` on the path, Python 3 with gdstk, numpy and pytest (matplotlib for the datasheet's curves; the model imports no scipy, so CI installs none), and the SKY130 kit under `PDK_ROOT`. `signoff` is the project's sign-off tool: only a run whose last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

Build the netlists, the controller and the array layout, then convert the eight fixed inputs at the typical corner:

```
make all layout
signoff sim signoff/sar_adc.toml conversion --corner tt -j 1
```

That transient took 21.5 minutes (1,288 s) on one core (`/usr/bin/time signoff sim signoff/sar_adc.toml conversion --corner tt -j 1`, with seven other single-thread runs on the 8 cores). The converter holds 1,814 MOSFETs, as `make count` prints from the flattened top netlist; it fails above 2,000.

The tests (the generated netlists, the MOSFET count, the model's own tests, then `signoff run` on the array's configuration and on the macro's, whose logic bench runs the controller's bench around the model's levels and its reset test, as `make logic` does alone) are run by

```
make test
```

and CI runs `.ci/run`, which installs what it needs and calls `make test`. On a clean clone, `HOME= bash .ci/run` took 27.9 minutes (1,674 s: the spec check of sar_adc 1,328 s, its planted faults 306 s) on 8 cores on commit 84fff18, and ended SIGNOFF OPEN for sar_adc, with the rows of `signoff/pending` open and all six faults caught, and SIGNOFF PASS for dac_array; the routed controller's build beside it took 994 s on 2 cores. On commit 4b2dbea, run A of the datasheet, it took 27.2 minutes (1,634 s) with the same figures. Before the model, logic and flow benches, on commit 1923d80, it took 25.5 minutes (1,527 s).

Records that are too long for CI are make targets: `make crossings`, `make offsets`, `make tester-view` and `make model-record` each run their benches and rewrite their page in doc/. `make equivalence` runs the controller against its previous implementation cycle for cycle (doc/notes/controller-decision-path.md); it is kept out of `make test` because a later change to the controller may leave the earlier one on purpose.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; `sar_adc.spice`, `hold_array.spice` and `dac_array.spice` are written by scripts in tools/ |
| rtl/ | the controller and its d_cosim wrapper |
| model/ | the behavioural model, its parameter file, its sign-off bench and the decks that the bench runs |
| flow/ | the controller's configuration, constraints and script for the stock OpenROAD flow |
| benches/ | ngspice decks run by `signoff`; the converter decks and `controller.spice` are written by scripts in tools/ |
| tests/ | the controller's benches, the model's tests and their cases, and the planted faults |
| tools/ | the netlist and deck writers, the array layout script, the MOSFET count and the record runner |
| tables/ | gm/ID and inverter delay tables at the three corners, written by `make tables` |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/, records/ | configurations kept outside signoff/ for the crossings and the tester's view |
| doc/ | the frame walk-through, the design review, the records, the attempts on open rows and the notes on design failures |
