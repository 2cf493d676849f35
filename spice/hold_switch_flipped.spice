* Hold unit switches, flipped unit; the gates come from hold_driver
* Geometry is in um because the PDK sets scale=1u, so ad/as are um^2 and pd/ps are um.
.subckt hold_switch_flipped top bottom vhold vflip vref vdd vss trackn trackp ref hold holdb joinn joinp

* top to VREF
* Kept narrow because its drain sits on the top plate, where every fF is a gain error on the
* held difference. At the minimum width it limited tracking to 0.106 LSB at ss, 1.62 V, 105 C;
* 0.84 um gives 0.072 LSB for about 0.2 fF more on the plate.
xref top ref vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* track switch, bottom to the side's flipped-bottom bus (hold_flip_bus), which reaches the other
* input while tracking and sits on ground in hold, so a released bottom floats between 0 V and
* 0 V and nothing leaks onto it
* Low-Vt devices because a standard 1.8 V gate has no conduction near 0.8 V at ss 1.62 V -40 C.
xtsn bottom trackn vflip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsp bottom trackp vflip vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom to ground in hold, opened when the unit's group leaves, with its dummy as in the direct
* unit
xbh bottom hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd bottom holdb bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* join switch, same as the DAC unit's Vx switch; closed from sampling to the start of tracking
xjsn top joinn vhold vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjsp top joinp vhold vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends hold_switch_flipped
