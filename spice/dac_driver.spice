* Break-before-make driver of DAC units P i and N i
* Logic pfets are high-Vt: a minimum standard pfet leaks 7.8 nA at ff, 1.98 V, 105 C and the
* high-Vt one 0.06 nA, for 30% less drive at ss_cold.
.subckt dac_driver up dn sh gupb gdn nupb ndn gsh gshb vdd vss

* input inverters
Xdn_inv_n dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_inv_p dnb dn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsh_inv_n shb sh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsh_inv_p shb sh vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Every switch closes only after the other two gate nodes have reached their off levels.
* The series stacks (NAND3 pull-down, NOR3 pull-up) make closing slow and opening fast.

* VREF switch gate, NAND3(up, dnoff, shoff), low closes
Xup_nand_p1 gupb up vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_nand_p2 gupb dnoff vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_nand_p3 gupb shoff vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_nand_n1 gupb up up_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_nand_n2 up_s1 dnoff up_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xup_nand_n3 up_s2 shoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREF switch state; the wide pfet lifts the trip point because the switch is off only near VREF.
* A standard 1.26 um pfet here leaked 130 nA at ff_hot; the high-Vt one is twice as wide to keep the
* trip point within 55 mV of it (0.85 V at tt, 0.72 V at ss_cold, 1.01 V at ff_hot).
Xupon_n upon gupb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xupon_p upon gupb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* ground switch gate, NOR3(dnb, upon, shon), high closes
Xdn_nor_p1 dn_s1 dnb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_nor_p2 dn_s2 upon dn_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_nor_p3 gdn shon dn_s2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_nor_n1 gdn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_nor_n2 gdn upon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_nor_n3 gdn shon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ground switch state
Xdnoff_n dnoff gdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnoff_p dnoff gdn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnon_n dnon dnoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdnon_p dnon dnoff vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Vx gate request, NOR3(shb, upon, dnon), high closes
Xsh_nor_p1 sh_s1 shb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsh_nor_p2 sh_s2 upon sh_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsh_nor_p3 sh_ready dnon sh_s2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsh_nor_n1 sh_ready shb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsh_nor_n2 sh_ready upon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsh_nor_n3 sh_ready dnon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Vx close delay, pfet gate first
* The unit controls of the routed controller arrive up to 0.55 ns apart, so no unit may join Vx
* until every unit leaving in the same cycle has opened. This inverter makes the pfet gate line
* itself: it passes an opening at once and pulls gshb down for a closing through an always-on long
* nfet, which sits above the switch so that its channel charge cannot drop gshb at once. The nfet
* gate follows one inverter later, so both devices still close late and open early.
Xwait_r gshb vdd wait_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwait_n wait_s sh_ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwait_p gshb sh_ready vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Vx nfet gate, then Vx state; gsh falls only after gshb has risen, so shoff covers both devices
Xgsh_n gsh gshb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgsh_p gsh gshb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xshoff_n shoff gsh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshoff_p shoff gsh vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshon_n shon shoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshon_p shon shoff vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* N unit rails: its VREF switch follows the P ground switch and its ground switch the P VREF
* switch, one inverter later, so the N unit keeps the P unit's break-before-make order.
Xnup_n nupb gdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnup_p nupb gdn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xndn_n ndn gupb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xndn_p ndn gupb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dac_driver
