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
xtrack track 0 0 0 0 0 0 0 0
+ track_dtrackn track_dtrackp track_dsample track_ftrackn track_ftrackp track_fref track_hold track_g0 track_g1 track_g2 track_g3 track_g4 track_g5 track_gb0 track_gb1 track_gb2 track_gb3 track_gb4 track_gb5 track_joinn track_joinp track_tien track_tiep
+ vdd 0 hold_driver
xsample 0 sample 0 0 0 0 0 0 0
+ sample_dtrackn sample_dtrackp sample_dsample sample_ftrackn sample_ftrackp sample_fref sample_hold sample_g0 sample_g1 sample_g2 sample_g3 sample_g4 sample_g5 sample_gb0 sample_gb1 sample_gb2 sample_gb3 sample_gb4 sample_gb5 sample_joinn sample_joinp sample_tien sample_tiep
+ vdd 0 hold_driver
xhold_short 0 0 hold_short 0 0 0 0 0 0
+ hold_short_dtrackn hold_short_dtrackp hold_short_dsample hold_short_ftrackn hold_short_ftrackp hold_short_fref hold_short_hold hold_short_g0 hold_short_g1 hold_short_g2 hold_short_g3 hold_short_g4 hold_short_g5 hold_short_gb0 hold_short_gb1 hold_short_gb2 hold_short_gb3 hold_short_gb4 hold_short_gb5 hold_short_joinn hold_short_joinp hold_short_tien hold_short_tiep
+ vdd 0 hold_driver
xjoin0 0 0 0 join0 0 0 0 0 0
+ join0_dtrackn join0_dtrackp join0_dsample join0_ftrackn join0_ftrackp join0_fref join0_hold join0_g0 join0_g1 join0_g2 join0_g3 join0_g4 join0_g5 join0_gb0 join0_gb1 join0_gb2 join0_gb3 join0_gb4 join0_gb5 join0_joinn join0_joinp join0_tien join0_tiep
+ vdd 0 hold_driver
xjoin1 0 0 0 0 join1 0 0 0 0
+ join1_dtrackn join1_dtrackp join1_dsample join1_ftrackn join1_ftrackp join1_fref join1_hold join1_g0 join1_g1 join1_g2 join1_g3 join1_g4 join1_g5 join1_gb0 join1_gb1 join1_gb2 join1_gb3 join1_gb4 join1_gb5 join1_joinn join1_joinp join1_tien join1_tiep
+ vdd 0 hold_driver
vtrack track 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)
vsample sample 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)
vhold_short hold_short 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)
vjoin0 join0 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)
vjoin1 join1 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)

* vx_short on Vx
xshort short_vxp short_vxn short vdd 0 vx_short
vshort short 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)
rshort short_vxp short_vxn 1k
vbias short_vxn 0 0.75

* clock_gate enable, with the clock low as it is whenever en moves
xgate 0 comp_en gate_gclk gate_cclk vdd 0 clock_gate
vcomp_en comp_en 0 pwl(0 0 10n 0 10.2n {supply} 30n {supply} 30.2n 0)

.control
tran 5p 50n
foreach input up dn sh track sample hold_short join0 join1 short comp_en
  meas tran q_rise integ i(v$input) from=9.9n to=29.9n
  meas tran q_fall integ i(v$input) from=29.9n to=49.9n
  let c_rise = -q_rise / 1.8 * 1e15
  let c_fall = q_fall / 1.8 * 1e15
  echo "$input rise $&c_rise fF fall $&c_fall fF"
end
.endc
.end
