* DAC unit switch devices; the gates come from the unit pair's dac_driver
.subckt dac_switch top vx vref vdd vss gupb gdn gsh gshb

* VREF switch, 1.5 um settles a unit from 0 V to 0.05 LSB well inside 31 ns at ss_cold
Xsw_up top gupb vref vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ground switch
Xsw_dn top gdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Vx transmission gate, identical to the hold join switch
* Low-Vt, because a regular 1.8 V pair has a dead zone near mid-rail at 1.62 V.
* At ss_cold only the pfet conducts near 0.85 V, so it alone is widened: 0.84 um settles the
* single units of the last shares, 0.63 and 0.70 um left code 108 4 LSB off at d1.
* The nfet stays at its minimum because its junction counts in Cp.
Xsw_sh_n top gsh vx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_sh_p top gshb vx vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends dac_switch
