# d_cosim hang at time zero

The controller hung ngspice before the first clock edge while its outputs were still unknown: registers with only a synchronous reset left the unit switch outputs at x at time zero. The main register block now resets asynchronously on the synchronised reset, as the reset of the macro is specified (asserted at once, released on a clock edge), and the outputs are known from time zero.
