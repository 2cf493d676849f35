* Shared break-before-make driver of the 56 hold units and the two hold ties
* Logic pfets are high-Vt, for leakage at ff_hot as in dac_driver. The two sense pfets are twice
* as wide as the standard ones they replace (each of those leaked 170 nA at ff_hot while the track
* lines sat high), which keeps their trip points within 65 mV.
* A group leaves the hold node by its bottom plates: join[g] high keeps group g's bottoms on
* ground, and its fall opens their ground nfets, whose source sits at 0 V whatever the signal.
* The join gates of all 56 units close after sampling and open together at the start of tracking.
* Geometry is in um because the PDK sets scale=1u, so ad/as are um^2 and pd/ps are um.
.subckt hold_driver track sample hold_short join0 join1 join2 join3 join4 join5 dtrackn dtrackp dsample
+ ftrackn ftrackp fref hold gnd0 gnd1 gnd2 gnd3 gnd4 gnd5 gndb0 gndb1 gndb2 gndb3 gndb4 gndb5
+ joinn joinp tien tiep vdd vss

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

* hold set, NAND3(dtrackoff, ftrackoff, trackb), low once every track gate is off
* trackb falls first at the start of tracking, so it sits next to ground. With it at the top the
* two lower stack nodes were left floating at 0 V and were kicked to -0.57 V.
xholdset_n1 holdsetb dtrackoff holdset_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdset_n2 holdset_s1 ftrackoff holdset_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdset_n3 holdset_s2 trackb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdset_p1 holdsetb dtrackoff vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdset_p2 holdsetb ftrackoff vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdset_p3 holdsetb trackb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* common hold line: grounds the two flipped-bottom buses, a light load
xhold_n hold holdsetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_p hold holdsetb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold_short inverted: high from the sampling edge to the start of tracking; hs buffers it again
* for the six group stages, so the controller's output sees one small gate (about 1 fF, as before)
xhsb_n hsb hold_short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhsb_p hsb hold_short vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhs_n hs hsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhs_p hs hsb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* group releases, rel = NOR(join, hs): high once group g has left in a conversion. hs (hold_short)
* keeps every group on ground in reset, where join is low. Minimum devices keep the load on each
* join output near 1 fF.
* bottom lines, gnd = NOR(holdsetb, rel), high puts the group's bottoms on ground; gndb is its
* complement, which turns on the half-size dummy on each bottom as the ground nfet opens, so the
* ground nfet's channel charge is taken back off the floating plate.
* In the NOR stages the input that moves first (join, then rel) sits next to VDD,
* so the stack node is charged before the last input moves.
* Group 0 carries 28 ground nfets of 2 um (about 0.1 pF) and 28 dummies, so its NOR has the
* former dhold stage's pull-down and a doubled pfet stack; groups 1 and 2 carry 8 and groups 3 to 5
* carry 4.
xrel0_n1 rel0 join0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel0_n2 rel0 hs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel0_p1 rel0_s1 join0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel0_p2 rel0 hs rel0_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd0_n1 gnd0 rel0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnd0_n2 gnd0 holdsetb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnd0_p1 gnd0_s1 rel0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgnd0_p2 gnd0 holdsetb gnd0_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgndb0_n gndb0 gnd0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgndb0_p gndb0 gnd0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrel1_n1 rel1 join1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel1_n2 rel1 hs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel1_p1 rel1_s1 join1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel1_p2 rel1 hs rel1_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd1_n1 gnd1 rel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd1_n2 gnd1 holdsetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd1_p1 gnd1_s1 rel1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgnd1_p2 gnd1 holdsetb gnd1_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgndb1_n gndb1 gnd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgndb1_p gndb1 gnd1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrel2_n1 rel2 join2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel2_n2 rel2 hs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel2_p1 rel2_s1 join2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel2_p2 rel2 hs rel2_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd2_n1 gnd2 rel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd2_n2 gnd2 holdsetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd2_p1 gnd2_s1 rel2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgnd2_p2 gnd2 holdsetb gnd2_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgndb2_n gndb2 gnd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgndb2_p gndb2 gnd2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrel3_n1 rel3 join3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel3_n2 rel3 hs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel3_p1 rel3_s1 join3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel3_p2 rel3 hs rel3_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd3_n1 gnd3 rel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd3_n2 gnd3 holdsetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd3_p1 gnd3_s1 rel3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnd3_p2 gnd3 holdsetb gnd3_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgndb3_n gndb3 gnd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgndb3_p gndb3 gnd3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrel4_n1 rel4 join4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel4_n2 rel4 hs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel4_p1 rel4_s1 join4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel4_p2 rel4 hs rel4_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd4_n1 gnd4 rel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd4_n2 gnd4 holdsetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd4_p1 gnd4_s1 rel4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnd4_p2 gnd4 holdsetb gnd4_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgndb4_n gndb4 gnd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgndb4_p gndb4 gnd4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrel5_n1 rel5 join5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel5_n2 rel5 hs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel5_p1 rel5_s1 join5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel5_p2 rel5 hs rel5_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd5_n1 gnd5 rel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd5_n2 gnd5 holdsetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnd5_p1 gnd5_s1 rel5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnd5_p2 gnd5 holdsetb gnd5_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgndb5_n gndb5 gnd5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgndb5_p gndb5 gnd5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* join enable, high once the bottoms are on ground, holddoneb = NOR(gnd0, rel0)
* Sensed on gnd0, the heaviest bottom line, which rises last. rel0 keeps it high once group 0 has
* left: sensed on gnd0 alone, the release of group 0 opened every join gate.
xholddone_n1 holddoneb gnd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholddone_n2 holddoneb rel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholddone_p1 holddone_s1 rel0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholddone_p2 holddoneb gnd0 holddone_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoinen_n1 joinen track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinen_n2 joinen holddoneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinen_p1 joinen_s1 track vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoinen_p2 joinen holddoneb joinen_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* join gates of all 56 units, NAND2(joinen, hsb), pfet line first as in the unit drivers
* hsb keeps them open in reset, so that the ties can close there. In the NAND the input that
* moves first at sampling (hsb) sits next to ground. One line pair carries 56 join gates, twice
* the former group 0 line, so its stages are twice as wide.
xjoin_n1 joinp joinen join_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xjoin_n2 join_s1 hsb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xjoin_p1 joinp hsb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xjoin_p2 joinp joinen vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* The join nfets open over a few ns at the start of tracking, so their channel charge goes to the
* unit tops, which still sit on 0.5 pF each, and not to the bare hold node (about 50 fF): with a
* fast edge it fell to -0.14 V at ff_hot for a hold node near 0 V before the tie closed.
xjoinn_n joinn joinp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjoinn_p joinn joinp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* hold ties, tien = NOR(hsb, joinn): closed while tracking and in reset
* They open on the sampling edge, two gates after hold_short falls, beside the bottom plates and
* before any track gate. At the start of tracking they close only once the join nfets are off,
* so a hold node never reaches its bus while its tops are joined. Each tie is a 3 um
* transmission gate, about 9 fF a line. The long pull-downs open the tie nfets over about a ns, so
* their channel charge drains to the bus: with a fast edge it landed on the bare hold node (about
* 50 fF), which fell to -0.15 V at ff_hot for an input near 0 V.
xtien_n1 tien hsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtien_n2 tien joinn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtien_p1 tien_s1 hsb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtien_p2 tien joinn tien_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtiep_n tiep tien vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtiep_p tiep tien vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* track and sample enable, NOR3(joinen, gnd0, gnd5)
* joinen opens the join gates within two gates. gnd0 is the heaviest bottom line and gnd5 the one
* that is still high at the start of every tracking, so together they stand in for the six.
xenable_n1 enable joinen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_n2 enable gnd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_n3 enable gnd5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_p1 enable_s1 joinen vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xenable_p2 enable_s2 gnd0 enable_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xenable_p3 enable gnd5 enable_s2 vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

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
