# Leakage onto released bottom plates and joined tops

A group released by its bottom plates leaves its bottoms floating near 0 V while its tops stay joined, so whatever leaks onto a floating bottom or a joined top lands on the hold node, whose capacitance falls to 2 units by d0.

- A flipped bottom sat behind its low-Vt track gate straight on the other input. That gate leaks 4.3 nA at ff_hot with 1.5 V across it (the N side at full scale), which for group 0 alone is 7 units over 500 ns, several mV on the last two units. Each side's flipped bottoms now reach the other input through one shared switch (hold_flip_bus, 20 um, about a tenth of the 2 kOhm source), whose far end is grounded in hold, so a released flipped bottom floats between 0 V and 0 V.
- All 14 direct tops of a side stay joined, and each track gate faces the bus, which the sampler's keeper holds at the input. For code 150 with INN at 0 V the N side holds 0.62 V against a bus at 0 V, and a 2/0.15 um low-Vt nfet passes 0.77 nA there at ff_hot, 10.8 nA for the side. The nfet now has the pfet's length, 0.35 um, at 1 um width: about 0.065 nA each with 0.62 V across it, 0.9 nA for the side, inside the plan's 1.5 nA onto each hold node.

The ties, the halves of the former short, pass 0.19 nA at ff_hot for code 150 and 0.017 nA with the full-scale levels.
