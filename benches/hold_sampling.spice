* Hold sampling testbench, both sides with samplers, hold units and the hold ties

* VDD and VREF come from the corner, so the deck sets no .param of its own.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sampler.spice
.include spice/hold_driver.spice
.include spice/hold_switch_direct.spice
.include spice/hold_switch_flipped.spice
.include spice/hold_tie.spice
.include spice/hold_flip_bus.spice
.include spice/hold_array.spice
.include spice/comparator.spice

* supplies from a ramp, so the bench starts from power-up; the inputs follow once it is up
vsupply vdd 0 pwl(0 0 200n {vdd})
vreference vref 0 pwl(0 0 200n {vref})

* inputs through the 2 kOhm sources; frames 1 and 2 step an input by nearly full scale,
* so their track phases show the settling
* frame 0: code 3, INP 0.02051 V, INN 1.47949 V
* frame 1: code 252, INP 1.47949 V, INN 0.02051 V
* frame 2: code 128, INP 0.00586 V, INN 0 V
* frame 3: code 196, INP 1.00273 V, INN 0.2 V
* frame 4: code 150, INP 0.26367 V, INN 0 V
* frame 5: code 213, INP 1.5 V, INN 0.498047 V
* frame 6: full scale, INP 1.5 V, INN 0 V
vinp inpsource 0 pwl(0 0 400n 0 401n 0.02051 2500n 0.02051 2501n 1.47949 3500n 1.47949 3501n 0.00586 4500n 0.00586 4501n 1.00273 5500n 1.00273 5501n 0.26367 6500n 0.26367 6501n 1.5 7500n 1.5 7501n 1.5)
vinn innsource 0 pwl(0 0 400n 0 401n 1.47949 2500n 1.47949 2501n 0.02051 3500n 0.02051 3501n 0 4500n 0 4501n 0.2 5500n 0.2 5501n 0 6500n 0 6501n 0.498047 7500n 0.498047 7501n 0)
rinp inpsource inp 2k
rinn innsource inn 2k

* Frame 2 keeps every group on ground to the end, as test code 0 does, so its
* hold node has a settled value.
* controls as the controller drives them: reset in hold with the ties closed, then each
* frame tracks for 312.5 ns, puts every group's bottoms on ground from the sampling edge
* and releases them at cycles 5, 7, 8, 9 and 11
vtrack track 0 pwl(0 0 1500n 0 1500.2n {vdd} 1812.5n {vdd} 1812.7n 0 2500n 0 2500.2n {vdd} 2812.5n {vdd} 2812.7n 0 3500n 0 3500.2n {vdd} 3812.5n {vdd} 3812.7n 0 4500n 0 4500.2n {vdd} 4812.5n {vdd} 4812.7n 0 5500n 0 5500.2n {vdd} 5812.5n {vdd} 5812.7n 0 6500n 0 6500.2n {vdd} 6812.5n {vdd} 6812.7n 0 7500n 0 7500.2n {vdd} 7812.5n {vdd} 7812.7n 0)
vsample sample 0 pwl(0 0 1500n 0 1500.2n {vdd} 1812.5n {vdd} 1812.7n 0 2500n 0 2500.2n {vdd} 2812.5n {vdd} 2812.7n 0 3500n 0 3500.2n {vdd} 3812.5n {vdd} 3812.7n 0 4500n 0 4500.2n {vdd} 4812.5n {vdd} 4812.7n 0 5500n 0 5500.2n {vdd} 5812.5n {vdd} 5812.7n 0 6500n 0 6500.2n {vdd} 6812.5n {vdd} 6812.7n 0 7500n 0 7500.2n {vdd} 7812.5n {vdd} 7812.7n 0)
vshort hold_short 0 pwl(0 0 200n {vdd} 1812.5n {vdd} 1812.7n 0 2500n 0 2500.2n {vdd} 2812.5n {vdd} 2812.7n 0 3500n 0 3500.2n {vdd} 3812.5n {vdd} 3812.7n 0 4500n 0 4500.2n {vdd} 4812.5n {vdd} 4812.7n 0 5500n 0 5500.2n {vdd} 5812.5n {vdd} 5812.7n 0 6500n 0 6500.2n {vdd} 6812.5n {vdd} 6812.7n 0 7500n 0 7500.2n {vdd} 7812.5n {vdd} 7812.7n 0 8500n 0 8500.2n {vdd})
vjoin0 join0 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2000n {vdd} 2000.2n 0 2812.5n 0 2812.7n {vdd} 3000n {vdd} 3000.2n 0 3812.5n 0 3812.7n {vdd} 4500n {vdd} 4500.2n 0 4812.5n 0 4812.7n {vdd} 5000n {vdd} 5000.2n 0 5812.5n 0 5812.7n {vdd} 6000n {vdd} 6000.2n 0 6812.5n 0 6812.7n {vdd} 7000n {vdd} 7000.2n 0 7812.5n 0 7812.7n {vdd} 8000n {vdd} 8000.2n 0)
vjoin1 join1 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2125n {vdd} 2125.2n 0 2812.5n 0 2812.7n {vdd} 3125n {vdd} 3125.2n 0 3812.5n 0 3812.7n {vdd} 4500n {vdd} 4500.2n 0 4812.5n 0 4812.7n {vdd} 5125n {vdd} 5125.2n 0 5812.5n 0 5812.7n {vdd} 6125n {vdd} 6125.2n 0 6812.5n 0 6812.7n {vdd} 7125n {vdd} 7125.2n 0 7812.5n 0 7812.7n {vdd} 8125n {vdd} 8125.2n 0)
vjoin2 join2 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2187.5n {vdd} 2187.7n 0 2812.5n 0 2812.7n {vdd} 3187.5n {vdd} 3187.7n 0 3812.5n 0 3812.7n {vdd} 4500n {vdd} 4500.2n 0 4812.5n 0 4812.7n {vdd} 5187.5n {vdd} 5187.7n 0 5812.5n 0 5812.7n {vdd} 6187.5n {vdd} 6187.7n 0 6812.5n 0 6812.7n {vdd} 7187.5n {vdd} 7187.7n 0 7812.5n 0 7812.7n {vdd} 8187.5n {vdd} 8187.7n 0)
vjoin3 join3 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2250n {vdd} 2250.2n 0 2812.5n 0 2812.7n {vdd} 3250n {vdd} 3250.2n 0 3812.5n 0 3812.7n {vdd} 4500n {vdd} 4500.2n 0 4812.5n 0 4812.7n {vdd} 5250n {vdd} 5250.2n 0 5812.5n 0 5812.7n {vdd} 6250n {vdd} 6250.2n 0 6812.5n 0 6812.7n {vdd} 7250n {vdd} 7250.2n 0 7812.5n 0 7812.7n {vdd} 8250n {vdd} 8250.2n 0)
vjoin4 join4 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2375n {vdd} 2375.2n 0 2812.5n 0 2812.7n {vdd} 3375n {vdd} 3375.2n 0 3812.5n 0 3812.7n {vdd} 4500n {vdd} 4500.2n 0 4812.5n 0 4812.7n {vdd} 5375n {vdd} 5375.2n 0 5812.5n 0 5812.7n {vdd} 6375n {vdd} 6375.2n 0 6812.5n 0 6812.7n {vdd} 7375n {vdd} 7375.2n 0 7812.5n 0 7812.7n {vdd} 8375n {vdd} 8375.2n 0)
vjoin5 join5 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2500n {vdd} 2500.2n 0 2812.5n 0 2812.7n {vdd} 3500n {vdd} 3500.2n 0 3812.5n 0 3812.7n {vdd} 4500n {vdd} 4500.2n 0 4812.5n 0 4812.7n {vdd} 5500n {vdd} 5500.2n 0 5812.5n 0 5812.7n {vdd} 6500n {vdd} 6500.2n 0 6812.5n 0 6812.7n {vdd} 7500n {vdd} 7500.2n 0 7812.5n 0 7812.7n {vdd} 8500n {vdd} 8500.2n 0)

* samplers
xsamplep inp busp track vdd 0 sampler
xsamplen inn busn track vdd 0 sampler

* shared hold driver
xdriver track sample hold_short join0 join1 join2 join3 join4 join5 dtrackn dtrackp dsample ftrackn ftrackp fref hold gnd0 gnd1 gnd2 gnd3 gnd4 gnd5 gndb0 gndb1 gndb2 gndb3 gndb4 gndb5 joinn joinp tien tiep vdd 0 hold_driver

* each side's flipped bottoms reach the other input through one switch
xflipbusp inn flipp ftrackn ftrackp hold vdd 0 hold_flip_bus
xflipbusn inp flipn ftrackn ftrackp hold vdd 0 hold_flip_bus

* P side hold units, 0 to 13 direct, 14 to 27 flipped
xdp0 hp0 bp0 vhp busp vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdp1 hp1 bp1 vhp busp vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdp2 hp2 bp2 vhp busp vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdp3 hp3 bp3 vhp busp vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdp4 hp4 bp4 vhp busp vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdp5 hp5 bp5 vhp busp vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdp6 hp6 bp6 vhp busp vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdp7 hp7 bp7 vhp busp vdd 0 dtrackn dtrackp dsample gnd1 gndb1 joinn joinp hold_switch_direct
xdp8 hp8 bp8 vhp busp vdd 0 dtrackn dtrackp dsample gnd1 gndb1 joinn joinp hold_switch_direct
xdp9 hp9 bp9 vhp busp vdd 0 dtrackn dtrackp dsample gnd2 gndb2 joinn joinp hold_switch_direct
xdp10 hp10 bp10 vhp busp vdd 0 dtrackn dtrackp dsample gnd2 gndb2 joinn joinp hold_switch_direct
xdp11 hp11 bp11 vhp busp vdd 0 dtrackn dtrackp dsample gnd3 gndb3 joinn joinp hold_switch_direct
xdp12 hp12 bp12 vhp busp vdd 0 dtrackn dtrackp dsample gnd4 gndb4 joinn joinp hold_switch_direct
xdp13 hp13 bp13 vhp busp vdd 0 dtrackn dtrackp dsample gnd5 gndb5 joinn joinp hold_switch_direct
xfp14 hp14 bp14 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfp15 hp15 bp15 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfp16 hp16 bp16 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfp17 hp17 bp17 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfp18 hp18 bp18 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfp19 hp19 bp19 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfp20 hp20 bp20 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfp21 hp21 bp21 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd1 gndb1 joinn joinp hold_switch_flipped
xfp22 hp22 bp22 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd1 gndb1 joinn joinp hold_switch_flipped
xfp23 hp23 bp23 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd2 gndb2 joinn joinp hold_switch_flipped
xfp24 hp24 bp24 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd2 gndb2 joinn joinp hold_switch_flipped
xfp25 hp25 bp25 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd3 gndb3 joinn joinp hold_switch_flipped
xfp26 hp26 bp26 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd4 gndb4 joinn joinp hold_switch_flipped
xfp27 hp27 bp27 vhp flipp vref vdd 0 ftrackn ftrackp fref gnd5 gndb5 joinn joinp hold_switch_flipped

* N side hold units, 0 to 13 direct, 14 to 27 flipped
xdn0 hn0 bn0 vhn busn vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdn1 hn1 bn1 vhn busn vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdn2 hn2 bn2 vhn busn vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdn3 hn3 bn3 vhn busn vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdn4 hn4 bn4 vhn busn vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdn5 hn5 bn5 vhn busn vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdn6 hn6 bn6 vhn busn vdd 0 dtrackn dtrackp dsample gnd0 gndb0 joinn joinp hold_switch_direct
xdn7 hn7 bn7 vhn busn vdd 0 dtrackn dtrackp dsample gnd1 gndb1 joinn joinp hold_switch_direct
xdn8 hn8 bn8 vhn busn vdd 0 dtrackn dtrackp dsample gnd1 gndb1 joinn joinp hold_switch_direct
xdn9 hn9 bn9 vhn busn vdd 0 dtrackn dtrackp dsample gnd2 gndb2 joinn joinp hold_switch_direct
xdn10 hn10 bn10 vhn busn vdd 0 dtrackn dtrackp dsample gnd2 gndb2 joinn joinp hold_switch_direct
xdn11 hn11 bn11 vhn busn vdd 0 dtrackn dtrackp dsample gnd3 gndb3 joinn joinp hold_switch_direct
xdn12 hn12 bn12 vhn busn vdd 0 dtrackn dtrackp dsample gnd4 gndb4 joinn joinp hold_switch_direct
xdn13 hn13 bn13 vhn busn vdd 0 dtrackn dtrackp dsample gnd5 gndb5 joinn joinp hold_switch_direct
xfn14 hn14 bn14 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfn15 hn15 bn15 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfn16 hn16 bn16 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfn17 hn17 bn17 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfn18 hn18 bn18 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfn19 hn19 bn19 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfn20 hn20 bn20 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd0 gndb0 joinn joinp hold_switch_flipped
xfn21 hn21 bn21 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd1 gndb1 joinn joinp hold_switch_flipped
xfn22 hn22 bn22 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd1 gndb1 joinn joinp hold_switch_flipped
xfn23 hn23 bn23 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd2 gndb2 joinn joinp hold_switch_flipped
xfn24 hn24 bn24 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd2 gndb2 joinn joinp hold_switch_flipped
xfn25 hn25 bn25 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd3 gndb3 joinn joinp hold_switch_flipped
xfn26 hn26 bn26 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd4 gndb4 joinn joinp hold_switch_flipped
xfn27 hn27 bn27 vhn flipn vref vdd 0 ftrackn ftrackp fref gnd5 gndb5 joinn joinp hold_switch_flipped

* hold arrays
xarray hp0 hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10 hp11 hp12 hp13 hp14 hp15 hp16 hp17 hp18 hp19
+ hp20 hp21 hp22 hp23 hp24 hp25 hp26 hp27 hn0 hn1 hn2 hn3 hn4 hn5 hn6 hn7 hn8 hn9 hn10 hn11 hn12
+ hn13 hn14 hn15 hn16 hn17 hn18 hn19 hn20 hn21 hn22 hn23 hn24 hn25 hn26 hn27 bp0 bp1 bp2 bp3 bp4 bp5
+ bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18 bp19 bp20 bp21 bp22 bp23 bp24 bp25
+ bp26 bp27 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18
+ bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26 bn27 vhp vhn 0 hold_array

* hold ties, each hold node to its own bus; the meters read their leakage
vtiemeterp vhp tiep_hold 0
xtiep tiep_hold busp tien tiep vdd 0 hold_tie
vtiemetern vhn tien_hold 0
xtien tien_hold busn tien tiep vdd 0 hold_tie

* comparator input in reset, Vx pair at the first level
vclock clock 0 0
vvx vx 0 {vref/2}
xcomparator vhp vhn vx vx clock outp outn vdd 0 comparator

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.save v(vdd) v(vref) v(vhp) v(vhn) v(busp) v(busn) i(vtiemeterp) i(vtiemetern) v(dsample) v(fref) v(dtrackn) v(dtrackp) v(ftrackn) v(ftrackp) v(hold) v(gnd0) v(gnd5) v(joinn) v(joinp) v(tien) v(tiep) v(hp0) v(bp0) v(hp14) v(bp14) v(hn0) v(bn0) v(hn14) v(bn14)

.control
tran 0.2n 8500n 0 1n

define larger(x, y) (x + y + abs(x - y))/2
define smaller(x, y) (x + y - abs(x - y))/2
let lsb = 0.0117188
compose inplist values 0.02051 1.47949 0.00586 1.00273 0.26367 1.5 1.5
compose innlist values 1.47949 0.02051 0 0.2 0 0.498047 0
* decision instants d7 to d0 from the sampling edge
compose dlist values 1.24e-07 2.49e-07 3.74e-07 4.365e-07 4.99e-07 5.615e-07 6.24e-07 6.865e-07
let worsthold = 0
let worstlast = 0
let worsttrack = 0
let worstcm = 0
let worstheldcm = 0
let worstdrift = 0
compose heldfull values 0 0 0 0 0 0 0 0
let sumx = 0
let sumy = 0
let sumxx = 0
let sumxy = 0

let k = 0
while k < 7
  let tstart = 1.5e-06 + k*1e-06
  let tsampling = tstart + 3.125e-07
  let tsample = tstart + 3.1245e-07
  let tdecision = tstart + 4.065e-07
  let tlast = tstart + 9.95e-07
  let vinp = inplist[k]
  let vinn = innlist[k]
  let ideal = vinp - vinn

  * each kind of unit against its ideal charge at the sampling instant
  meas tran vrefnow find v(vref) at=$&tsample
  meas tran mtp0 find v(hp0) at=$&tsample
  meas tran mbp0 find v(bp0) at=$&tsample
  meas tran mtp14 find v(hp14) at=$&tsample
  meas tran mbp14 find v(bp14) at=$&tsample
  meas tran mtn0 find v(hn0) at=$&tsample
  meas tran mbn0 find v(bn0) at=$&tsample
  meas tran mtn14 find v(hn14) at=$&tsample
  meas tran mbn14 find v(bn14) at=$&tsample
  let errp = (mtp0 - mbp0 - vinp) + (mtp14 - mbp14 - vrefnow + vinn)
  let errn = (mtn0 - mbn0 - vinn) + (mtn14 - mbn14 - vrefnow + vinp)
  let trackerror = abs(errp - errn)/2/lsb

  * held difference 94 ns after the join and at the end of the frame
  meas tran hpd find v(vhp) at=$&tdecision
  meas tran hnd find v(vhn) at=$&tdecision
  meas tran hpl find v(vhp) at=$&tlast
  meas tran hnl find v(vhn) at=$&tlast
  let held = (hpd - hnd - ideal)/lsb
  let last = (hpl - hnl - ideal)/lsb
  let cm = ((hpd + hnd)/2 - vrefnow/2)*1000
  echo frame $&k inp $&vinp inn $&vinn : hold_error_lsb $&held end_error_lsb $&last cm_mv $&cm track_lsb $&trackerror
  let worsthold = larger(worsthold, abs(held))
  let worstlast = larger(worstlast, abs(last))
  let worsttrack = larger(worsttrack, trackerror)
  let worstcm = larger(worstcm, abs(cm))
  let sumx = sumx + ideal
  let sumy = sumy + hpd - hnd
  let sumxx = sumxx + ideal*ideal
  let sumxy = sumxy + ideal*(hpd - hnd)

  * held difference and common mode at each decision instant, d7 first
  let j = 0
  while j < 8
    let tread = tsampling + dlist[j]
    meas tran dp find v(vhp) at=$&tread
    meas tran dn find v(vhn) at=$&tread
    let diffmv = (dp - dn)*1000
    let cmmv = ((dp + dn)/2 - vrefnow/2)*1000
    let bit = 7 - j
    echo frame $&k d$&bit : held_difference_mv $&diffmv held_cm_mv $&cmmv
    if j = 0
      let diff7 = dp - dn
    end
    if k = 6
      let worstdrift = larger(worstdrift, abs(dp - dn - diff7)/lsb)
      let heldfull[j] = dp - dn
    end
    if k = 4 | k = 5
      let worstheldcm = larger(worstheldcm, 2*abs(cmmv/1000)/lsb)
    end
    let j = j + 1
  end
  let k = k + 1
end

* gain and offset of the held difference, and what is left after them
let gain = (7*sumxy - sumx*sumy)/(7*sumxx - sumx*sumx)
let offset = (sumy - gain*sumx)/7
let gainerror = (gain - 1)*100
let offsetlsb = offset/lsb
let worstresidual = 0
let k = 0
while k < 7
  let tdecision = 1.9065e-06 + k*1e-06
  let ideal = inplist[k] - innlist[k]
  meas tran rpd find v(vhp) at=$&tdecision
  meas tran rnd find v(vhn) at=$&tdecision
  let worstresidual = larger(worstresidual, abs(rpd - rnd - gain*ideal - offset)/lsb)
  let k = k + 1
end

* break-before-make at the sampling edge of frame 1, each line timed where it crosses half
* the supply: bottoms, then VREF switches and ties, then track gates, then bottom lines,
* then joins
let tedge = 2.8124e-06
meas tran vddnow find v(vdd) at=2.5e-06
let half = vddnow/2
meas tran tsample when v(dsample)=$&half fall=1 td=$&tedge
meas tran tref when v(fref)=$&half rise=1 td=$&tedge
meas tran ttien when v(tien)=$&half fall=1 td=$&tedge
meas tran ttiep when v(tiep)=$&half rise=1 td=$&tedge
meas tran tdtn when v(dtrackn)=$&half fall=1 td=$&tedge
meas tran tftn when v(ftrackn)=$&half fall=1 td=$&tedge
meas tran tdtp when v(dtrackp)=$&half rise=1 td=$&tedge
meas tran tftp when v(ftrackp)=$&half rise=1 td=$&tedge
meas tran tg0 when v(gnd0)=$&half rise=1 td=$&tedge
meas tran tg5 when v(gnd5)=$&half rise=1 td=$&tedge
meas tran thold when v(hold)=$&half rise=1 td=$&tedge
meas tran tjn when v(joinn)=$&half rise=1 td=$&tedge
meas tran tjp when v(joinp)=$&half fall=1 td=$&tedge
let margin = tref - tsample
let opened = larger(tref, larger(ttien, ttiep))
let margin = smaller(margin, smaller(tdtn, tftn) - opened)
let grounded = larger(tg0, larger(tg5, thold))
let margin = smaller(margin, smaller(smaller(tg0, tg5), thold) - larger(tdtp, tftp))
let margin = smaller(margin, smaller(tjn, tjp) - grounded)
let samplemargin = margin*1e9
let tiedelay = (larger(ttien, ttiep) - tsample)*1e9

* the start of tracking after frame 2, whose groups all stayed on ground: joins and
* bottom lines open before any sample, VREF or track switch closes, joins before the ties,
* and each VREF switch before its track gate
let tedge = 4.4999e-06
meas tran ujn when v(joinn)=$&half fall=1 td=$&tedge
meas tran ujp when v(joinp)=$&half rise=1 td=$&tedge
meas tran ug0 when v(gnd0)=$&half fall=1 td=$&tedge
meas tran ug5 when v(gnd5)=$&half fall=1 td=$&tedge
meas tran uhold when v(hold)=$&half fall=1 td=$&tedge
meas tran usample when v(dsample)=$&half rise=1 td=$&tedge
meas tran uref when v(fref)=$&half fall=1 td=$&tedge
meas tran utien when v(tien)=$&half rise=1 td=$&tedge
meas tran utiep when v(tiep)=$&half fall=1 td=$&tedge
meas tran udtn when v(dtrackn)=$&half rise=1 td=$&tedge
meas tran uftn when v(ftrackn)=$&half rise=1 td=$&tedge
meas tran udtp when v(dtrackp)=$&half fall=1 td=$&tedge
meas tran uftp when v(ftrackp)=$&half fall=1 td=$&tedge
let opened = larger(larger(ujn, ujp), larger(larger(ug0, ug5), uhold))
let margin = smaller(usample, uref) - opened
* a tie faces only the bare hold node once the join gates are open
let margin = smaller(margin, smaller(utien, utiep) - larger(ujn, ujp))
let margin = smaller(margin, smaller(smaller(udtn, uftn), smaller(udtp, uftp)) - opened)
let margin = smaller(margin, smaller(uftn, uftp) - uref)
let trackmargin = margin*1e9

* hold node 94 ns after the join against its settled value
let tstart = 3.5e-06
let tdecision = tstart + 4.065e-07
let tsettled = tstart + 9.95e-07
meas tran spd find v(vhp) at=$&tdecision
meas tran snd find v(vhn) at=$&tdecision
meas tran sps find v(vhp) at=$&tsettled
meas tran sns find v(vhn) at=$&tsettled
let decisionsettle = abs(spd - snd - sps + sns)/lsb

* tie leakage after the last release, the larger half: with the full-scale levels (the row),
* and for code 150 with INN at 0 V, where the N side's tie has 0.62 V across it
let k = 0
while k < 7
  let tstart = 1.5e-06 + k*1e-06
  let tfrom = tstart + 8.9e-07
  let tto = tstart + 9.95e-07
  meas tran leakp avg i(vtiemeterp) from=$&tfrom to=$&tto
  meas tran leakn avg i(vtiemetern) from=$&tfrom to=$&tto
  let leakna = larger(abs(leakp), abs(leakn))*1e9
  if k = 6
    let leakagena = leakna
  end
  if k = 4
    let leakage150na = leakna
  end
  let k = k + 1
end
let tto = 8.495e-06
meas tran leakvp find v(vhp) at=$&tto
meas tran leakvn find v(vhn) at=$&tto

* lowest bus level once the supply is up
let settled = time ge 1.5e-06
let busmin = vecmin(v(busp)*settled + 5*(1 - settled))
let busnmin = vecmin(v(busn)*settled + 5*(1 - settled))
if busnmin < busmin
  let busmin = busnmin
end

echo hold_error_lsb = $&worsthold
echo hold_end_error_lsb = $&worstlast
echo hold_cm_error_mv = $&worstcm
echo hold_gain_error_pct = $&gainerror
echo hold_offset_lsb = $&offsetlsb
echo hold_residual_lsb = $&worstresidual
echo hold_drift_lsb = $&worstdrift
* the drift frame's held difference at each decision, for the model's hold gain
echo drift_input_v = 1.5
let heldbit = heldfull[0]
echo held_d7_v = $&heldbit
let heldbit = heldfull[1]
echo held_d6_v = $&heldbit
let heldbit = heldfull[2]
echo held_d5_v = $&heldbit
let heldbit = heldfull[3]
echo held_d4_v = $&heldbit
let heldbit = heldfull[4]
echo held_d3_v = $&heldbit
let heldbit = heldfull[5]
echo held_d2_v = $&heldbit
let heldbit = heldfull[6]
echo held_d1_v = $&heldbit
let heldbit = heldfull[7]
echo held_d0_v = $&heldbit
echo held_cm_lsb = $&worstheldcm
echo track_error_lsb = $&worsttrack
echo first_decision_settle_lsb = $&decisionsettle
echo tie_leakage_na = $&leakagena
echo tie_leakage_code150_na = $&leakage150na
echo tie_leakage_vhp_v = $&leakvp
echo tie_leakage_vhn_v = $&leakvn
echo bus_min_v = $&busmin
echo sampling_order_margin_ns = $&samplemargin
echo tie_open_after_bottoms_ns = $&tiedelay
echo tracking_order_margin_ns = $&trackmargin
.endc

.end
