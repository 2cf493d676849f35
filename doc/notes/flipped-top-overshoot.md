# Flipped top pushed to 2.4 V at the start of tracking

In the first shared driver the track gates closed on the track edge, while the flipped units' VREF switches followed the sample chain. At the start of tracking a flipped top was still floating at the hold level when its bottom was connected to the other input, so the top rode up to the hold level plus that input, 2.38 V with ff devices at 105 C, across the VREF pfet and the join pfet. The track gates now close only after the VREF switches (the track enable is taken from fref), so the top is at VREF before its bottom moves.
