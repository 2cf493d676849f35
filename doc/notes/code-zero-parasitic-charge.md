# Code 0 in test mode sat 2.4 mV above the rail

dac_levels at tt (`signoff sim signoff/sar_adc.toml dac_levels --corner tt`, extracted array
with schematic switches) read Vxp = 3.3 mV and Vxn = 1.4955 V for FORCE = 0, 0.67 LSB of differential error
at code 0 alone, and the endpoint line it sets carried that error to codes 128 and 192
(0.72 LSB against the 0.5 LSB row). Cause: at d7 every unit leaves Vx for its rail and rejoins at
cycle 5, but Vx's parasitic keeps the first level, VREF/2, while the units are away, so the rejoined
level is VREF/2 Cp/(28 Cu + Cp) instead of the rail. Fix: for code 0 the controller sends the units
to the rail once more at cycle 6 and back onto Vx at cycle 7, which divides the leftover by
28 Cu/Cp again, to microvolts. The controller's bench models no Vx parasitic, so it could not see
this; dac_levels on transistors did.
