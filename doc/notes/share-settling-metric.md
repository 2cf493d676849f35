# Share settling hidden by the Vx node

The first share bench compared Vx 25 ns after a share with Vx 31 ns after it. Vx sits at the conductance-weighted mean of the unit tops, which is close to the final value from the start, so the check passed while unit tops were still tens of mV apart. Those tops are stored levels for later shares. The bench now compares the tops with the level from charge conservation using the measured Cp.
