* Flipped-bottom bus of one side: the other input reaches the 14 flipped bottoms through it
* Geometry is in um because the PDK sets scale=1u, so ad/as are um^2 and pd/ps are um.
.subckt hold_flip_bus vother vflip trackn trackp hold vdd vss

* shared track switch, on the flipped units' track lines
* A released flipped unit's bottom floats at 0 V behind its own track gate. Straight to the other
* input, that gate leaked 4.3 nA at ff_hot with 1.5 V across it, which charged the floating
* bottom and with it the hold node. The bus is therefore grounded in hold, and this one switch
* takes the input's voltage instead. It is shared by 14 units (7 pF), so it is as wide as their
* 14 own gates together (28 um) and adds no more than each unit's own gate to its settling. At
* 20 um the pfet left 0.109 LSB of track error at ss, 1.62 V, 105 C, where the flipped bottoms
* settle to the high input on the pfets alone. The nfet has the shorter length, so 20 um does.
xtsn vflip trackn vother vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtsp vflip trackp vother vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bus to ground in hold; it closes after the track switches open and opens before they close
xgnd vflip hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hold_flip_bus
