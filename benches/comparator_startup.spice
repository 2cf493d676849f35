Comparator bias start-up from a supply ramp
* The tail reference charges its bypass capacitor from a fraction of a uA, so the bias needs
* about a microsecond after VDD is up. RST_N must stay asserted until it has settled.
vdd vdd 0 pwl(0 0 10n 0 110n {vdd})
vin in 0 {vref/2}
vclk clk 0 0
xcomparator in in in in clk outp outn vdd 0 comparator

.save v(xcomparator.vbias)
.control
tran 1n 6u
meas tran vbias_final find v(xcomparator.vbias) at=6u
let settled = vbias_final * 0.99
meas tran settle when v(xcomparator.vbias)=$&settled rise=1
* from the end of the supply ramp
let bias_settle_us = (settle - 110n) * 1e6
print vbias_final bias_settle_us
.endc
.end
