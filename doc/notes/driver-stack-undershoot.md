# Stack nodes of the hold driver kicked below ground

In the NAND gates of the hold driver the input that switched first sat next to the output. The stack nodes below it were left floating at 0 V, and the next falling gate pulled them to -0.57 V at ff_hot, which put 2.5 V across a 1.8 V nfet. The first-moving input now sits next to ground, so the stack node follows the output instead. The NAND6 that sensed the six join lines had all its inputs fall together and could not be fixed that way, so it was removed and the track and sample enable waits for joinen, which opens every join stage within two gates.
