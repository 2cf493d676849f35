# Kick benches with every hold top joined

With the hold groups released by their bottom plates, every hold top stays joined at the last decisions, and 26 of the 28 units of each side hang on the hold node with floating bottoms. The kick benches set the hold node with ideal level switches on vhp and the two joined tops only, so the other tops followed through their join gates and were not at the level when the switches opened, and at ff_hot the step from the code-252 levels to the code-3 levels stopped kick_return with a time step too small at 541 ns (comparator_threshold ran). The level switches now set every hold top and hold each released bottom on ground while the levels are set, as a bottom sits when its group leaves, and kick_return's transient holds its step to 50 ps. kick_return reads 0.060 LSB at tt and 0.090 LSB at ff_hot, as before the change (0.060 and 0.091). comparator_threshold is not fixed by this: the 26 released units' tops and floating bottoms add to the hold node what Vx does not carry, and it reads 0.214 LSB at tt against 0.099 before.
