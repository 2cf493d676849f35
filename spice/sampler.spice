* Bootstrapped input sampler
* Geometry is in um because the PDK sets scale=1u, so ad/as are um^2 and pd/ps are um.
.subckt sampler vin vbus track vdd vss

* Every device here is a 5 V device. At 1.98 V a 1.8 V inverter already sits at the rail-to-rail
* limit, so any edge overshoot or the boosted node's kick on trackb put it over 1.98 V.

* turn-off delay
* Four long thick-oxide stages open the switch after the hold units' track gates have opened, so
* its turn-off charge lands on the bus alone and never on a unit.
xd1n d1 track vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1p d1 track vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xd2n d2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xd3n d3 d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3p d3 d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xd4n d4 d3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4p d4 d3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* off-phase driver
* Sized to hold trackb against the boosted node, which kicks it through the pfet's gate capacitance.
xoffn trackb d4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffp trackb d4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bootstrap capacitor
* 0.66 pF is about 15 times the boosted gate load, so the gate drive stays near 0.93 VDD.
xcb boost base sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* recharge and discharge
xbase base trackb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcharge vdd gate boost boost sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The weak gate discharge turns the main switch off over a few ns, so its channel charge drains
* through the input source instead of kicking the input and the bus below ground.
xgateoff gate trackb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boosted gate
* Gate and boost swing to vin + VDD (3.5 V at ff), so every device on them is a 5 V device.
xtop gate trackb boost boost sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput base gate vin vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main switch
* W=20 gives about 0.4 to 0.6 kOhm at ss -40 C with 1.45 V of boosted gate drive.
xmain vbus gate vin vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bus keeper
* Ties the bus back to the input in hold. Otherwise the main switch's turn-off charge leaves the
* floating bus below ground for the whole hold phase when the input sits near 0 V.
xkeep vbus trackb vin vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track bus
* 0.8 pF, about 6% of the track load, holds the bus within 0.1 V of ground when the 14 track
* gates of its side open together and when the main switch opens after them.
xcbus vbus vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends sampler
