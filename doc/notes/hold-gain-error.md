# Hold error is a gain error

With the flipped tops switched at the plate (1 fF of stub and a 0.84 um VREF pfet), the held difference is still 0.57% short of INP - INN at tt, 0.73 LSB at full scale (0.68 LSB at ss_cold, 0.82 LSB at ff_hot). What is left after a straight-line fit is under 0.08 LSB at every corner. The shortfall comes from charge held at the wrong level when the tops join: the flipped tops' own capacitance holds VREF instead of VREF minus the other input, and the bare hold node holds the common mode of the short. Removing the flipped stub alone takes 0.10% off, and removing the comparator input takes 0.09% off. The rest is the flipped tops' devices, the hold node's wire estimate, the short and the join gates, which must stay identical to the Vx gates. In a trial the bare hold nodes were precharged to their own side's bus during tracking instead of being shorted together. This gave 0.28 LSB at tt (gain -0.22%). That was an architecture change and was not kept at first. After review it became the design: each bare hold node is tied to its own bus while tracking, the flipped units are drawn larger than Cu by their share of the direct side's excess, and part of each direct top's wire runs over its partner's bottom plate, so that what it holds stores INP - INN (doc/notes/held-common-mode.md). hold_error then reads 0.175, 0.174 and 0.233 LSB at tt, ss_cold and ff_hot, with the gain error at -0.13%, -0.11% and -0.18%.
