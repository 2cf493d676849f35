# Noise bench window too short at ss_cold

After the integration was lengthened, the transient in the noise bench ended at 20 ns, before the code-252 copy at ss_cold reached its 0.4 V common-mode drop (about 18 ns after the clock edge). The failed measurement left the integration time undefined and every later noise line failed. The transient now runs to 32 ns, which stays inside the 31 ns high phase that starts at 2 ns.
