# The controller misses 16 MHz on its decision path

The stock flow routes sar_ctrl clean on sky130hd, but it misses setup at both Liberty corners. The flow bench gave these figures, each corner timed alone on the routed netlist with its own extracted parasitics and a 5% derate:

| Figure | ss_n40C_1v60, max RC | ff_n40C_1v95, min RC |
|---|---|---|
| setup slack | −75.3 ns | −12.5 ns |
| hold slack | 0.24 ns | 0.11 ns |
| worst register-to-register setup slack | −28.8 ns | 38.2 ns |
| worst setup slack of the unit and hold controls | −2.7 ns | 1.2 ns |

The route has no DRC markers and no antenna nets. The block has 6,266 cells and 55,208 um² of them in a 94,870 um² core (synthesis gave 4,697 cells and 38,300 um², and timing repair added the rest).

The worst path runs from dec to the stored levels through about 185 cells. The SDC has dec valid 21 ns after cclk rises, and dec is taken on the falling edge, so the path has about 11 ns. It takes about 86 ns at the slow corner and 23 ns at the fast one. Paths from the cycle counter through the same logic miss a whole period at the slow corner too. The logic is the unit pick: a compare of every stored level with the endpoint, the two `$countones` of `balanced_units`, and `first_units`, whose running count of the units already taken synthesizes into a chain across all 28 units. A generic synthesis of the RTL has a longest path of 224 gates. With the running count replaced by a plain mask it has 55, and with the two counts also removed 29 (both changes break the function and served only to find the chain).

No floorplan or constraint closes this, because the slow corner needs 86 ns where even a whole period is 62.5 ns. The pick has to be restructured in the RTL, for example by prefix counts in a tree instead of a running sum, with both candidate picks (endpoint high and endpoint low) computed from the registers in the cycle before, so that dec only selects between them.

The unit and hold controls leave the controller up to 5.5 ns after cclk falls at the slow corner, 1.5 to 1.7 ns of it in the clock tree. The SDC allows 3 ns, and the converter benches move every control 0.25 ns after cclk, so a share on the real controller can get up to 5.2 ns less settling than the benches gave it.

The routed controller draws 922 uW at tt and 16 MHz (registers 270 uW, clock tree 293 uW, other gates 359 uW), with its activity from twelve conversions of the routed netlist against an ideal DAC. That is over twenty times the 40 uW power row of the rest of the macro. Its 385 registers are clocked every cycle, although a unit's 9 stored-level bits change only at the shares and charges that pick the unit.
