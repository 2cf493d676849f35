# The model bench ran its level decks without the controller under a path with capitals

## Failure

In the clean-clone CI run on commit fa36614, from a folder whose name held a capital letter (/tmp/ci.D7ja), every transistor test-mode level deck of the model bench printed `Unable to open input file` for the controller, then `mismatched XSPICE/co-simulator input counts: 12/0` and `output counts: 105/0`. Some of those decks ran to the end with no controller and echoed a level anyway (codes 128 and 192 at ff_hot both gave -5.4 mV); the others hung at the start of the transient, both of ngspice's threads waiting, until the run was stopped. The earlier records ran from folders in lower case, and their transistor levels (about -1.49 V and +1.49 V at codes 0 and 255, 0 V at 128) show the controller at work.

## Cause

ngspice lowers the case of a `.model` line, and with it the path of the controller in `sim_args`. model/bench.py wrote the absolute path of build/sar_ctrl.vvp there, so Icarus looked for a file that does not exist. d_cosim then has no ports, and the Icarus shim's thread, whose simulation ended at once, signals ngspice's thread without the lock that their handshake assumes.

## Fix

The bench copies the controller into its run folder and names it `./sar_ctrl.vvp`, as signoff does for the converter decks, and it fails a deck whose log holds either message, so a controller that did not load can no longer give a figure. The model bench at tt (`signoff sim signoff/sar_adc.toml model --corner tt -j 1`) from a clone of commit fa36614 with the bench of commit 71436cc, under /tmp/CaseTest, gave the figures of the model record (inl 0.5652 LSB, level agreement 0.1192 LSB), and the clean-clone CI run on commit 4b2dbea, from /tmp/ci.tbkZ, gave them at every corner.
