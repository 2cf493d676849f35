* comparator offset at mid-scale, code 252 and code 3
.param rsrc=1k cload=1p

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include spice/comparator.spice
.include spice/output_latch.spice

.param vmid={vref/2}
.param vhigh={vref*252/256} vlow={vref*4/256}
.param v3low={vref*3/256} v3high={vref*253/256}

vdd vdd 0 {vdd}
vss vss 0 0

* Clock at the macro's 16 MHz. At 40 MHz the 11.7 ns high phase was shorter than the
* 15.7 ns decision at ss_cold, and the search ran to its ends. The trip point is tracked
* by a successive-approximation loop, one halving step per cycle, in the clock-low window
* after q has settled. A high phase of 30.45 ns stopped ngspice at the second falling
* edge with a time step too small, so it is 30 ns.
.param tper=62.5n qstep=16f cint=1p
vclk clks 0 pulse(0 {vdd} 1n 0.3n 0.3n 30n {tper})
rclk clks clk 100
vwin win 0 pulse(0 1 35n 0.5n 0.5n 4.5n {tper})
.param istep={qstep/5n}

* mid-scale
bmid 0 dmid i={v(win)*(v(qmid) > vdd/2 ? -1 : 1)*istep*pow(2, -floor(time/tper))}
cmid dmid 0 {cint}
bmp inpm_s 0 v={vmid+v(dmid)/2}
bmn innm_s 0 v={vmid-v(dmid)/2}
vmxp vxpm_s 0 {vmid}
vmxn vxnm_s 0 {vmid}
rmp inpm_s inpm {rsrc}
rmn innm_s innm {rsrc}
rmxp vxpm_s vxpm {rsrc}
rmxn vxnm_s vxnm {rsrc}
cmp inpm 0 {cload}
cmn innm 0 {cload}
cmxp vxpm 0 {cload}
cmxn vxnm 0 {cload}
xcm inpm innm vxpm vxnm clk outpm outnm vdd vss comparator
xlm outpm outnm qmid qnmid vdd vss output_latch

* code 252
bhigh 0 dhigh i={v(win)*(v(qhigh) > vdd/2 ? -1 : 1)*istep*pow(2, -floor(time/tper))}
chigh dhigh 0 {cint}
bhp inph_s 0 v={vhigh+v(dhigh)/2}
bhn innh_s 0 v={vlow-v(dhigh)/2}
vhxp vxph_s 0 {vhigh}
vhxn vxnh_s 0 {vlow}
rhp inph_s inph {rsrc}
rhn innh_s innh {rsrc}
rhxp vxph_s vxph {rsrc}
rhxn vxnh_s vxnh {rsrc}
chp inph 0 {cload}
chn innh 0 {cload}
chxp vxph 0 {cload}
chxn vxnh 0 {cload}
xch inph innh vxph vxnh clk outph outnh vdd vss comparator
xlh outph outnh qhigh qnhigh vdd vss output_latch

* code 3
blow 0 dlow i={v(win)*(v(qlow) > vdd/2 ? -1 : 1)*istep*pow(2, -floor(time/tper))}
clow dlow 0 {cint}
blp inpl_s 0 v={v3low+v(dlow)/2}
bln innl_s 0 v={v3high-v(dlow)/2}
vlxp vxpl_s 0 {v3low}
vlxn vxnl_s 0 {v3high}
rlp inpl_s inpl {rsrc}
rln innl_s innl {rsrc}
rlxp vxpl_s vxpl {rsrc}
rlxn vxnl_s vxnl {rsrc}
clp inpl 0 {cload}
cln innl 0 {cload}
clxp vxpl 0 {cload}
clxn vxnl 0 {cload}
xcl inpl innl vxpl vxnl clk outpl outnl vdd vss comparator
xll outpl outnl qlow qnlow vdd vss output_latch

.ic v(dmid)=0 v(dhigh)=0 v(dlow)=0
.nodeset v(qmid)=0 v(qnmid)={vdd} v(qhigh)=0 v(qnhigh)={vdd} v(qlow)=0 v(qnlow)={vdd}
.save v(dmid) v(dhigh) v(dlow) v(qmid) v(qhigh) v(qlow) v(clk)
.options method=gear

.control
* twelve 62.5 ns cycles; tran runs here because batch mode would repeat a .tran card
* Steps of up to 0.1 ns took a quarter of the time of 20 ps ones, and the 30-seed sigma at tt
* moved from 3.90 to 3.91 mV.
tran 0.1n 750n
meas tran dmid_end find v(dmid) at=749n
meas tran dhigh_end find v(dhigh) at=749n
meas tran dlow_end find v(dlow) at=749n
let offset_mv = 1e3*dhigh_end
let offset_mid_mv = 1e3*dmid_end
let offset_code3_mv = 1e3*dlow_end
print offset_mv offset_mid_mv offset_code3_mv
.endc
.end
