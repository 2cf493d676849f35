# Join enable sensed on a bottom line that a release drops

With the hold groups released by their bottom plates, the join gates of all 56 units stay closed from sampling to the start of tracking, and hold_driver closed them once the bottom lines were up, sensed on gnd0, the heaviest line. gnd0 is also group 0's release: when it fell at cycle 5 the join enable fell with it and every join gate opened, leaving the released units' tops on their own. The held difference jumped from 1,496 mV to 1,723 mV at full scale at tt. The enable is now NOR(gnd0, rel0) inverted: rel0, the group's release, rises before gnd0 falls, so the join gates stay closed through every release, and gnd0 still decides when they close after sampling.
