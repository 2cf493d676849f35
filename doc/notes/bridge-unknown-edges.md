# Clock edges counted twice by the controller

The first converter runs built no DAC level and converted to codes such as 15 and 240 whatever the input. The analog-to-digital bridge in front of the controller had a band between 0.4 and 0.6 VDD in which it passed an unknown value, and Verilog counts both 1 to x and x to 0 as falling edges, so the controller's cycle counter moved twice on some clock edges and a frame lasted 9 cycles instead of 16. The bridge now has one threshold at VDD/2, and the decks read each result relative to its DONE strobe instead of a computed time.
