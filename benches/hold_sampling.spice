* Hold sampling testbench, both sides with samplers and hold arrays

.param vdd=1.8 vref=1.5
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sampler.spice
.include spice/hold_switch_direct.spice
.include spice/hold_switch_flipped.spice
.include spice/hold_array.spice

* supplies
vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* inputs through the 2 kOhm source
* Every test frame follows one far from it, so each track phase starts from a full-scale step.
vinp inpsource 0 pwl(0n 0.0176 200n 0.0176 201n 1.4766 1200n 1.4766 1201n 0.0176 2200n 0.0176 2201n 0.7 3200n 0.7 3201n 0.0176 4200n 0.0176 4201n 1.5 5200n 1.5 5201n 0.0176 6200n 0.0176 6201n 1.0 7200n 1.0 7201n 1.4766 8200n 1.4766 8201n 0.75)
vinn innsource 0 pwl(0n 1.4824 200n 1.4824 201n 0.0234 1200n 0.0234 1201n 1.4824 2200n 1.4824 2201n 0.0 3200n 0.0 3201n 1.4824 4200n 1.4824 4201n 0.25 5200n 0.25 5201n 1.4824 6200n 1.4824 6201n 0.2 7200n 0.2 7201n 0.0234 8200n 0.0234 8201n 0.75)
rinp inpsource inp 2k
rinn innsource inn 2k

* controls, 1 us frame
* The run opens in hold so the bootstrap capacitors are charged before the first track phase.
vtrack track 0 pulse(0 {vdd} 200n 0.3n 0.3n 343.7n 1000n)
vsample sample 0 pulse(0 {vdd} 200n 0.3n 0.3n 343.7n 1000n)
vjoina joina 0 pulse(0 {vdd} 544n 0.3n 0.3n 124.7n 1000n)
vjoinb joinb 0 pulse(0 {vdd} 544n 0.3n 0.3n 187.2n 1000n)
vjoinc joinc 0 pulse(0 {vdd} 544n 0.3n 0.3n 249.7n 1000n)
vjoind joind 0 pulse(0 {vdd} 544n 0.3n 0.3n 312.2n 1000n)
vjoine joine 0 pulse(0 {vdd} 544n 0.3n 0.3n 374.7n 1000n)
vjoinf joinf 0 pulse(0 {vdd} 544n 0.3n 0.3n 655.7n 1000n)

* samplers
xsamplep inp busp track vdd 0 sampler
xsamplen inn busn track vdd 0 sampler

* P side hold switches
xdp0 hp0 bp0 vhp busp vdd 0 track sample joina hold_switch_direct
xdp1 hp1 bp1 vhp busp vdd 0 track sample joina hold_switch_direct
xdp2 hp2 bp2 vhp busp vdd 0 track sample joina hold_switch_direct
xdp3 hp3 bp3 vhp busp vdd 0 track sample joina hold_switch_direct
xdp4 hp4 bp4 vhp busp vdd 0 track sample joina hold_switch_direct
xdp5 hp5 bp5 vhp busp vdd 0 track sample joina hold_switch_direct
xdp6 hp6 bp6 vhp busp vdd 0 track sample joina hold_switch_direct
xdp7 hp7 bp7 vhp busp vdd 0 track sample joinb hold_switch_direct
xdp8 hp8 bp8 vhp busp vdd 0 track sample joinb hold_switch_direct
xdp9 hp9 bp9 vhp busp vdd 0 track sample joinc hold_switch_direct
xdp10 hp10 bp10 vhp busp vdd 0 track sample joinc hold_switch_direct
xdp11 hp11 bp11 vhp busp vdd 0 track sample joind hold_switch_direct
xdp12 hp12 bp12 vhp busp vdd 0 track sample joine hold_switch_direct
xdp13 hp13 bp13 vhp busp vdd 0 track sample joinf hold_switch_direct
xfp14 hp14 bp14 vhp inn vref vdd 0 track sample joina hold_switch_flipped
xfp15 hp15 bp15 vhp inn vref vdd 0 track sample joina hold_switch_flipped
xfp16 hp16 bp16 vhp inn vref vdd 0 track sample joina hold_switch_flipped
xfp17 hp17 bp17 vhp inn vref vdd 0 track sample joina hold_switch_flipped
xfp18 hp18 bp18 vhp inn vref vdd 0 track sample joina hold_switch_flipped
xfp19 hp19 bp19 vhp inn vref vdd 0 track sample joina hold_switch_flipped
xfp20 hp20 bp20 vhp inn vref vdd 0 track sample joina hold_switch_flipped
xfp21 hp21 bp21 vhp inn vref vdd 0 track sample joinb hold_switch_flipped
xfp22 hp22 bp22 vhp inn vref vdd 0 track sample joinb hold_switch_flipped
xfp23 hp23 bp23 vhp inn vref vdd 0 track sample joinc hold_switch_flipped
xfp24 hp24 bp24 vhp inn vref vdd 0 track sample joinc hold_switch_flipped
xfp25 hp25 bp25 vhp inn vref vdd 0 track sample joind hold_switch_flipped
xfp26 hp26 bp26 vhp inn vref vdd 0 track sample joine hold_switch_flipped
xfp27 hp27 bp27 vhp inn vref vdd 0 track sample joinf hold_switch_flipped

* N side hold switches
xdn0 hn0 bn0 vhn busn vdd 0 track sample joina hold_switch_direct
xdn1 hn1 bn1 vhn busn vdd 0 track sample joina hold_switch_direct
xdn2 hn2 bn2 vhn busn vdd 0 track sample joina hold_switch_direct
xdn3 hn3 bn3 vhn busn vdd 0 track sample joina hold_switch_direct
xdn4 hn4 bn4 vhn busn vdd 0 track sample joina hold_switch_direct
xdn5 hn5 bn5 vhn busn vdd 0 track sample joina hold_switch_direct
xdn6 hn6 bn6 vhn busn vdd 0 track sample joina hold_switch_direct
xdn7 hn7 bn7 vhn busn vdd 0 track sample joinb hold_switch_direct
xdn8 hn8 bn8 vhn busn vdd 0 track sample joinb hold_switch_direct
xdn9 hn9 bn9 vhn busn vdd 0 track sample joinc hold_switch_direct
xdn10 hn10 bn10 vhn busn vdd 0 track sample joinc hold_switch_direct
xdn11 hn11 bn11 vhn busn vdd 0 track sample joind hold_switch_direct
xdn12 hn12 bn12 vhn busn vdd 0 track sample joine hold_switch_direct
xdn13 hn13 bn13 vhn busn vdd 0 track sample joinf hold_switch_direct
xfn14 hn14 bn14 vhn inp vref vdd 0 track sample joina hold_switch_flipped
xfn15 hn15 bn15 vhn inp vref vdd 0 track sample joina hold_switch_flipped
xfn16 hn16 bn16 vhn inp vref vdd 0 track sample joina hold_switch_flipped
xfn17 hn17 bn17 vhn inp vref vdd 0 track sample joina hold_switch_flipped
xfn18 hn18 bn18 vhn inp vref vdd 0 track sample joina hold_switch_flipped
xfn19 hn19 bn19 vhn inp vref vdd 0 track sample joina hold_switch_flipped
xfn20 hn20 bn20 vhn inp vref vdd 0 track sample joina hold_switch_flipped
xfn21 hn21 bn21 vhn inp vref vdd 0 track sample joinb hold_switch_flipped
xfn22 hn22 bn22 vhn inp vref vdd 0 track sample joinb hold_switch_flipped
xfn23 hn23 bn23 vhn inp vref vdd 0 track sample joinc hold_switch_flipped
xfn24 hn24 bn24 vhn inp vref vdd 0 track sample joinc hold_switch_flipped
xfn25 hn25 bn25 vhn inp vref vdd 0 track sample joind hold_switch_flipped
xfn26 hn26 bn26 vhn inp vref vdd 0 track sample joine hold_switch_flipped
xfn27 hn27 bn27 vhn inp vref vdd 0 track sample joinf hold_switch_flipped

* hold arrays
xarray hp0 hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10 hp11 hp12 hp13 hp14 hp15 hp16 hp17 hp18 hp19
+ hp20 hp21 hp22 hp23 hp24 hp25 hp26 hp27 hn0 hn1 hn2 hn3 hn4 hn5 hn6 hn7 hn8 hn9 hn10 hn11 hn12
+ hn13 hn14 hn15 hn16 hn17 hn18 hn19 hn20 hn21 hn22 hn23 hn24 hn25 hn26 hn27 bp0 bp1 bp2 bp3 bp4 bp5
+ bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 bp24 bp25
+ bp26 bp27 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18
+ bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26 bn27 vhp vhn 0 hold_array

* comparator inputs
cloadp vhp 0 20f
cloadn vhn 0 20f

* hold node short, on while tracking
xshortbn shortb track 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshortbp shortb track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshortin shortn shortb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshortip shortn shortb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshortn vhp shortn vhn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshortp vhp shortb vhn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.save v(vref) v(vhp) v(vhn) v(hp0) v(bp0) v(hp14) v(bp14) v(hn0) v(bn0) v(hn14) v(bn14)

.control
tran 0.2n 9200n 0 1n

* test frames
compose inplist values 1.4766 0.0176 0.7 0.0176 1.5 0.0176 1.0 1.4766 0.75
compose innlist values 0.0234 1.4824 0.0 1.4824 0.25 1.4824 0.2 0.0234 0.75
define larger(x, y) (x + y + abs(x - y))/2
let lsb = 0.01172
let worsthold = 0
let worsttrack = 0
let worstside = 0
let worstsettle = 0
let worstcm = 0
let sumx = 0
let sumy = 0
let sumxx = 0
let sumxy = 0
let k = 0
while k < 9
  let tstart = 200n + k*1u
  let tsample = tstart + 343.9n
  let tjoin = tstart + 369n
  let theld = tstart + 468n
  let tlast = tstart + 995n
  let vinp = inplist[k]
  let vinn = innlist[k]
  let ideal = vinp - vinn
  meas tran vrefnow find v(vref) at=$&tsample
  let halfref = vrefnow/2

  * track settling at the sampling instant
  meas tran mtp0 find v(hp0) at=$&tsample
  meas tran mbp0 find v(bp0) at=$&tsample
  meas tran mtp14 find v(hp14) at=$&tsample
  meas tran mbp14 find v(bp14) at=$&tsample
  meas tran mtn0 find v(hn0) at=$&tsample
  meas tran mbn0 find v(bn0) at=$&tsample
  meas tran mtn14 find v(hn14) at=$&tsample
  meas tran mbn14 find v(bn14) at=$&tsample
  let errp0 = mtp0 - mbp0 - vinp
  let errp14 = mtp14 - mbp14 - (vrefnow - vinn)
  let errn0 = mtn0 - mbn0 - vinn
  let errn14 = mtn14 - mbn14 - (vrefnow - vinp)
  let trackdiff = abs((errp0 + errp14 - errn0 - errn14)/2)/lsb
  let side = larger(larger(abs(errp0), abs(errp14)), larger(abs(errn0), abs(errn14)))*1000

  * held value after the join and after the last release
  meas tran mhpj find v(vhp) at=$&tjoin
  meas tran mhnj find v(vhn) at=$&tjoin
  meas tran mhph find v(vhp) at=$&theld
  meas tran mhnh find v(vhn) at=$&theld
  meas tran mhpl find v(vhp) at=$&tlast
  meas tran mhnl find v(vhn) at=$&tlast
  let errheld = (mhph - mhnh - ideal)/lsb
  let errlast = (mhpl - mhnl - ideal)/lsb
  let settle = abs(mhpj - mhnj - mhph + mhnh)/lsb
  let cmheld = ((mhph + mhnh)/2 - halfref)*1000
  let cmlast = ((mhpl + mhnl)/2 - halfref)*1000
  echo frame $&k inp $&vinp inn $&vinn : held_error_lsb $&errheld last_error_lsb $&errlast cm_error_mv $&cmheld $&cmlast join_settle_lsb $&settle track_lsb $&trackdiff track_side_mv $&side

  let sumx = sumx + ideal
  let sumy = sumy + (mhph - mhnh)
  let sumxx = sumxx + ideal*ideal
  let sumxy = sumxy + ideal*(mhph - mhnh)

  let worsthold = larger(worsthold, larger(abs(errheld), abs(errlast)))
  let worsttrack = larger(worsttrack, trackdiff)
  let worstside = larger(worstside, side)
  let worstsettle = larger(worstsettle, settle)
  let worstcm = larger(worstcm, larger(abs(cmheld), abs(cmlast)))
  let k = k + 1
end

* gain and offset of the held difference, and what is left after them
let frames = k
let gain = (frames*sumxy - sumx*sumy)/(frames*sumxx - sumx*sumx)
let offset = (sumy - gain*sumx)/frames
let worstresidual = 0
let k = 0
while k < frames
  let tstart = 200n + k*1u
  let theld = tstart + 468n
  let tlast = tstart + 995n
  let ideal = inplist[k] - innlist[k]
  meas tran mrph find v(vhp) at=$&theld
  meas tran mrnh find v(vhn) at=$&theld
  meas tran mrpl find v(vhp) at=$&tlast
  meas tran mrnl find v(vhn) at=$&tlast
  let residheld = abs(mrph - mrnh - gain*ideal - offset)/lsb
  let residlast = abs(mrpl - mrnl - gain*ideal - offset)/lsb
  let worstresidual = larger(worstresidual, larger(residheld, residlast))
  let k = k + 1
end
let gainerror = (gain - 1)*100
let offsetlsb = offset/lsb

echo hold_error_lsb = $&worsthold
echo hold_cm_error_mv = $&worstcm
echo join_settle_lsb = $&worstsettle
echo track_error_lsb = $&worsttrack
echo track_error_side_mv = $&worstside
echo hold_gain_error_pct = $&gainerror
echo hold_offset_lsb = $&offsetlsb
echo hold_residual_lsb = $&worstresidual
.endc

.end
