# Hold units released at test code 0

The hold units leave the hold node in step with the shares, so both inputs of each comparator pair see the same capacitance at every decision. In test mode at code 0 the controller still released the first join group at cycle 5, although every DAC unit rejoins Vx there, so from d6 to d0 the hold node carried 14 units against 28 on Vx. The controller bench found it when it compared the joined hold units with the units on Vx at every decision (test level 0, d6 to d0). The join groups now stay closed for the whole frame at code 0. The tester's view at code 0 (doc/tester_view.rst) was recorded before this change and has not been run again.
