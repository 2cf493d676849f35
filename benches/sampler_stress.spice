* Sampler stress testbench, both inputs ramped 0 to VREF under the real hold units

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

* inputs through the 2 kOhm sources, one level a frame
vinp inpsource 0 pwl(0 0 400n 0 401n 0 2500n 0 2501n 0.1875 3500n 0.1875 3501n 0.375 4500n 0.375 4501n 0.5625 5500n 0.5625 5501n 0.75 6500n 0.75 6501n 0.9375 7500n 0.9375 7501n 1.125 8500n 1.125 8501n 1.3125 9500n 1.3125 9501n 1.5)
vinn innsource 0 pwl(0 0 400n 0 401n 1.5 2500n 1.5 2501n 1.3125 3500n 1.3125 3501n 1.125 4500n 1.125 4501n 0.9375 5500n 0.9375 5501n 0.75 6500n 0.75 6501n 0.5625 7500n 0.5625 7501n 0.375 8500n 0.375 8501n 0.1875 9500n 0.1875 9501n 0)
rinp inpsource inp 2k
rinn innsource inn 2k

* controls as the controller drives them: reset in hold with the ties closed, then each
* frame tracks for 312.5 ns, puts every group's bottoms on ground from the sampling edge
* and releases them at cycles 5, 7, 8, 9 and 11
vtrack track 0 pwl(0 0 1500n 0 1500.2n {vdd} 1812.5n {vdd} 1812.7n 0 2500n 0 2500.2n {vdd} 2812.5n {vdd} 2812.7n 0 3500n 0 3500.2n {vdd} 3812.5n {vdd} 3812.7n 0 4500n 0 4500.2n {vdd} 4812.5n {vdd} 4812.7n 0 5500n 0 5500.2n {vdd} 5812.5n {vdd} 5812.7n 0 6500n 0 6500.2n {vdd} 6812.5n {vdd} 6812.7n 0 7500n 0 7500.2n {vdd} 7812.5n {vdd} 7812.7n 0 8500n 0 8500.2n {vdd} 8812.5n {vdd} 8812.7n 0 9500n 0 9500.2n {vdd} 9812.5n {vdd} 9812.7n 0)
vsample sample 0 pwl(0 0 1500n 0 1500.2n {vdd} 1812.5n {vdd} 1812.7n 0 2500n 0 2500.2n {vdd} 2812.5n {vdd} 2812.7n 0 3500n 0 3500.2n {vdd} 3812.5n {vdd} 3812.7n 0 4500n 0 4500.2n {vdd} 4812.5n {vdd} 4812.7n 0 5500n 0 5500.2n {vdd} 5812.5n {vdd} 5812.7n 0 6500n 0 6500.2n {vdd} 6812.5n {vdd} 6812.7n 0 7500n 0 7500.2n {vdd} 7812.5n {vdd} 7812.7n 0 8500n 0 8500.2n {vdd} 8812.5n {vdd} 8812.7n 0 9500n 0 9500.2n {vdd} 9812.5n {vdd} 9812.7n 0)
vshort hold_short 0 pwl(0 0 200n {vdd} 1812.5n {vdd} 1812.7n 0 2500n 0 2500.2n {vdd} 2812.5n {vdd} 2812.7n 0 3500n 0 3500.2n {vdd} 3812.5n {vdd} 3812.7n 0 4500n 0 4500.2n {vdd} 4812.5n {vdd} 4812.7n 0 5500n 0 5500.2n {vdd} 5812.5n {vdd} 5812.7n 0 6500n 0 6500.2n {vdd} 6812.5n {vdd} 6812.7n 0 7500n 0 7500.2n {vdd} 7812.5n {vdd} 7812.7n 0 8500n 0 8500.2n {vdd} 8812.5n {vdd} 8812.7n 0 9500n 0 9500.2n {vdd} 9812.5n {vdd} 9812.7n 0 10500n 0 10500.2n {vdd})
vjoin0 join0 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2000n {vdd} 2000.2n 0 2812.5n 0 2812.7n {vdd} 3000n {vdd} 3000.2n 0 3812.5n 0 3812.7n {vdd} 4000n {vdd} 4000.2n 0 4812.5n 0 4812.7n {vdd} 5000n {vdd} 5000.2n 0 5812.5n 0 5812.7n {vdd} 6000n {vdd} 6000.2n 0 6812.5n 0 6812.7n {vdd} 7000n {vdd} 7000.2n 0 7812.5n 0 7812.7n {vdd} 8000n {vdd} 8000.2n 0 8812.5n 0 8812.7n {vdd} 9000n {vdd} 9000.2n 0 9812.5n 0 9812.7n {vdd} 10000n {vdd} 10000.2n 0)
vjoin1 join1 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2125n {vdd} 2125.2n 0 2812.5n 0 2812.7n {vdd} 3125n {vdd} 3125.2n 0 3812.5n 0 3812.7n {vdd} 4125n {vdd} 4125.2n 0 4812.5n 0 4812.7n {vdd} 5125n {vdd} 5125.2n 0 5812.5n 0 5812.7n {vdd} 6125n {vdd} 6125.2n 0 6812.5n 0 6812.7n {vdd} 7125n {vdd} 7125.2n 0 7812.5n 0 7812.7n {vdd} 8125n {vdd} 8125.2n 0 8812.5n 0 8812.7n {vdd} 9125n {vdd} 9125.2n 0 9812.5n 0 9812.7n {vdd} 10125n {vdd} 10125.2n 0)
vjoin2 join2 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2187.5n {vdd} 2187.7n 0 2812.5n 0 2812.7n {vdd} 3187.5n {vdd} 3187.7n 0 3812.5n 0 3812.7n {vdd} 4187.5n {vdd} 4187.7n 0 4812.5n 0 4812.7n {vdd} 5187.5n {vdd} 5187.7n 0 5812.5n 0 5812.7n {vdd} 6187.5n {vdd} 6187.7n 0 6812.5n 0 6812.7n {vdd} 7187.5n {vdd} 7187.7n 0 7812.5n 0 7812.7n {vdd} 8187.5n {vdd} 8187.7n 0 8812.5n 0 8812.7n {vdd} 9187.5n {vdd} 9187.7n 0 9812.5n 0 9812.7n {vdd} 10187.5n {vdd} 10187.7n 0)
vjoin3 join3 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2250n {vdd} 2250.2n 0 2812.5n 0 2812.7n {vdd} 3250n {vdd} 3250.2n 0 3812.5n 0 3812.7n {vdd} 4250n {vdd} 4250.2n 0 4812.5n 0 4812.7n {vdd} 5250n {vdd} 5250.2n 0 5812.5n 0 5812.7n {vdd} 6250n {vdd} 6250.2n 0 6812.5n 0 6812.7n {vdd} 7250n {vdd} 7250.2n 0 7812.5n 0 7812.7n {vdd} 8250n {vdd} 8250.2n 0 8812.5n 0 8812.7n {vdd} 9250n {vdd} 9250.2n 0 9812.5n 0 9812.7n {vdd} 10250n {vdd} 10250.2n 0)
vjoin4 join4 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2375n {vdd} 2375.2n 0 2812.5n 0 2812.7n {vdd} 3375n {vdd} 3375.2n 0 3812.5n 0 3812.7n {vdd} 4375n {vdd} 4375.2n 0 4812.5n 0 4812.7n {vdd} 5375n {vdd} 5375.2n 0 5812.5n 0 5812.7n {vdd} 6375n {vdd} 6375.2n 0 6812.5n 0 6812.7n {vdd} 7375n {vdd} 7375.2n 0 7812.5n 0 7812.7n {vdd} 8375n {vdd} 8375.2n 0 8812.5n 0 8812.7n {vdd} 9375n {vdd} 9375.2n 0 9812.5n 0 9812.7n {vdd} 10375n {vdd} 10375.2n 0)
vjoin5 join5 0 pwl(0 0 1812.5n 0 1812.7n {vdd} 2500n {vdd} 2500.2n 0 2812.5n 0 2812.7n {vdd} 3500n {vdd} 3500.2n 0 3812.5n 0 3812.7n {vdd} 4500n {vdd} 4500.2n 0 4812.5n 0 4812.7n {vdd} 5500n {vdd} 5500.2n 0 5812.5n 0 5812.7n {vdd} 6500n {vdd} 6500.2n 0 6812.5n 0 6812.7n {vdd} 7500n {vdd} 7500.2n 0 7812.5n 0 7812.7n {vdd} 8500n {vdd} 8500.2n 0 8812.5n 0 8812.7n {vdd} 9500n {vdd} 9500.2n 0 9812.5n 0 9812.7n {vdd} 10500n {vdd} 10500.2n 0)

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

.options method=gear reltol=1e-4
.save v(bn0) v(bn1) v(bn10) v(bn11) v(bn12) v(bn13) v(bn14) v(bn15) v(bn16) v(bn17) v(bn18) v(bn19)
+ v(bn2) v(bn20) v(bn21) v(bn22) v(bn23) v(bn24) v(bn25) v(bn26) v(bn27) v(bn3) v(bn4) v(bn5) v(bn6)
+ v(bn7) v(bn8) v(bn9) v(bp0) v(bp1) v(bp10) v(bp11) v(bp12) v(bp13) v(bp14) v(bp15) v(bp16) v(bp17)
+ v(bp18) v(bp19) v(bp2) v(bp20) v(bp21) v(bp22) v(bp23) v(bp24) v(bp25) v(bp26) v(bp27) v(bp3)
+ v(bp4) v(bp5) v(bp6) v(bp7) v(bp8) v(bp9) v(busn) v(busp) v(dsample) v(dtrackn) v(dtrackp)
+ v(flipn) v(flipp) v(fref) v(ftrackn) v(ftrackp) v(gnd0) v(gnd1) v(gnd2) v(gnd3) v(gnd4) v(gnd5)
+ v(gndb0) v(gndb1) v(gndb2) v(gndb3) v(gndb4) v(gndb5) v(hn0) v(hn1) v(hn10) v(hn11) v(hn12)
+ v(hn13) v(hn14) v(hn15) v(hn16) v(hn17) v(hn18) v(hn19) v(hn2) v(hn20) v(hn21) v(hn22) v(hn23)
+ v(hn24) v(hn25) v(hn26) v(hn27) v(hn3) v(hn4) v(hn5) v(hn6) v(hn7) v(hn8) v(hn9) v(hold)
+ v(hold_short) v(hp0) v(hp1) v(hp10) v(hp11) v(hp12) v(hp13) v(hp14) v(hp15) v(hp16) v(hp17)
+ v(hp18) v(hp19) v(hp2) v(hp20) v(hp21) v(hp22) v(hp23) v(hp24) v(hp25) v(hp26) v(hp27) v(hp3)
+ v(hp4) v(hp5) v(hp6) v(hp7) v(hp8) v(hp9) v(inn) v(inp) v(join0) v(join1) v(join2) v(join3)
+ v(join4) v(join5) v(joinn) v(joinp) v(sample) v(tien) v(tien_hold) v(tiep) v(tiep_hold) v(track)
+ v(vdd) v(vhn) v(vhp) v(vref) v(xcomparator.dn) v(xcomparator.dp) v(xcomparator.tail)
+ v(xdriver.dsense1) v(xdriver.dtrackoff) v(xdriver.enable) v(xdriver.enable_s1)
+ v(xdriver.enable_s2) v(xdriver.fsense1) v(xdriver.ftrackoff) v(xdriver.gnd0_s1) v(xdriver.gnd1_s1)
+ v(xdriver.gnd2_s1) v(xdriver.gnd3_s1) v(xdriver.gnd4_s1) v(xdriver.gnd5_s1) v(xdriver.holddone_s1)
+ v(xdriver.holddoneb) v(xdriver.holdset_s1) v(xdriver.holdset_s2) v(xdriver.holdsetb) v(xdriver.hs)
+ v(xdriver.hsb) v(xdriver.join_s1) v(xdriver.joinen) v(xdriver.joinen_s1) v(xdriver.refon)
+ v(xdriver.rel0) v(xdriver.rel0_s1) v(xdriver.rel1) v(xdriver.rel1_s1) v(xdriver.rel2)
+ v(xdriver.rel2_s1) v(xdriver.rel3) v(xdriver.rel3_s1) v(xdriver.rel4) v(xdriver.rel4_s1)
+ v(xdriver.rel5) v(xdriver.rel5_s1) v(xdriver.sample_s1) v(xdriver.sampleb) v(xdriver.tien_s1)
+ v(xdriver.trackb) v(xdriver.trackgo_s1) v(xdriver.trackgob) v(xsamplen.base) v(xsamplen.boost)
+ v(xsamplen.d1) v(xsamplen.d2) v(xsamplen.d3) v(xsamplen.d4) v(xsamplen.gate) v(xsamplen.trackb)
+ v(xsamplep.base) v(xsamplep.boost) v(xsamplep.d1) v(xsamplep.d2) v(xsamplep.d3) v(xsamplep.d4)
+ v(xsamplep.gate) v(xsamplep.trackb)

.control
tran 0.1n 10500n 0 0.5n
define larger(x, y) (x + y + abs(x - y))/2

* device list, found on the source path as the includes are
let count = 0
foreach directory $sourcepath
  if count = 0
    let count = `cat $directory/benches/sampler_stress_devices.txt 2> /dev/null | grep -c -v '^#'`
    set listing = $directory/benches/sampler_stress_devices.txt
  end
end
if count = 0
  echo error: benches/sampler_stress_devices.txt not found
  quit 1
end

* worst terminal pair of each device, gate to bulk included
let ground = 0*time
let row = 0
let front_end = 0
let thick = 0
let limit_row = 1.98
let limit_front_end = 1.98
let limit_thick = 5.5
let line = 1
while line <= count
  set device = ( `grep -v '^#' $listing | head -n $&line | tail -n 1` )
  set group = $device[1]
  set drain = $device[4]
  set gate = $device[5]
  set source = $device[6]
  set bulk = $device[7]
  let worst = vecmax(abs(v($drain) - v($gate)))
  let worst = larger(worst, vecmax(abs(v($drain) - v($source))))
  let worst = larger(worst, vecmax(abs(v($drain) - v($bulk))))
  let worst = larger(worst, vecmax(abs(v($gate) - v($source))))
  let worst = larger(worst, vecmax(abs(v($gate) - v($bulk))))
  let worst = larger(worst, vecmax(abs(v($source) - v($bulk))))
  let limit = limit_$group
  if worst > limit
    echo over $&limit V: $device[2] $&worst
  end
  let $group = larger($group, worst)
  let line = line + 1
end

* lowest bus level once the supply is up
let settled = time ge 1.5e-06
let busmin = vecmin(v(busp)*settled + 5*(1 - settled))
let busnmin = vecmin(v(busn)*settled + 5*(1 - settled))
if busnmin < busmin
  let busmin = busnmin
end

echo stress_max_v = $&row
echo stress_front_end_max_v = $&front_end
echo stress_max_5v_v = $&thick
echo bus_min_v = $&busmin
.endc

.end
