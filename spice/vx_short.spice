* Vx short, low-Vt transmission gate with its own drivers
.subckt vx_short vxp vxn en vdd vss

* drivers
Xen_inv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_inv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen_buf_n gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_buf_p gn enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Low-Vt devices because near VREF/2 at ss_cold the regular 1.8 V pair is almost off.
* W=3 um keeps the short well below the 28 parallel unit switches at tt and its junctions
* small in Cp. L=0.35 on the nfet too, because at 0.15 it leaked 3.3 nA at ff_hot with the
* full-scale levels across it.
Xsw_n vxp gn vxn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsw_p vxp enb vxn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends vx_short
