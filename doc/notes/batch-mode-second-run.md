# Every transient ran twice

A deck with both a `.tran` card and a `.control` block that calls `run` is simulated twice in ngspice's batch mode: once from the control block and once more after it. The second run doubled every bench's time, and in the converter decks it also broke the controller, because an Icarus simulation loaded by d_cosim can't be started again ("This VVP simulation has already run"), so the second run had a dead controller. The decks now start the transient from the control block with `tran` and carry no `.tran` card.
