# Held common mode and gain of the hold path

Per side, the charge that joins at the hold node is stored on four kinds of capacitance: Cd stores the own input (14 direct units, their tops' parasitic and the bare hold node, tied to its own bus while tracking), Cf stores VREF minus the other input (14 flipped units), Cx stores VREF alone (each flipped top's parasitic to ground: its VREF pfet, its join gate's junctions and overlaps, about 1.8 fF), and Ce stores INP minus INN. Then

    vhp - vhn = (Cd + Cf + 2 Ce) / (Cd + Cf + Cx + Ce) * (INP - INN)
    (vhp + vhn) / 2 = [ (Cd - Cf) * CMin + (Cf + Cx) * VREF ] / (Cd + Cf + Cx + Ce)

so the held common mode is free of the input's when Cd = Cf, and it sits at VREF/2 with unity gain when Ce = Cx as well.

- Cd = Cf: the bare node (about 40 fF) and 14 direct tops' parasitic make Cd about 140 fF above 14 Cu, so the flipped units are 15.433 um instead of 15.3 um (+8 fF each at tt, the MIM's corner factor applying to both), and each flipped stub (1 fF) runs over its own bottom plate, where it stores what the unit stores. A capacitor on the flipped top to its bottom would do the same, but a plate drawn larger by 0.13 um adds no device and follows the MIM corner.
- Ce = Cx: 1.8 fF of each direct top's 5 fF route runs over the bottom plate of its partner, the flipped unit of the same group (units i and i + 14). While tracking it holds INP - INN; in hold the partner's bottom is on ground; and once the group has left, it closes a loop from the hold node to the hold node and holds nothing. At tt it took the gain error from -0.24% to -0.04% and the held common mode's VREF/2 * Cx/Ctot offset (+1.3 mV) away.

The track gates' channel charge is signal dependent and not in these sums: with the track nfet at 1/0.35 um the gain error is -0.10% at tt and the common mode of code 150 with INN at 0 V sits +0.9 mV (ss_cold) to -1.2 mV (ff_hot) from VREF/2.
