DAC array Vx parasitic and unit capacitance, extracted array
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/dac_switch.spice
.include spice/vx_short.spice
.include spice/comparator.spice
.include spice/dac_array.spice
.param slot=10n
.option reltol=1e-4 abstol=1e-15 method=gear

vdd vdd 0 {vdd}
vref vref 0 {vref}

* array with its 28 switches a side, every switch open as for a unit left out of a share
xarray tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 vxp vxn 0 dac_array
vgupb gupb 0 {vdd}
vgdn gdn 0 0
vgsh gsh 0 0
vgshb gshb 0 {vdd}
xsp0 tp0 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp1 tp1 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp2 tp2 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp3 tp3 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp4 tp4 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp5 tp5 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp6 tp6 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp7 tp7 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp8 tp8 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp9 tp9 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp10 tp10 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp11 tp11 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp12 tp12 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp13 tp13 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp14 tp14 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp15 tp15 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp16 tp16 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp17 tp17 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp18 tp18 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp19 tp19 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp20 tp20 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp21 tp21 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp22 tp22 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp23 tp23 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp24 tp24 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp25 tp25 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp26 tp26 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsp27 tp27 vxp vref vdd 0 gupb gdn gsh gshb dac_switch
xsn0 tn0 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn1 tn1 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn2 tn2 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn3 tn3 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn4 tn4 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn5 tn5 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn6 tn6 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn7 tn7 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn8 tn8 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn9 tn9 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn10 tn10 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn11 tn11 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn12 tn12 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn13 tn13 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn14 tn14 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn15 tn15 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn16 tn16 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn17 tn17 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn18 tn18 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn19 tn19 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn20 tn20 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn21 tn21 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn22 tn22 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn23 tn23 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn24 tn24 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn25 tn25 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn26 tn26 vxn vref vdd 0 gupb gdn gsh gshb dac_switch
xsn27 tn27 vxn vref vdd 0 gupb gdn gsh gshb dac_switch

* Vx short open, comparator in reset with the held pair at mid-scale
ven en 0 0
xshort vxp vxn en vdd 0 vx_short
vclk clk 0 0
vhold hold 0 {vref/2}
xcomparator hold hold vxp vxn clk outp outn vdd 0 comparator

* Each side is stepped by 50 mV at three levels across the range, the other side held
* at its mirror level, and the charge taken over 19 ns, about the time a share has.
vsxp vxp 0 pwl(0 0.35 20n 0.35 20.5n 0.4 60n 0.4 60.5n 0.725 80n 0.725 80.5n 0.775 120n 0.775 120.5n 1.1 140n 1.1 140.5n 1.15)
vsxn vxn 0 pwl(0 1.15 40n 1.15 40.5n 1.1 60n 1.1 60.5n 0.775 100n 0.775 100.5n 0.725 120n 0.725 120.5n 0.4 160n 0.4 160.5n 0.35)

* a second copy of the array, each top stepped by 0.1 V in its own slot, all other ports held
xunits ctp0 ctp1 ctp2 ctp3 ctp4 ctp5 ctp6 ctp7 ctp8 ctp9 ctp10 ctp11 ctp12 ctp13 ctp14 ctp15 ctp16 ctp17 ctp18 ctp19 ctp20 ctp21 ctp22 ctp23 ctp24 ctp25 ctp26 ctp27 ctn0 ctn1 ctn2 ctn3 ctn4 ctn5 ctn6 ctn7 ctn8 ctn9 ctn10 ctn11 ctn12 ctn13 ctn14 ctn15 ctn16 ctn17 ctn18 ctn19 ctn20 ctn21 ctn22 ctn23 ctn24 ctn25 ctn26 ctn27 0 0 0 dac_array
vc_tp0 ctp0 0 pwl(0 0.7 {1*slot} 0.7 {1*slot+0.5n} 0.8)
vc_tp1 ctp1 0 pwl(0 0.7 {2*slot} 0.7 {2*slot+0.5n} 0.8)
vc_tp2 ctp2 0 pwl(0 0.7 {3*slot} 0.7 {3*slot+0.5n} 0.8)
vc_tp3 ctp3 0 pwl(0 0.7 {4*slot} 0.7 {4*slot+0.5n} 0.8)
vc_tp4 ctp4 0 pwl(0 0.7 {5*slot} 0.7 {5*slot+0.5n} 0.8)
vc_tp5 ctp5 0 pwl(0 0.7 {6*slot} 0.7 {6*slot+0.5n} 0.8)
vc_tp6 ctp6 0 pwl(0 0.7 {7*slot} 0.7 {7*slot+0.5n} 0.8)
vc_tp7 ctp7 0 pwl(0 0.7 {8*slot} 0.7 {8*slot+0.5n} 0.8)
vc_tp8 ctp8 0 pwl(0 0.7 {9*slot} 0.7 {9*slot+0.5n} 0.8)
vc_tp9 ctp9 0 pwl(0 0.7 {10*slot} 0.7 {10*slot+0.5n} 0.8)
vc_tp10 ctp10 0 pwl(0 0.7 {11*slot} 0.7 {11*slot+0.5n} 0.8)
vc_tp11 ctp11 0 pwl(0 0.7 {12*slot} 0.7 {12*slot+0.5n} 0.8)
vc_tp12 ctp12 0 pwl(0 0.7 {13*slot} 0.7 {13*slot+0.5n} 0.8)
vc_tp13 ctp13 0 pwl(0 0.7 {14*slot} 0.7 {14*slot+0.5n} 0.8)
vc_tp14 ctp14 0 pwl(0 0.7 {15*slot} 0.7 {15*slot+0.5n} 0.8)
vc_tp15 ctp15 0 pwl(0 0.7 {16*slot} 0.7 {16*slot+0.5n} 0.8)
vc_tp16 ctp16 0 pwl(0 0.7 {17*slot} 0.7 {17*slot+0.5n} 0.8)
vc_tp17 ctp17 0 pwl(0 0.7 {18*slot} 0.7 {18*slot+0.5n} 0.8)
vc_tp18 ctp18 0 pwl(0 0.7 {19*slot} 0.7 {19*slot+0.5n} 0.8)
vc_tp19 ctp19 0 pwl(0 0.7 {20*slot} 0.7 {20*slot+0.5n} 0.8)
vc_tp20 ctp20 0 pwl(0 0.7 {21*slot} 0.7 {21*slot+0.5n} 0.8)
vc_tp21 ctp21 0 pwl(0 0.7 {22*slot} 0.7 {22*slot+0.5n} 0.8)
vc_tp22 ctp22 0 pwl(0 0.7 {23*slot} 0.7 {23*slot+0.5n} 0.8)
vc_tp23 ctp23 0 pwl(0 0.7 {24*slot} 0.7 {24*slot+0.5n} 0.8)
vc_tp24 ctp24 0 pwl(0 0.7 {25*slot} 0.7 {25*slot+0.5n} 0.8)
vc_tp25 ctp25 0 pwl(0 0.7 {26*slot} 0.7 {26*slot+0.5n} 0.8)
vc_tp26 ctp26 0 pwl(0 0.7 {27*slot} 0.7 {27*slot+0.5n} 0.8)
vc_tp27 ctp27 0 pwl(0 0.7 {28*slot} 0.7 {28*slot+0.5n} 0.8)
vc_tn0 ctn0 0 pwl(0 0.7 {29*slot} 0.7 {29*slot+0.5n} 0.8)
vc_tn1 ctn1 0 pwl(0 0.7 {30*slot} 0.7 {30*slot+0.5n} 0.8)
vc_tn2 ctn2 0 pwl(0 0.7 {31*slot} 0.7 {31*slot+0.5n} 0.8)
vc_tn3 ctn3 0 pwl(0 0.7 {32*slot} 0.7 {32*slot+0.5n} 0.8)
vc_tn4 ctn4 0 pwl(0 0.7 {33*slot} 0.7 {33*slot+0.5n} 0.8)
vc_tn5 ctn5 0 pwl(0 0.7 {34*slot} 0.7 {34*slot+0.5n} 0.8)
vc_tn6 ctn6 0 pwl(0 0.7 {35*slot} 0.7 {35*slot+0.5n} 0.8)
vc_tn7 ctn7 0 pwl(0 0.7 {36*slot} 0.7 {36*slot+0.5n} 0.8)
vc_tn8 ctn8 0 pwl(0 0.7 {37*slot} 0.7 {37*slot+0.5n} 0.8)
vc_tn9 ctn9 0 pwl(0 0.7 {38*slot} 0.7 {38*slot+0.5n} 0.8)
vc_tn10 ctn10 0 pwl(0 0.7 {39*slot} 0.7 {39*slot+0.5n} 0.8)
vc_tn11 ctn11 0 pwl(0 0.7 {40*slot} 0.7 {40*slot+0.5n} 0.8)
vc_tn12 ctn12 0 pwl(0 0.7 {41*slot} 0.7 {41*slot+0.5n} 0.8)
vc_tn13 ctn13 0 pwl(0 0.7 {42*slot} 0.7 {42*slot+0.5n} 0.8)
vc_tn14 ctn14 0 pwl(0 0.7 {43*slot} 0.7 {43*slot+0.5n} 0.8)
vc_tn15 ctn15 0 pwl(0 0.7 {44*slot} 0.7 {44*slot+0.5n} 0.8)
vc_tn16 ctn16 0 pwl(0 0.7 {45*slot} 0.7 {45*slot+0.5n} 0.8)
vc_tn17 ctn17 0 pwl(0 0.7 {46*slot} 0.7 {46*slot+0.5n} 0.8)
vc_tn18 ctn18 0 pwl(0 0.7 {47*slot} 0.7 {47*slot+0.5n} 0.8)
vc_tn19 ctn19 0 pwl(0 0.7 {48*slot} 0.7 {48*slot+0.5n} 0.8)
vc_tn20 ctn20 0 pwl(0 0.7 {49*slot} 0.7 {49*slot+0.5n} 0.8)
vc_tn21 ctn21 0 pwl(0 0.7 {50*slot} 0.7 {50*slot+0.5n} 0.8)
vc_tn22 ctn22 0 pwl(0 0.7 {51*slot} 0.7 {51*slot+0.5n} 0.8)
vc_tn23 ctn23 0 pwl(0 0.7 {52*slot} 0.7 {52*slot+0.5n} 0.8)
vc_tn24 ctn24 0 pwl(0 0.7 {53*slot} 0.7 {53*slot+0.5n} 0.8)
vc_tn25 ctn25 0 pwl(0 0.7 {54*slot} 0.7 {54*slot+0.5n} 0.8)
vc_tn26 ctn26 0 pwl(0 0.7 {55*slot} 0.7 {55*slot+0.5n} 0.8)
vc_tn27 ctn27 0 pwl(0 0.7 {56*slot} 0.7 {56*slot+0.5n} 0.8)

* known answer for the charge method
vcheck ccheck 0 pwl(0 0.7 10n 0.7 10.5n 0.8)
ccheck ccheck 0 500f

.save i(vsxp) i(vsxn) i(vcheck) i(vc_tp0) i(vc_tp1) i(vc_tp2) i(vc_tp3) i(vc_tp4) i(vc_tp5) i(vc_tp6) i(vc_tp7) i(vc_tp8) i(vc_tp9) i(vc_tp10) i(vc_tp11) i(vc_tp12) i(vc_tp13) i(vc_tp14) i(vc_tp15) i(vc_tp16) i(vc_tp17) i(vc_tp18) i(vc_tp19) i(vc_tp20) i(vc_tp21) i(vc_tp22) i(vc_tp23) i(vc_tp24) i(vc_tp25) i(vc_tp26) i(vc_tp27) i(vc_tn0) i(vc_tn1) i(vc_tn2) i(vc_tn3) i(vc_tn4) i(vc_tn5) i(vc_tn6) i(vc_tn7) i(vc_tn8) i(vc_tn9) i(vc_tn10) i(vc_tn11) i(vc_tn12) i(vc_tn13) i(vc_tn14) i(vc_tn15) i(vc_tn16) i(vc_tn17) i(vc_tn18) i(vc_tn19) i(vc_tn20) i(vc_tn21) i(vc_tn22) i(vc_tn23) i(vc_tn24) i(vc_tn25) i(vc_tn26) i(vc_tn27)

.control
set num_threads=1
* tran runs here rather than from a .tran card, which batch mode would repeat
tran 0.05n 580n

meas tran q_check integ i(vcheck) from=9.5n to=19.5n
let check_ff = -q_check / 0.1 / 1f

let cp = vector(6)
compose starts values 20e-9 40e-9 80e-9 100e-9 140e-9 160e-9
let k = 0
foreach source vsxp vsxn vsxp vsxn vsxp vsxn
  let from = starts[k] - 0.5n
  let to = starts[k] + 19n
  meas tran q integ i($source) from=$&from to=$&to
  let cp[k] = abs(q) / 0.05
  let k = k + 1
end
let cp_ff = vecmax(cp) / 1f

let cu = vector(56)
let k = 0
foreach unit tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27
  let from = (k + 1) * 10n - 0.5n
  let to = (k + 2) * 10n - 0.5n
  meas tran q integ i(vc_$unit) from=$&from to=$&to
  let cu[k] = abs(q) / 0.1
  let unit_ff = cu[k] / 1f
  echo "cu_$unit = $&unit_ff"
  let k = k + 1
end
let cu_ff = vecmin(cu) / 1f
let cu_max_ff = vecmax(cu) / 1f
let cp_cu = cp_ff / cu_ff
let cu_spread_pct = (cu_max_ff - cu_ff) / cu_ff * 100

print cp / 1f
echo "check_ff = $&check_ff"
echo "cp_ff = $&cp_ff"
echo "cu_ff = $&cu_ff"
echo "cu_max_ff = $&cu_max_ff"
echo "cp_cu = $&cp_cu"
echo "cu_spread_pct = $&cu_spread_pct"
.endc

.end
