# Join stage's stack node below ground at the start of tracking

The stress bench prints, beside its row, the worst terminal pair of every other 1.8 V device of the front end (stress_front_end_max_v). On the reworked hold driver it reads 2.239 V at ff_hot, on the lower nfet of the NAND that drives the 56 join pfets (xjoin_n1). A copy of the ff_hot deck with the node voltages measured puts the stack node join_s1 at -0.27 V at the start of tracking, while joinp sits at VDD, so the nfet above it sees 2.25 V from drain to source.

At the start of tracking track and hold_short rise on the same edge, so joinen and hsb fall within a gate delay of each other. Whichever nfet turns off last does so with the stack node already cut off from the output, and about half of its 1.68 um channel charge lands on a node of a few fF. Swapping the two inputs in the stack moved nothing (-0.267 V against -0.271 V), which fits both falling together. Other hold-driver stages read up to 2.17 V in the same run, the enable NOR's output reaching 2.07 V at the sampling edge.

Not fixed yet. A stage with no floating stack node on this line, for instance hold_short folded into the join enable so that the join line is driven by an inverter, moves the same problem into a pfet stack, so the stage needs its inputs ordered in time rather than in the stack. The item stands in signoff/pending as front_end_stress.
