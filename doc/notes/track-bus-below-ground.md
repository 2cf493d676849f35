# Track bus and floating plates below ground after sampling

With the real hold units on the bus, the 14 track nfets of a side and then the main switch of the sampler dumped their channel charge on the bus as they opened. Near 0 V input the 0.45 pF bus fell to -0.18 V at ff_hot and stayed there for the whole hold phase, because nothing drives it once the sampler is open. The floating plates of the direct and flipped units followed to -0.19 V. Four changes bring the worst dip to -84 mV at ff_hot (-67 mV at tt, -50 mV at ss_cold): the bus capacitor is 0.8 pF, the track nfet lines fall over about 1.5 ns through a weak long pull-down, the main switch turns off slowly through a W = 0.42, L = 2 discharge device after the track gates have opened, and a small keeper ties the bus back to the input in hold.
