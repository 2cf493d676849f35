# A unit could join Vx before another had left

## Failure

The routed controller's unit and hold controls arrive 2.097 to 2.646 ns after cclk falls at the slow Liberty corner, a spread of 0.550 ns (flow bench, `sh flow/run_flow.sh`, ss_n40C_1v60 with max RC and the 5% derate, latest arrival under the late derate against earliest under the early one). Each dac_driver orders the switches of its own unit pair only, and it closed its Vx gates just 0.06 ns (ff_hot) to 0.26 ns (ss_cold) later than it opened them. A unit whose sh rose at the start of the window could therefore join Vx while a unit whose sh fell at its end was still on it, and the two would share charge and corrupt both the trial level and the bound that the leaving unit stores.

## Fix

The Vx gate request of the driver (the NOR3 of shb, upon and dnon) now drives the pfet gate line gshb through an inverter that passes an opening at once and pulls gshb down for a closing through an always-on nfet 5 um long. The nfet gate gsh follows one inverter later, and the state that the rail gates wait for is sensed on gsh, which moves last on an opening. The first cut put the delay in a stage of its own with a sharp inverter after it, five devices a driver, and the figures in the tables below are from that cut. Once the hold path had grown, it put the converter at 2,054 MOSFETs, over the 2,000 allowed, so the kept stage has three. It reads, open, close and lag in ns: 0.292, 1.180 and 0.888 at tt, 0.487, 1.732 and 1.245 at ss_cold, 0.218, 0.952 and 0.734 at ff_hot (dac_driver_timing at each corner on e8ff5eb). With it dac_share reads 0.399 LSB and dac_share_skewed 0.452 LSB at ss_cold, and kick_return 0.096 LSB at ff_hot. Measured with benches/dac_driver_timing.spice, each gate read where its device starts to conduct (nfet gates at 0.45 V, pfet gates 0.45 V below VREF):

| Corner | Vx open before, ns | Vx close before, ns | Lag before, ns | Vx open after, ns | Vx close after, ns | Lag after, ns |
|---|---|---|---|---|---|---|
| tt | 0.243 | 0.360 | 0.117 | 0.361 | 1.215 | 0.853 |
| ss_cold | 0.384 | 0.639 | 0.256 | 0.614 | 2.028 | 1.413 |
| ff_hot | 0.173 | 0.234 | 0.061 | 0.262 | 0.916 | 0.653 |

The rail switches keep their own break-before-make lag (0.07 to 0.76 ns), which is enough because a rail switch connects only its own unit's top, and the shortest hand-over inside the pair stays at 0.080 ns (ff_hot). The flow constrains the window by port groups (flow/constraint.sdc) and prints its ends and spread at both Liberty corners. The rows driver_close_lag (at least 0.6 ns) and control_spread (at most 0.6 ns) hold the two sides against each other.

The delay costs settling. The gates are fully on (gshb at 0.2 V) 2.38 ns after sh at ss_cold instead of 1.15 ns, and a MOS delay that gives 0.65 ns at ff_hot gives about 2.2 times as much at ss_cold. The share deck (`signoff sim signoff/sar_adc.toml dac_share --corner CORNER -j 1`) reads:

| Corner | Trial levels before, LSB | Trial levels after, LSB | First level before, LSB | First level after, LSB |
|---|---|---|---|---|
| tt | 0.273 | 0.277 | 0.084 | 0.084 |
| ss_cold | 0.379 | 0.402 | 0.087 | 0.087 |
| ff_hot | 0.333 | 0.338 | 0.051 | 0.050 |

kick_return reads 0.059, 0.038 and 0.089 LSB (tt, ss_cold, ff_hot), no worse than before.

The skewed share deck (benches/dac_share_skewed.spice, written by tools/write_conversion_bench.py) runs codes 108 and 150 with every rising control edge at 2.097 ns and every falling one at 2.646 ns after cclk, then both codes with every edge at 2.646 ns. At ss_cold it reads 0.439 LSB, set by code 108 at d5 in the first of these frames (0.337 LSB for code 150, 0.352 and 0.355 LSB with every control late). Code 108 also reads worst in dac_share, where it is the first frame after reset as well. The same deck on the driver as it was, in a copy of the project, reads 0.457 LSB. There the frames with joins early and releases late lose 0.04 to 0.05 LSB at d3 to d0 against the new driver (code 108 at d0 0.083 against 0.035 LSB, code 150 at d1 0.233 against 0.191 LSB), which is the sharing of joining and leaving units, while the frames with every control late read 0.04 LSB better, which is the settling that the delay takes.

The close lag is sized for the 0.55 ns spread at every corner, although the controls arrive only 0.17 ns apart at the fast Liberty corner. A delay sized for each corner's own spread (the long nfet 2 um instead of 5 um, 0.29 ns at ff_hot and 0.73 ns at ss_cold) read 0.388 LSB in dac_share and 0.421 LSB in the skewed deck at ss_cold, in a copy of the project.
