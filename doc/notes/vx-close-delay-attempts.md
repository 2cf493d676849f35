# Where the Vx close delay goes

The first ways of slowing the Vx closing in dac_driver gave little lag or cost the opening. Each line is one run of benches/dac_driver_timing.spice on a copy of the driver, lag being the earliest close of the Vx gates less their latest open.

| Driver | Lag at ff_hot, ns | Lag at ss_cold, ns | Result |
|---|---|---|---|
| as before | 0.061 | 0.256 | too short |
| input inverter nfet and gshb nfet 2 um long | 0.042 | 0.152 | the long gates loaded the nodes that open the switch, so the opening slowed more than the closing (0.625 ns at ss_cold) |
| NOR3 pull-up pfets 0.5 um long (high-Vt) | 0.276 | none | ngspice stopped in the BSIM4 parameter check at ss (negative Dsub and Pclm for the high-Vt pfet bin at 0.42/0.5) |
| sh input inverter starved by an always-on nfet below its switch, 2 to 8 um | 0.062 to 0.065 | 0.257 to 0.275 | no change, see below |
| two skewed inverters, weak halves nfet 0.42/1.5 and high-Vt pfet 0.42/1 | 0.623 | 1.598 | works, but the slow gsh ramp left the gates fully on only 2.85 ns after sh at ss_cold |
| weak pull-down nfet 0.42/2.7 only, sharp second stage | 0.637 | 1.595 | fully on after 2.55 ns at ss_cold |
| always-on nfet 0.42/5 above the switch of the first inverter, sharp second stage | 0.653 | 1.413 | fully on after 2.38 ns at ss_cold, but five devices a driver put the converter at 2,054 MOSFETs once the hold path had grown |
| the same delay stage driving the pfet gate line itself, the nfet gate one inverter later through the former gshb inverter | 0.734 | 1.245 | kept, three devices a driver, 1,998 MOSFETs |

The starved input inverter failed for two reasons. A closing from a rail waits for the rail gate to open, so the Vx gate request rose on upon or dnon and not on shb. And the long device's channel charge sat at the switch's source, so shb fell to 0.5 V within 0.1 ns by charge sharing. In the chosen stage the long device sits between the output and the switch, so its channel charge adds to the output instead.

Low-Vt or standard pfets as the weak half gave a ratio of ss_cold lag to ff_hot lag of 2.42 against 2.56 with the high-Vt one, and the delay with the long nfet above the switch 2.16. A delay of MOS devices alone stays about twice as long at ss_cold as at ff_hot, so the share at ss_cold pays for the lag that ff_hot needs.
