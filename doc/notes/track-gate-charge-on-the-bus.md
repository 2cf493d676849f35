# Track gates' charge on the bus

On the sampling edge the 14 direct track nfets of a side release their channel charge onto the bus, and the 14 flipped track nfets of the other side release theirs onto the input node, which the still-closed sampler joins to the same bus. With the input at 0 V this pulled the bus to -85 mV at ff_hot, and the direct tops, which float with their bottoms at that moment, followed it to -104 mV. The main switch then released its own charge while it turned off, and the bus stayed near -20 mV for about 10 ns. At a 1.98 V supply any node below ground puts more than 1.98 V across the track pfets' drain and source junctions to their well.

We tried taking the charge up in the sampler. A NAND of track and the boosted gate (the lift node) rises slowly from the sampling edge and turns on a 5 V dummy nfet whose drain and source both sit on the bus. Its channel takes up about the charge that the track nfets release over the same few ns. The lift falls only once the main switch is on at the start of tracking, so the dummy's own release lands on a driven bus. The keeper that ties the bus to the input in hold is now W = 10, L = 2, and its gate ramps up through a weak pull-up while the main switch turns off, so its channel takes up the switch's charge as it is released.

| ff_hot, input at 0 V | Before | After |
|---|---|---|
| lowest bus level | -85 mV | -4.6 mV |
| lowest direct top on the sampling edge | -104 mV | -22 mV |
| hold_error | 1.15 LSB | 1.25 LSB |

The bus must not move while the track gates open. The direct and flipped unit pairs float then, and a bus step of ΔV leaves about their plate parasitic over Cu, 2 to 3% of ΔV, on each unit. The old dip was part of the held gain, so a flat bus moves hold_error by about 0.1 LSB at ff_hot. A lift that led the track nfets by about half a nanosecond held the bus within 1 mV of ground but raised it by 0.1 V before the gates opened, which cost 0.22 LSB. A lift taken from the second delay stage came too late and left a -38 mV dip (1.20 LSB). The lift's timing comes from the sampler's own chain and not from the track lines, so it is right only to about a nanosecond, and the slow ramp is the compromise.

The dummy was taken out again once the hold ties were in. With the bare hold nodes on the bus while tracking, the bus level at the sampling edge enters the held charge, and with the dummy hold_error read 0.338 LSB at ff_hot and the held common mode 0.223 LSB at ss_cold, both over their rows, against 0.233 and 0.188 LSB without it (hold_sampling at the corners). sampler_stress read 2.035 V at ff_hot with the dummy and 2.087 V without it, a miss either way, so the hold rows won. The sampler is as it was before this attempt, and doc/attempts.rst lists it.
