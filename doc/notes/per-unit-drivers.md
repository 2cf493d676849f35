# Per-unit drivers made the converter too slow to simulate

The first cut gave every DAC and hold unit its own break-before-make driver, about 5,000 MOSFETs in all. A converter transient took 37 minutes and 3.9 GB on one core at tt, and a clean-clone CI run ran past the conversion bench's 60-minute limit while three other jobs shared the cores. The drivers also drew about 20 uW of the 24.6 uW of VDD power. Drivers are now shared wherever the controls are shared: one dac_driver for DAC units P i and N i, whose N unit takes its rail gates through one inverter each, and one hold_driver with a track and sample stage for each kind of hold unit and a join stage for each group. `make count` prints the converter's MOSFET count.
