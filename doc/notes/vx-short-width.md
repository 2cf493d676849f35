# Vx short with regular devices

A regular 1.8 V transmission gate across Vxp and Vxn would have needed about 1,000 um of width to settle 56 units within one cycle at ss_cold, because both devices sit near threshold at VREF/2. The short uses low-Vt devices 4 um wide instead.
