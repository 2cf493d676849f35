# d_cosim and wide ports

Icarus, run by ngspice's d_cosim, took the controller's node lists most significant bit first and mapped only about 32 bits of a 105-bit output port, so the controller seemed dead. The wrapper now has ascending ports of at most 28 bits, which map in index order.
