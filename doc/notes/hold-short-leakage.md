# Hold short leaks at ff_hot

The hold short is a copy of vx_short, and its 4 um low-Vt nfet passes 3.34 nA at ff_hot with the full-scale levels (1.50 V and 4 mV) across it, against 1.5 nA. The short only has to equalize two bare hold nodes of about 40 fF during 312 ns of tracking, so a much smaller or longer device would do. The nfet of vx_short now has the pfet's length, 0.35 um, which brings the leakage to 0.33 nA at ff_hot. The same cell shorts Vx, so the first level at ss_cold was checked again with the share bench.

The short between the hold nodes is gone. Each bare hold node is now tied to its own bus by one half of it (spice/hold_tie.spice, the same 3 um low-Vt pair with the nfet at 0.35 um), and hold_short_leakage reads the larger tie's leakage with the full-scale levels: 0.016 nA at ff_hot and 0.16 nA at ss, 1.62 V, 105 C, where the short read 3.47 nA.
