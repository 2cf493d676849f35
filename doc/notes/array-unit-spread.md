# Unit spread from the top-plate tracks

In the first drawn array each unit's met4 track ran from its own plate down to the port row, between VSS shields. The track capacitance grew with the row, from about 6 fF on the bottom row to about 30 fF on the top one, so the extracted units spread by 5% (483 to 507 fF at tt). A share of 7 units against 7 others turns that into level errors of several tenths of an LSB.

Every track now runs the full height, from the port row to just above the last row, with a shield on each side, and every unit reaches its track over a met5 stub that crosses all four tracks of its half channel. Each unit therefore carries the same wire, about 35 fF. The stubs cross on met5 because met3 must keep 1.2 um from the bottom plates, which would have widened every channel. The via4 landing on a track is wider than the track pitch, so the shields beside it are cut there, and the shield pieces are tied down to met3 bridges in every row gap.

| Figure (array_parasitic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| cu_ff, smallest unit | 512.5 | 574.0 | 454.8 |
| cu_spread_pct | 0.14 | 0.13 | 0.16 |
| cp_ff | 43.6 | 45.2 | 42.1 |
| cp_cu | 0.085 | 0.079 | 0.093 |

The extra wire raises Cu by about 30 fF, which brings Cp/Cu at ff_hot down from 0.097 to 0.093. The cuts around the landings let neighbouring tracks see each other, so the largest coupling between two unit tops grew from 0.25 fF to 0.54 fF. The array grew from 208.6 um to 214.9 um wide (37,150 um2), because each channel now has a shield next to the plates on both sides.
