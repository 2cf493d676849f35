* Sampler stress testbench, input ramp with track toggling

.param vdd=1.8 vref=1.5
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/sampler.spice

vsupply vdd 0 {vdd}

* input ramp through the 2 kOhm source
vin source 0 pwl(0 0 8u {vref})
rin source in 2k

* 1 us frame, 344 ns track
vtrack track 0 pulse({vdd} 0 344n 0.3n 0.3n 655.4n 1000n)

xsampler in bus track vdd 0 sampler

* load, the 14 direct unit capacitors on the bus
xload0 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload1 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload2 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload3 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload4 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload5 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload6 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload7 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload8 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload9 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload10 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload11 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload12 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xload13 bus 0 sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3

.save v(xsampler.base) v(xsampler.boost) v(xsampler.d1) v(xsampler.d2) v(xsampler.d3) v(xsampler.d4) v(xsampler.gate) v(track) v(xsampler.trackb) v(bus) v(vdd) v(in) i(vsupply)

.control
tran 0.2n 8u 0 1n
define larger(x, y) (x + y + abs(x - y))/2

* 1.8 V devices
let stress = 0
let stress = larger(stress, vecmax(abs(v(track) - 0)))
let stress = larger(stress, vecmax(abs(v(xsampler.d1) - v(track))))
let stress = larger(stress, vecmax(abs(v(xsampler.d1) - 0)))
let stress = larger(stress, vecmax(abs(v(track) - v(vdd))))
let stress = larger(stress, vecmax(abs(v(xsampler.d1) - v(vdd))))
let stress = larger(stress, vecmax(abs(v(xsampler.d1) - v(xsampler.d2))))
let stress = larger(stress, vecmax(abs(v(xsampler.d2) - 0)))
let stress = larger(stress, vecmax(abs(v(xsampler.d2) - v(vdd))))
let stress = larger(stress, vecmax(abs(v(xsampler.d2) - v(xsampler.d3))))
let stress = larger(stress, vecmax(abs(v(xsampler.d3) - 0)))
let stress = larger(stress, vecmax(abs(v(xsampler.d3) - v(vdd))))
let stress = larger(stress, vecmax(abs(v(xsampler.d3) - v(xsampler.d4))))
let stress = larger(stress, vecmax(abs(v(xsampler.d4) - 0)))
let stress = larger(stress, vecmax(abs(v(xsampler.d4) - v(vdd))))
let stress = larger(stress, vecmax(abs(v(xsampler.d4) - v(xsampler.trackb))))
let stress = larger(stress, vecmax(abs(v(xsampler.trackb) - 0)))
let stress = larger(stress, vecmax(abs(v(xsampler.trackb) - v(vdd))))
let stress = larger(stress, vecmax(abs(v(xsampler.base) - v(xsampler.trackb))))
let stress = larger(stress, vecmax(abs(v(xsampler.base) - 0)))

* 5 V devices
let stress5 = 0
let stress5 = larger(stress5, vecmax(abs(v(xsampler.boost) - v(xsampler.gate))))
let stress5 = larger(stress5, vecmax(abs(v(xsampler.gate) - v(vdd))))
let stress5 = larger(stress5, vecmax(abs(v(xsampler.boost) - v(vdd))))
let stress5 = larger(stress5, vecmax(abs(v(xsampler.trackb) - 0)))
let stress5 = larger(stress5, vecmax(abs(v(xsampler.gate) - v(xsampler.trackb))))
let stress5 = larger(stress5, vecmax(abs(v(xsampler.gate) - 0)))
let stress5 = larger(stress5, vecmax(abs(v(xsampler.boost) - v(xsampler.trackb))))
let stress5 = larger(stress5, vecmax(abs(v(xsampler.gate) - v(in))))
let stress5 = larger(stress5, vecmax(abs(v(xsampler.base) - v(xsampler.gate))))
let stress5 = larger(stress5, vecmax(abs(v(xsampler.base) - v(in))))
let stress5 = larger(stress5, vecmax(abs(v(in) - 0)))
let stress5 = larger(stress5, vecmax(abs(v(xsampler.base) - 0)))
let stress5 = larger(stress5, vecmax(abs(v(xsampler.gate) - v(bus))))
let stress5 = larger(stress5, vecmax(abs(v(bus) - v(in))))
let stress5 = larger(stress5, vecmax(abs(v(bus) - 0)))

* supply power over the last four frames
meas tran supplycharge integ i(vsupply) from=4u to=8u
meas tran supplyvolts find v(vdd) at=8u
let power = -supplycharge*supplyvolts/4u*1e6

echo stress_max_v = $&stress
echo stress_max_5v_v = $&stress5
echo sampler_power_uw = $&power
.endc

.end
