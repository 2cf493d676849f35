# Switch controls raced the comparator's reset

The comparator's reset returns the kickback charge to whatever sits on its inputs at that moment, so no DAC or hold switch may move before the reset is over. In the first cut only the 1 ns default delay of the d_cosim bridge kept that order: with the control edge 0.3 ns after the clock, a kept unit at the code-252 levels was 33 mV off at tt. The controller now runs on cclk, the clock delayed by four inverters in clock_gate (about 2.6 ns at tt, 3.8 ns at ss_cold and 2.1 ns at ff_hot), and the decks set the d_cosim output delay to 0.25 ns, the standard cells' shortest clock-to-output, so the race is simulated and the macro wins it by itself.

The first delay chain was made of minimum inverters loaded with 12 um2 nfet gates. It switched those loads at 16 MHz and drew about 11 uW at tt, which put the power row at 43.9 uW (VDD 23.1 uW). Three long-channel stages (nfet 0.42/2, pfet 0.42/1) give the same delay from their own weak drive and draw about 2.5 uW with the comparator clock running.
