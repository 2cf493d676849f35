* DAC unit driver open and close delays
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/dac_driver.spice
.include spice/dac_switch.spice

* supplies, and Vx held at mid-scale
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vref}
vvx vx 0 {vref/2}

* A gate is read where its device starts to conduct with its source at the favourable end of
* the signal range: nfet gates at 0.45 V, pfet gates 0.45 V below VREF.
vnfet nfet_level 0 0.45
bpfet pfet_level 0 v={vref-0.45}

* unit pair on its own gate lines, tops on Cu
xdriver up dn sh gupb gdn nupb ndn gsh gshb vdd vss dac_driver
xswitch_p tp vx vref vdd vss gupb gdn gsh gshb dac_switch
xswitch_n tn vx vref vdd vss nupb ndn gsh gshb dac_switch
xcap_p tp vss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xcap_n tn vss sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3

* Vx, VREF, Vx, ground, Vx, VREF, ground, VREF, Vx, with controller edges of 0.3 ns every 20 ns
vsh sh 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 40n 0 40.3n {vdd} 60n {vdd} 60.3n 0 80n 0 80.3n {vdd}
+ 100n {vdd} 100.3n 0 160n 0 160.3n {vdd})
vup up 0 pwl(0 0 20n 0 20.3n {vdd} 40n {vdd} 40.3n 0 100n 0 100.3n {vdd} 120n {vdd} 120.3n 0
+ 140n 0 140.3n {vdd} 160n {vdd} 160.3n 0)
vdn dn 0 pwl(0 0 60n 0 60.3n {vdd} 80n {vdd} 80.3n 0 120n 0 120.3n {vdd} 140n {vdd} 140.3n 0)

.save v(up) v(dn) v(sh) v(gupb) v(gdn) v(nupb) v(ndn) v(gsh) v(gshb) v(nfet_level) v(pfet_level)

.control
set num_threads=1
tran 5p 180n
* gate crossings after each move
meas tran gsh_1 when v(gsh)=v(nfet_level) fall=1 td=20n
meas tran gshb_1 when v(gshb)=v(pfet_level) rise=1 td=20n
meas tran gupb_1 when v(gupb)=v(pfet_level) fall=1 td=20n
meas tran ndn_1 when v(ndn)=v(nfet_level) rise=1 td=20n
meas tran gupb_2 when v(gupb)=v(pfet_level) rise=1 td=40n
meas tran ndn_2 when v(ndn)=v(nfet_level) fall=1 td=40n
meas tran gsh_2 when v(gsh)=v(nfet_level) rise=1 td=40n
meas tran gshb_2 when v(gshb)=v(pfet_level) fall=1 td=40n
meas tran gsh_3 when v(gsh)=v(nfet_level) fall=1 td=60n
meas tran gshb_3 when v(gshb)=v(pfet_level) rise=1 td=60n
meas tran gdn_3 when v(gdn)=v(nfet_level) rise=1 td=60n
meas tran nupb_3 when v(nupb)=v(pfet_level) fall=1 td=60n
meas tran gdn_4 when v(gdn)=v(nfet_level) fall=1 td=80n
meas tran nupb_4 when v(nupb)=v(pfet_level) rise=1 td=80n
meas tran gsh_4 when v(gsh)=v(nfet_level) rise=1 td=80n
meas tran gshb_4 when v(gshb)=v(pfet_level) fall=1 td=80n
meas tran gsh_5 when v(gsh)=v(nfet_level) fall=1 td=100n
meas tran gshb_5 when v(gshb)=v(pfet_level) rise=1 td=100n
meas tran gupb_5 when v(gupb)=v(pfet_level) fall=1 td=100n
meas tran ndn_5 when v(ndn)=v(nfet_level) rise=1 td=100n
meas tran gupb_6 when v(gupb)=v(pfet_level) rise=1 td=120n
meas tran ndn_6 when v(ndn)=v(nfet_level) fall=1 td=120n
meas tran gdn_6 when v(gdn)=v(nfet_level) rise=1 td=120n
meas tran nupb_6 when v(nupb)=v(pfet_level) fall=1 td=120n
meas tran gdn_7 when v(gdn)=v(nfet_level) fall=1 td=140n
meas tran nupb_7 when v(nupb)=v(pfet_level) rise=1 td=140n
meas tran gupb_7 when v(gupb)=v(pfet_level) fall=1 td=140n
meas tran ndn_7 when v(ndn)=v(nfet_level) rise=1 td=140n
meas tran gupb_8 when v(gupb)=v(pfet_level) rise=1 td=160n
meas tran ndn_8 when v(ndn)=v(nfet_level) fall=1 td=160n
meas tran gsh_8 when v(gsh)=v(nfet_level) rise=1 td=160n
meas tran gshb_8 when v(gshb)=v(pfet_level) fall=1 td=160n

* delays from the middle of each control edge
let open_vx_1 = (gsh_1 - 20.15n) * 1e9
if (gshb_1 - 20.15n) * 1e9 gt open_vx_1
  let open_vx_1 = (gshb_1 - 20.15n) * 1e9
end
let close_vref_p_1 = (gupb_1 - 20.15n) * 1e9
let close_ground_n_1 = (ndn_1 - 20.15n) * 1e9
let open_vref_p_2 = (gupb_2 - 40.15n) * 1e9
let open_ground_n_2 = (ndn_2 - 40.15n) * 1e9
let close_vx_2 = (gsh_2 - 40.15n) * 1e9
if (gshb_2 - 40.15n) * 1e9 lt close_vx_2
  let close_vx_2 = (gshb_2 - 40.15n) * 1e9
end
let open_vx_3 = (gsh_3 - 60.15n) * 1e9
if (gshb_3 - 60.15n) * 1e9 gt open_vx_3
  let open_vx_3 = (gshb_3 - 60.15n) * 1e9
end
let close_ground_p_3 = (gdn_3 - 60.15n) * 1e9
let close_vref_n_3 = (nupb_3 - 60.15n) * 1e9
let open_ground_p_4 = (gdn_4 - 80.15n) * 1e9
let open_vref_n_4 = (nupb_4 - 80.15n) * 1e9
let close_vx_4 = (gsh_4 - 80.15n) * 1e9
if (gshb_4 - 80.15n) * 1e9 lt close_vx_4
  let close_vx_4 = (gshb_4 - 80.15n) * 1e9
end
let open_vx_5 = (gsh_5 - 100.15n) * 1e9
if (gshb_5 - 100.15n) * 1e9 gt open_vx_5
  let open_vx_5 = (gshb_5 - 100.15n) * 1e9
end
let close_vref_p_5 = (gupb_5 - 100.15n) * 1e9
let close_ground_n_5 = (ndn_5 - 100.15n) * 1e9
let open_vref_p_6 = (gupb_6 - 120.15n) * 1e9
let open_ground_n_6 = (ndn_6 - 120.15n) * 1e9
let close_ground_p_6 = (gdn_6 - 120.15n) * 1e9
let close_vref_n_6 = (nupb_6 - 120.15n) * 1e9
let open_ground_p_7 = (gdn_7 - 140.15n) * 1e9
let open_vref_n_7 = (nupb_7 - 140.15n) * 1e9
let close_vref_p_7 = (gupb_7 - 140.15n) * 1e9
let close_ground_n_7 = (ndn_7 - 140.15n) * 1e9
let open_vref_p_8 = (gupb_8 - 160.15n) * 1e9
let open_ground_n_8 = (ndn_8 - 160.15n) * 1e9
let close_vx_8 = (gsh_8 - 160.15n) * 1e9
if (gshb_8 - 160.15n) * 1e9 lt close_vx_8
  let close_vx_8 = (gshb_8 - 160.15n) * 1e9
end

* latest opening and earliest closing of each switch
let vx_open_ns = open_vx_1
if open_vx_3 gt vx_open_ns
  let vx_open_ns = open_vx_3
end
if open_vx_5 gt vx_open_ns
  let vx_open_ns = open_vx_5
end
let vx_close_ns = close_vx_2
if close_vx_4 lt vx_close_ns
  let vx_close_ns = close_vx_4
end
if close_vx_8 lt vx_close_ns
  let vx_close_ns = close_vx_8
end
let vx_lag_ns = vx_close_ns - vx_open_ns
let vref_p_open_ns = open_vref_p_2
if open_vref_p_6 gt vref_p_open_ns
  let vref_p_open_ns = open_vref_p_6
end
if open_vref_p_8 gt vref_p_open_ns
  let vref_p_open_ns = open_vref_p_8
end
let vref_p_close_ns = close_vref_p_1
if close_vref_p_5 lt vref_p_close_ns
  let vref_p_close_ns = close_vref_p_5
end
if close_vref_p_7 lt vref_p_close_ns
  let vref_p_close_ns = close_vref_p_7
end
let vref_p_lag_ns = vref_p_close_ns - vref_p_open_ns
let ground_p_open_ns = open_ground_p_4
if open_ground_p_7 gt ground_p_open_ns
  let ground_p_open_ns = open_ground_p_7
end
let ground_p_close_ns = close_ground_p_3
if close_ground_p_6 lt ground_p_close_ns
  let ground_p_close_ns = close_ground_p_6
end
let ground_p_lag_ns = ground_p_close_ns - ground_p_open_ns
let vref_n_open_ns = open_vref_n_4
if open_vref_n_7 gt vref_n_open_ns
  let vref_n_open_ns = open_vref_n_7
end
let vref_n_close_ns = close_vref_n_3
if close_vref_n_6 lt vref_n_close_ns
  let vref_n_close_ns = close_vref_n_6
end
let vref_n_lag_ns = vref_n_close_ns - vref_n_open_ns
let ground_n_open_ns = open_ground_n_2
if open_ground_n_6 gt ground_n_open_ns
  let ground_n_open_ns = open_ground_n_6
end
if open_ground_n_8 gt ground_n_open_ns
  let ground_n_open_ns = open_ground_n_8
end
let ground_n_close_ns = close_ground_n_1
if close_ground_n_5 lt ground_n_close_ns
  let ground_n_close_ns = close_ground_n_5
end
if close_ground_n_7 lt ground_n_close_ns
  let ground_n_close_ns = close_ground_n_7
end
let ground_n_lag_ns = ground_n_close_ns - ground_n_open_ns

* hand-over inside the pair: each closing gate against each gate opened by the same move
let order_0 = close_vref_p_1 - open_vx_1
let order_1 = close_ground_n_1 - open_vx_1
let order_2 = close_vx_2 - open_vref_p_2
let order_3 = close_vx_2 - open_ground_n_2
let order_4 = close_ground_p_3 - open_vx_3
let order_5 = close_vref_n_3 - open_vx_3
let order_6 = close_vx_4 - open_ground_p_4
let order_7 = close_vx_4 - open_vref_n_4
let order_8 = close_vref_p_5 - open_vx_5
let order_9 = close_ground_n_5 - open_vx_5
let order_10 = close_ground_p_6 - open_vref_p_6
let order_11 = close_ground_p_6 - open_ground_n_6
let order_12 = close_vref_n_6 - open_vref_p_6
let order_13 = close_vref_n_6 - open_ground_n_6
let order_14 = close_vref_p_7 - open_ground_p_7
let order_15 = close_vref_p_7 - open_vref_n_7
let order_16 = close_ground_n_7 - open_ground_p_7
let order_17 = close_ground_n_7 - open_vref_n_7
let order_18 = close_vx_8 - open_vref_p_8
let order_19 = close_vx_8 - open_ground_n_8
let order_ns = order_0
if order_1 lt order_ns
  let order_ns = order_1
end
if order_2 lt order_ns
  let order_ns = order_2
end
if order_3 lt order_ns
  let order_ns = order_3
end
if order_4 lt order_ns
  let order_ns = order_4
end
if order_5 lt order_ns
  let order_ns = order_5
end
if order_6 lt order_ns
  let order_ns = order_6
end
if order_7 lt order_ns
  let order_ns = order_7
end
if order_8 lt order_ns
  let order_ns = order_8
end
if order_9 lt order_ns
  let order_ns = order_9
end
if order_10 lt order_ns
  let order_ns = order_10
end
if order_11 lt order_ns
  let order_ns = order_11
end
if order_12 lt order_ns
  let order_ns = order_12
end
if order_13 lt order_ns
  let order_ns = order_13
end
if order_14 lt order_ns
  let order_ns = order_14
end
if order_15 lt order_ns
  let order_ns = order_15
end
if order_16 lt order_ns
  let order_ns = order_16
end
if order_17 lt order_ns
  let order_ns = order_17
end
if order_18 lt order_ns
  let order_ns = order_18
end
if order_19 lt order_ns
  let order_ns = order_19
end

print vx_open_ns vx_close_ns vx_lag_ns
print vref_p_open_ns vref_p_close_ns vref_p_lag_ns ground_p_open_ns ground_p_close_ns ground_p_lag_ns
print vref_n_open_ns vref_n_close_ns vref_n_lag_ns ground_n_open_ns ground_n_close_ns ground_n_lag_ns
print order_ns
.endc
.end
