# Power at ff_hot was mostly leakage of the drivers' pfets

The conversion deck (`signoff sim signoff/sar_adc.toml conversion --corner CORNER`, schematic
blocks with the extracted array) read 32.8 uW at tt and 32.3 uW at ss_cold, but 50.2 uW at ff_hot
(VDD 31.8 uW, VREF 18.4 uW), where the supply alone would scale the tt figure to about 33 uW. An
operating point of the whole converter at ff_hot with every block on its own supply source (a
static state: units on their rails, hold units in hold; a one-off ngspice deck on the schematic
blocks with the extracted array, not kept in the project) put 6 uA of static current on VDD: 2.98
uA in the 28 DAC drivers, 1.64 uA in the hold driver, 0.93 uA in the comparator (0.42 uA of it the
tail bias), 0.24 uA in the clock gate and 0.15 uA in the Vx short. Cause: a minimum standard pfet
(0.42/0.15) leaks 7.8 nA (one-off operating points of single devices) at ff, 1.98 V and 105 C, and
the 1.26 um trip-point pfet of each DAC driver 130 nA, against 0.06 nA for a minimum high-Vt pfet;
the nfets leak tens of pA. Fix: every logic pfet of dac_driver and hold_driver is now
sky130_fd_pr__pfet_01v8_hvt, and the three trip-point pfets are high-Vt at twice their width, which
keeps the trip points within 65 mV (one-off dc sweeps of each inverter at the three corners). The
same operating point then reads 19 nA for the DAC drivers and 3.5 nA for the hold driver. The
comparator and the clock gate were left as they are, since their edges set the decision time. (The
output latch reads 110 uA in that operating point only because the solver finds its metastable
point with both inputs high; see output-latch-metastable-op.md.)
