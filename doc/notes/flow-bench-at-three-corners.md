# Three runs of the flow bench cleared one another's build

## Failure

In the clean-clone CI run on commit 6aedad2, the flow bench gave no value at tt, so flow_violations and the four slack rows errored, and logic_power was not measured. flow/run_flow.sh had run three times at once, at tt, ss_cold and ff_hot; the runs at ss_cold and tt stopped with "the flow failed", and only the run at ff_hot finished (route_violations 0, setup slack 0.154 ns at the slow corner, 588 uW). The spec check took 1,528 s instead of about 1,390 s, because the one surviving build started late.

## Cause

The bench has no_corners, but the locked logic_power row names no corner, so signoff runs the bench at every corner. Each run began with `rm -rf build/flow` and built the routed block there, so every run that started removed the build of the one before it.

## Fix

The routed block does not depend on the signoff corner. flow/run_flow.sh builds it once, in build/flow under a lock (flock), with a stamp of its inputs (the RTL, the flow settings, FLOW_HOME and PDK_ROOT), and builds it again only when the stamp changes. Each run then extracts, times and checks the routed block in its own run folder, and takes its power with the Liberty and RC nearest its corner. `make signoff` starts the build beside the macro's signoff run, so that a run waits little. In the clean-clone CI run on commit 4b2dbea the build took 1,042 s beside the other benches, and the three runs printed the same slack and route figures, with logic power 588, 457 and 740 uW at tt, ss_cold and ff_hot.
