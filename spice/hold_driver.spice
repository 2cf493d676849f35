* Shared break-before-make driver of the 56 hold units
* Logic pfets are high-Vt, for leakage at ff_hot as in dac_driver. The two sense pfets are twice
* as wide as the standard ones they replace (each of those leaked 170 nA at ff_hot while the track
* lines sat high), which keeps their trip points within 65 mV.
* Geometry is in um because the PDK sets scale=1u, so ad/as are um^2 and pd/ps are um.
.subckt hold_driver track sample join0 join1 join2 join3 join4 join5 dtrackn dtrackp dsample dhold ftrackn ftrackp fref fhold joinn0 joinn1 joinn2 joinn3 joinn4 joinn5 joinp0 joinp1 joinp2 joinp3 joinp4 joinp5 vdd vss

* track off, sensed on the pfet lines
* The pfet gates rise last, and the wide pfet lifts the trip point (0.86 V at tt, 0.73 V at
* ss_cold, 1.02 V at ff_hot, from a dc sweep), so track off is sensed late on the pfet lines.
xtrackb_n trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrackb_p trackb track vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdsense1_n dsense1 dtrackp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdsense1_p dsense1 dtrackp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xdsense2_n dtrackoff dsense1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdsense2_p dtrackoff dsense1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfsense1_n fsense1 ftrackp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfsense1_p fsense1 ftrackp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xfsense2_n ftrackoff fsense1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfsense2_p ftrackoff fsense1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold switches, NAND3(dtrackoff, ftrackoff, trackb), low closes
* trackb falls first at the start of tracking, so it sits next to ground. With it at the top the
* two lower stack nodes were left floating at 0 V and were kicked to -0.57 V.
* dhold and fhold each carry 28 hold nfets of 1 um, about 50 fF, hence the 0.84/1.68 stages.
xholdset_n1 holdsetb dtrackoff holdset_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdset_n2 holdset_s1 ftrackoff holdset_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdset_n3 holdset_s2 trackb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdset_p1 holdsetb dtrackoff vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdset_p2 holdsetb ftrackoff vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdset_p3 holdsetb trackb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdhold_n dhold holdsetb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdhold_p dhold holdsetb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfhold_n fhold holdsetb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfhold_p fhold holdsetb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* join enable, high once the hold lines are up
* Sensed on fhold alone. A NAND of both lines had its stack node kicked to -0.16 V when they fell
* together, and dhold comes from the same node through an identical stage and load.
xholddone_n holddoneb fhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholddone_p holddoneb fhold vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoinen_n1 joinen track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinen_n2 joinen holddoneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinen_p1 joinen_s1 track vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoinen_p2 joinen holddoneb joinen_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* join stages, pfet line first as in the unit drivers
* In the NAND2 stages the input that moves first sits next to ground, so the stack node follows
* the output instead of floating at 0 V and being kicked below ground.
* Group 0 drives 28 join gates, the others 8 or 4, so its stage is twice as wide and the
* edges on every group stay alike.
xjoin0_n1 joinp0 joinen join0_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoin0_n2 join0_s1 join0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoin0_p1 joinp0 join0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoin0_p2 joinp0 joinen vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoinn0_n joinn0 joinp0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoinn0_p joinn0 joinp0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xjoin1_n1 joinp1 joinen join1_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin1_n2 join1_s1 join1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin1_p1 joinp1 join1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin1_p2 joinp1 joinen vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn1_n joinn1 joinp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn1_p joinn1 joinp1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoin2_n1 joinp2 joinen join2_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin2_n2 join2_s1 join2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin2_p1 joinp2 join2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin2_p2 joinp2 joinen vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn2_n joinn2 joinp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn2_p joinn2 joinp2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoin3_n1 joinp3 joinen join3_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin3_n2 join3_s1 join3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin3_p1 joinp3 join3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin3_p2 joinp3 joinen vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn3_n joinn3 joinp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn3_p joinn3 joinp3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoin4_n1 joinp4 joinen join4_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin4_n2 join4_s1 join4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin4_p1 joinp4 join4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin4_p2 joinp4 joinen vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn4_n joinn4 joinp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn4_p joinn4 joinp4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoin5_n1 joinp5 joinen join5_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin5_n2 join5_s1 join5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin5_p1 joinp5 join5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoin5_p2 joinp5 joinen vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn5_n joinn5 joinp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn5_p joinn5 joinp5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* track and sample enable, NOR3(joinen, dhold, fhold)
* joinen opens every join stage within two gates, while the hold lines take three, so it stands
* in for the six join lines.
xenable_n1 enable joinen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_n2 enable dhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_n3 enable fhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_p1 enable_s1 joinen vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xenable_p2 enable_s2 dhold enable_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xenable_p3 enable fhold enable_s2 vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* sample switches, direct bottoms then flipped VREF switches
* fref follows the dsample line, and the track gates wait for fref, so both kinds of
* unit have sampled before any track gate opens. dsample carries 28 bottom nfets of 1 um,
* fref only 28 minimum VREF pfets.
xsample_n1 sampleb enable sample_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_n2 sample_s1 sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_p1 sampleb sample vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_p2 sampleb enable vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdsample_n dsample sampleb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdsample_p dsample sampleb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfref_n fref dsample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfref_p fref dsample vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrefon_n refon fref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefon_p refon fref vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* track gates, NAND2(enable, refon), low closes
* Taking refon instead of track makes the flipped VREF switches close before the track gates
* at the start of tracking. In the other order the floating top rides up on its bottom plate
* to VREF plus the input, 2.4 V.
xtrackgo_n1 trackgob enable trackgo_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrackgo_n2 trackgo_s1 refon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrackgo_p1 trackgob refon vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrackgo_p2 trackgob enable vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* track lines
* Each pfet line is driven from its nfet line, so the pfet gates open last. A pfet line carries
* 28 gates of 2 x 0.35 um, about 0.2 pF, hence its wider stage. The weak long
* pull-downs stretch the nfet gates' fall to about 1.5 ns at ff_hot, so the channel charge of
* 14 gates drains to the input instead of kicking the bus and the floating plates below ground.
xdtrackn_n dtrackn trackgob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdtrackn_p dtrackn trackgob vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdtrackp_n dtrackp dtrackn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdtrackp_p dtrackp dtrackn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xftrackn_n ftrackn trackgob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xftrackn_p ftrackn trackgob vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xftrackp_n ftrackp ftrackn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xftrackp_p ftrackp ftrackn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

.ends hold_driver
