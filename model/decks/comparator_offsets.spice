* comparator offset at mid-scale, code 252 and code 3 on one mismatch draw, for the behavioural model
* models and cells come from the sign-off header and netlist, which model/bench.py includes
.param rsrc=1k cload=1p
.param vmid={vref/2}
.param vhigh={vref*252/256} vlow={vref*4/256}
.param v3low={vref*3/256} v3high={vref*253/256}

* operating point of the run: held pair and DAC pair, moved by alterparam between the three runs
.param held_p={vmid} held_n={vmid} dac_p={vmid} dac_n={vmid}

vdd vdd 0 {vdd}
vss vss 0 0

* Same successive-approximation loop as the comparator_offset bench: one halving step a cycle in
* the clock-low window after q has settled, twelve cycles at the macro's 16 MHz.
.param tper=62.5n qstep=16f cint=1p
vclk clks 0 pulse(0 {vdd} 1n 0.3n 0.3n 30n {tper})
rclk clks clk 100
vwin win 0 pulse(0 1 35n 0.5n 0.5n 4.5n {tper})
.param istep={qstep/5n}

bsearch 0 dtrip i={v(win)*(v(q) > vdd/2 ? -1 : 1)*istep*pow(2, -floor(time/tper))}
csearch dtrip 0 {cint}
bp inp_s 0 v={held_p+v(dtrip)/2}
bn inn_s 0 v={held_n-v(dtrip)/2}
vxp_s vxp_s 0 {dac_p}
vxn_s vxn_s 0 {dac_n}
rp inp_s inp {rsrc}
rn inn_s inn {rsrc}
rxp vxp_s vxp {rsrc}
rxn vxn_s vxn {rsrc}
cp inp 0 {cload}
cn inn 0 {cload}
cxp vxp 0 {cload}
cxn vxn 0 {cload}
xcomparator inp inn vxp vxn clk outp outn vdd vss comparator
xlatch outp outn q qn vdd vss output_latch
.ic v(dtrip)=0
.nodeset v(q)=0 v(qn)={vdd}
.save v(dtrip) v(q)
.options method=gear

.control
set num_threads=1
* One run a point. The mismatch draw is made when the circuit is built and kept through
* alterparam and reset, so the three points see the same comparator. Steps of up to 0.1 ns, as
* in the comparator_offset bench, where they took a quarter of the time of 20 ps ones.
tran 0.1n 750n
meas tran trip_mid find v(dtrip) at=749n
let offset_mid_mv = 1e3*trip_mid
echo "offset_mid_mv = $&offset_mid_mv"
alterparam held_p={vhigh}
alterparam held_n={vlow}
alterparam dac_p={vhigh}
alterparam dac_n={vlow}
reset
tran 0.1n 750n
meas tran trip_252 find v(dtrip) at=749n
let offset_252_mv = 1e3*trip_252
echo "offset_252_mv = $&offset_252_mv"
alterparam held_p={v3low}
alterparam held_n={v3high}
alterparam dac_p={v3low}
alterparam dac_n={v3high}
reset
tran 0.1n 750n
meas tran trip_3 find v(dtrip) at=749n
let offset_3_mv = 1e3*trip_3
echo "offset_3_mv = $&offset_3_mv"
.endc
.end
