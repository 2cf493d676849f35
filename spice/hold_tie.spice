* Hold tie: one half of the former hold short, from a hold node to its own side's track bus
* Geometry is in um because the PDK sets scale=1u, so ad/as are um^2 and pd/ps are um.
.subckt hold_tie vhold vbus tien tiep vdd vss

* Closed while tracking and in reset, so the bare hold node stores its own input like a direct
* unit; the gates come from hold_driver. The devices are those of vx_short, so the hold node keeps
* the junction load that the short gave, which matches the short's on Vx. L=0.35 on the nfet
* keeps its leakage at 0.26 nA with 1.5 V across it at ff_hot.
xn vhold tien vbus vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp vhold tiep vbus vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends hold_tie
