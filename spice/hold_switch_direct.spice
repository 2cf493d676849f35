* Hold unit switches, direct unit; the gates come from hold_driver
* Geometry is in um because the PDK sets scale=1u, so ad/as are um^2 and pd/ps are um.
.subckt hold_switch_direct top bottom vhold vbus vdd vss trackn trackp sample hold holdb joinn joinp

* track switch, top to bus
* Low-Vt devices because a standard 1.8 V gate has no conduction near 0.8 V at ss 1.62 V -40 C.
* The nfet has the pfet's length: every direct top stays joined to the hold node until tracking,
* so all 14 track gates of a side leak onto it, and at 2/0.15 um one leaked 0.77 nA at ff_hot with
* 0.62 V across it against 0.13 nA at 2/0.35 um. At 2/0.35 um its gate line fell so much later
* that the sampler opened before the gates were off, and the held common mode of code 150 with
* INN at 0 V sat -3.7 mV off at ff_hot; 1/0.35 um keeps the old channel area and halves the leakage.
xtsn top trackn vbus vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsp top trackp vbus vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom to ground, sample and hold
* The hold nfet opens when the unit's group leaves the hold node. Its source sits at 0 V, so its
* channel charge is the same for any signal and on both sides, but it moves the held common mode.
* The dummy, on while the hold nfet is off, takes that charge back off the floating plate. At
* turn-off most of the hold nfet's charge goes to ground, so the dummy is a fifth of it, not
* half: at tt the common mode moved -3.7 mV over the five releases with no dummy and +3.1 mV with
* a 0.5 um dummy on the 1 um nfet, and 0.42 um is the smallest width.
xbs bottom sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbh bottom hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd bottom holdb bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* join switch, same as the DAC unit's Vx switch; closed from sampling to the start of tracking
xjsn top joinn vhold vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjsp top joinp vhold vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends hold_switch_direct
