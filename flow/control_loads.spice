Input capacitance of the analog drivers on the controller's outputs
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/dac_driver.spice
.include spice/hold_driver.spice
.include spice/vx_short.spice
.include spice/clock_gate.spice

.param supply=1.8
vdd vdd 0 {supply}

* Each driven input rises at 10 ns and falls at 30 ns with the block's other inputs low. The
* charge its source delivers over an edge, divided by the swing, is the load on the
* controller's output, Miller charge included.

* dac_driver
xup up 0 0 up_gupb up_gdn up_nupb up_ndn up_gsh up_gshb vdd 0 dac_driver
xdn 0 dn 0 dn_gupb dn_gdn dn_nupb dn_ndn dn_gsh dn_gshb vdd 0 dac_driver
xsh 0 0 sh sh_gupb sh_gdn sh_nupb sh_ndn sh_gsh sh_gshb vdd 0 dac_driver
vup up 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)
vdn dn 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)
vsh sh 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)

* hold_driver; join1 to join5 have identical stages
xtrack track 0 0 0 0 0 0 0
+ track_dtrackn track_dtrackp track_dsample track_dhold track_ftrackn track_ftrackp track_fref track_fhold
+ track_jn0 track_jn1 track_jn2 track_jn3 track_jn4 track_jn5 track_jp0 track_jp1 track_jp2 track_jp3 track_jp4 track_jp5
+ vdd 0 hold_driver
xsample 0 sample 0 0 0 0 0 0
+ sample_dtrackn sample_dtrackp sample_dsample sample_dhold sample_ftrackn sample_ftrackp sample_fref sample_fhold
+ sample_jn0 sample_jn1 sample_jn2 sample_jn3 sample_jn4 sample_jn5 sample_jp0 sample_jp1 sample_jp2 sample_jp3 sample_jp4 sample_jp5
+ vdd 0 hold_driver
xjoin0 0 0 join0 0 0 0 0 0
+ join0_dtrackn join0_dtrackp join0_dsample join0_dhold join0_ftrackn join0_ftrackp join0_fref join0_fhold
+ join0_jn0 join0_jn1 join0_jn2 join0_jn3 join0_jn4 join0_jn5 join0_jp0 join0_jp1 join0_jp2 join0_jp3 join0_jp4 join0_jp5
+ vdd 0 hold_driver
xjoin1 0 0 0 join1 0 0 0 0
+ join1_dtrackn join1_dtrackp join1_dsample join1_dhold join1_ftrackn join1_ftrackp join1_fref join1_fhold
+ join1_jn0 join1_jn1 join1_jn2 join1_jn3 join1_jn4 join1_jn5 join1_jp0 join1_jp1 join1_jp2 join1_jp3 join1_jp4 join1_jp5
+ vdd 0 hold_driver
vtrack track 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)
vsample sample 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)
vjoin0 join0 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)
vjoin1 join1 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)

* vx_short, and its copy on the hold nodes
xshort short_vxp short_vxn short vdd 0 vx_short
vshort short 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)
rshort short_vxp short_vxn 1k
vbias short_vxn 0 0.75

* clock_gate enable, with the clock low as it is whenever en moves
xgate 0 comp_en gate_gclk gate_cclk vdd 0 clock_gate
vcomp_en comp_en 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)

.control
tran 5p 50n
foreach input up dn sh track sample join0 join1 short comp_en
  meas tran q_rise integ i(v$input) from=9.9n to=29.9n
  meas tran q_fall integ i(v$input) from=29.9n to=49.9n
  let c_rise = -q_rise / 1.8 * 1e15
  let c_fall = q_fall / 1.8 * 1e15
  echo "$input rise $&c_rise fF fall $&c_fall fF"
end
.endc
.end
