# Icarus miscounts $countones of an expression

Icarus Verilog 13 can count stale bits when `$countones` takes an expression whose width is not a multiple of 32, because the value handed to the system function keeps whatever the top word held before (reported to Icarus Verilog as "$countones() gives wrong result when used inline in an expression"). The controller's even pick counted `candidates & from_stored_side` that way. With the planted 8, 8 allocation the bench saw a store pick of 2 units where 4 were due, and 251 of its frames ended on a wrong code, against 34 once the count was fixed (the 24 codes of the sweep that the allocation itself breaks, and the same codes again in later frames). The controller now holds each side's candidates in a variable before it counts them, and the benches count with a plain loop. Synthesis never had the problem.

The clean controller gave the right picks before the change too. In the controller bench it matched the model at every decision, and under d_cosim (the controller alone in ngspice, all 256 codes and all 256 test levels) its units on Vx matched the model at all 4,096 decisions, before and after the change.
