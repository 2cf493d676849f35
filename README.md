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

## Results

Every figure below is from the schematic (no block is drawn yet), at the corner named, from the run named. Rows of the specification that are not met yet are listed, with their reasons, in `signoff/pending`.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| conversion_typical | at most 1 LSB | 1 LSB (codes 3, 252, 39, 127, 128, 149, 196 and 214 for 3, 252, 40, 127, 128, 150, 196 and 213) | schematic, `signoff sim signoff/sar_adc.toml conversion --corner tt` |
| power | at most 40 uW | 40.3 uW (VDD 24.6 uW, VREF 15.7 uW), not met | schematic, same run |
| comparator_noise | at most 1.2 mV | 1.15 mV at tt, 0.85 mV at ss_cold, 1.72 mV at ff_hot, not met (estimate from .noise, code-252 point) | schematic, `signoff sim signoff/sar_adc.toml comparator_noise --corner CORNER` |
| comparator_offset | sigma at most 5 mV | 4.45 mV at the code-252 point | schematic, `signoff sim signoff/sar_adc.toml comparator_offset --corner tt --samples 30` |
| dac_levels | at most 0.5 LSB | 0.66 LSB at code 192 at tt (5.48 LSB at ss_cold), Cp/Cu 0.091, not met; on the schematic array, the extracted array does not exist yet | schematic, `signoff run signoff/sar_adc.toml` (CI) |
| dac_gain_error | reported | -0.23 LSB | schematic, same run |

## Running it

The project needs the `signoff` command, ngspice 45 with Icarus Verilog for d_cosim, and the SKY130 kit under `PDK_ROOT`. `signoff` is the project's sign-off tool: only a run whose last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

Build the netlists and the controller, then convert the eight fixed inputs at the typical corner:

```
make
signoff sim signoff/sar_adc.toml conversion --corner tt
```

The tests (the controller bench, then `signoff run` on every configuration in `signoff/`) are run by

```
make test
```

and CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; `sar_adc.spice`, `hold_array.spice` and `dac_array.spice` are written by scripts in tools/ |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice decks run by `signoff`; `conversion.spice`, `dac_levels.spice` and `controller.spice` are written by scripts in tools/ |
| tests/ | the controller's self-checking bench |
| tables/ | gm/ID and inverter delay tables at the three corners, written by `make tables` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the notes on design failures |

A whole `signoff run` takes about 38 minutes on 8 cores, most of it in the three converter transients (about 37 minutes and 3.9 GB each), so CI is over its 30-minute aim. At ss_cold the converter misses (code 3 reads 63), and the slow corner is the next step together with the drivers' power.
