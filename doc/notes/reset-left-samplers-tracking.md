# Reset left the samplers tracking

The first controller reset into tracking, and the bootstrap capacitor charges only in hold, so it charged through a diode alone. At ss_cold the track bus reached 0.37 V at the first sampling instant for an input of 1.48 V, and code 3 in the first frame read 63. Reset now holds the samplers and hold units in hold with the hold short closed, and it is released into cycle 12, so the first frame starts with a full track phase and a charged capacitor. Frame 0 of the conversion deck follows the supply ramp and reset at every corner.
