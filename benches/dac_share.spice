DAC share path, 56 units, Vx short and averaging levels
.param vdd=1.8 vref=1.5

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/dac_switch.spice
.include spice/dac_array.spice
.include spice/vx_short.spice

.option reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

* supplies, reference through its 10 ohm source impedance
vdd vdd 0 {vdd}
vref vref 0 {vref}
rref vref vref_dac 10

* array and comparator inputs
xarray tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 vxp vxn 0 dac_array
ccmp_p vxp 0 10f
ccmp_n vxn 0 10f

* Vx short, closed for cycle 1 only
ven en_src 0 pwl(0 0 64.5n 0 64.8n {vdd} 127n {vdd} 127.3n 0)
ren en_src en 100
xshort vxp vxn en vdd 0 vx_short

* Units start from a previous frame that left every top at VREF/2.
.ic v(tp0)={vref/2} v(tp1)={vref/2} v(tp2)={vref/2} v(tp3)={vref/2} v(tp4)={vref/2} v(tp5)={vref/2} v(tp6)={vref/2} v(tp7)={vref/2} v(tp8)={vref/2} v(tp9)={vref/2} v(tp10)={vref/2} v(tp11)={vref/2} v(tp12)={vref/2} v(tp13)={vref/2} v(tp14)={vref/2} v(tp15)={vref/2} v(tp16)={vref/2} v(tp17)={vref/2} v(tp18)={vref/2} v(tp19)={vref/2} v(tp20)={vref/2} v(tp21)={vref/2} v(tp22)={vref/2} v(tp23)={vref/2} v(tp24)={vref/2} v(tp25)={vref/2} v(tp26)={vref/2} v(tp27)={vref/2}
+ v(tn0)={vref/2} v(tn1)={vref/2} v(tn2)={vref/2} v(tn3)={vref/2} v(tn4)={vref/2} v(tn5)={vref/2} v(tn6)={vref/2} v(tn7)={vref/2} v(tn8)={vref/2} v(tn9)={vref/2} v(tn10)={vref/2} v(tn11)={vref/2} v(tn12)={vref/2} v(tn13)={vref/2} v(tn14)={vref/2} v(tn15)={vref/2} v(tn16)={vref/2} v(tn17)={vref/2} v(tn18)={vref/2} v(tn19)={vref/2} v(tn20)={vref/2} v(tn21)={vref/2} v(tn22)={vref/2} v(tn23)={vref/2} v(tn24)={vref/2} v(tn25)={vref/2} v(tn26)={vref/2} v(tn27)={vref/2}

* controls, one source per unit group, 100 ohm controller output
* The path decides up, down, up, down, up, down, up, so vxp walks through
* 3/4, 5/8, 11/16, 21/32, 43/64, 85/128 and 171/256 of VREF. Units 0-6 are
* recharged to VREF for bit 6, and later shares reuse stored units.
vu06 u06_src 0 pwl(0 0 2n 0 2.3n {vdd} 64.5n {vdd} 64.8n 0 189.5n 0 189.8n {vdd} 220.75n {vdd} 221.05n 0)
ru06 u06_src u06 100
vu727 u727_src 0 pwl(0 0 2n 0 2.3n {vdd} 64.5n {vdd} 64.8n 0)
ru727 u727_src u727 100
vs0 s0_src 0 pwl(0 0 64.5n 0 64.8n {vdd} 189.5n {vdd} 189.8n 0 220.75n 0 221.05n {vdd} 252n {vdd} 252.3n 0 345.75n 0 346.05n {vdd} 377n {vdd} 377.3n 0 470.75n 0 471.05n {vdd} 502n {vdd} 502.3n 0)
rs0 s0_src s0 100
vs12 s12_src 0 pwl(0 0 64.5n 0 64.8n {vdd} 189.5n {vdd} 189.8n 0 220.75n 0 221.05n {vdd} 252n {vdd} 252.3n 0 345.75n 0 346.05n {vdd} 377n {vdd} 377.3n 0)
rs12 s12_src s12 100
vs36 s36_src 0 pwl(0 0 64.5n 0 64.8n {vdd} 189.5n {vdd} 189.8n 0 220.75n 0 221.05n {vdd} 252n {vdd} 252.3n 0)
rs36 s36_src s36 100
vs7 s7_src 0 pwl(0 0 64.5n 0 64.8n {vdd})
rs7 s7_src s7 100
vs8 s8_src 0 pwl(0 0 64.5n 0 64.8n {vdd} 502n {vdd} 502.3n 0 595.75n 0 596.05n {vdd})
rs8 s8_src s8 100
vs9 s9_src 0 pwl(0 0 64.5n 0 64.8n {vdd} 377n {vdd} 377.3n 0 470.75n 0 471.05n {vdd} 502n {vdd} 502.3n 0)
rs9 s9_src s9 100
vs10 s10_src 0 pwl(0 0 64.5n 0 64.8n {vdd} 314.5n {vdd} 314.8n 0 408.25n 0 408.55n {vdd} 439.5n {vdd} 439.8n 0 533.25n 0 533.55n {vdd} 564.5n {vdd} 564.8n 0)
rs10 s10_src s10 100
vs11 s11_src 0 pwl(0 0 64.5n 0 64.8n {vdd} 314.5n {vdd} 314.8n 0 408.25n 0 408.55n {vdd} 439.5n {vdd} 439.8n 0)
rs11 s11_src s11 100
vs1213 s1213_src 0 pwl(0 0 64.5n 0 64.8n {vdd} 252n {vdd} 252.3n 0)
rs1213 s1213_src s1213 100
vs1418 s1418_src 0 pwl(0 0 64.5n 0 64.8n {vdd} 189.5n {vdd} 189.8n 0 283.25n 0 283.55n {vdd} 314.5n {vdd} 314.8n 0)
rs1418 s1418_src s1418 100
vs1927 s1927_src 0 pwl(0 0 64.5n 0 64.8n {vdd} 189.5n {vdd} 189.8n 0)
rs1927 s1927_src s1927 100
vdn dn_src 0 0
rdn dn_src dn 100

* P units
xp0 tp0 vxp vref_dac vdd 0 u06 dn s0 dac_switch
xp1 tp1 vxp vref_dac vdd 0 u06 dn s12 dac_switch
xp2 tp2 vxp vref_dac vdd 0 u06 dn s12 dac_switch
xp3 tp3 vxp vref_dac vdd 0 u06 dn s36 dac_switch
xp4 tp4 vxp vref_dac vdd 0 u06 dn s36 dac_switch
xp5 tp5 vxp vref_dac vdd 0 u06 dn s36 dac_switch
xp6 tp6 vxp vref_dac vdd 0 u06 dn s36 dac_switch
xp7 tp7 vxp vref_dac vdd 0 u727 dn s7 dac_switch
xp8 tp8 vxp vref_dac vdd 0 u727 dn s8 dac_switch
xp9 tp9 vxp vref_dac vdd 0 u727 dn s9 dac_switch
xp10 tp10 vxp vref_dac vdd 0 u727 dn s10 dac_switch
xp11 tp11 vxp vref_dac vdd 0 u727 dn s11 dac_switch
xp12 tp12 vxp vref_dac vdd 0 u727 dn s1213 dac_switch
xp13 tp13 vxp vref_dac vdd 0 u727 dn s1213 dac_switch
xp14 tp14 vxp vref_dac vdd 0 u727 dn s1418 dac_switch
xp15 tp15 vxp vref_dac vdd 0 u727 dn s1418 dac_switch
xp16 tp16 vxp vref_dac vdd 0 u727 dn s1418 dac_switch
xp17 tp17 vxp vref_dac vdd 0 u727 dn s1418 dac_switch
xp18 tp18 vxp vref_dac vdd 0 u727 dn s1418 dac_switch
xp19 tp19 vxp vref_dac vdd 0 u727 dn s1927 dac_switch
xp20 tp20 vxp vref_dac vdd 0 u727 dn s1927 dac_switch
xp21 tp21 vxp vref_dac vdd 0 u727 dn s1927 dac_switch
xp22 tp22 vxp vref_dac vdd 0 u727 dn s1927 dac_switch
xp23 tp23 vxp vref_dac vdd 0 u727 dn s1927 dac_switch
xp24 tp24 vxp vref_dac vdd 0 u727 dn s1927 dac_switch
xp25 tp25 vxp vref_dac vdd 0 u727 dn s1927 dac_switch
xp26 tp26 vxp vref_dac vdd 0 u727 dn s1927 dac_switch
xp27 tp27 vxp vref_dac vdd 0 u727 dn s1927 dac_switch

* N units, up and dn exchanged
xn0 tn0 vxn vref_dac vdd 0 dn u06 s0 dac_switch
xn1 tn1 vxn vref_dac vdd 0 dn u06 s12 dac_switch
xn2 tn2 vxn vref_dac vdd 0 dn u06 s12 dac_switch
xn3 tn3 vxn vref_dac vdd 0 dn u06 s36 dac_switch
xn4 tn4 vxn vref_dac vdd 0 dn u06 s36 dac_switch
xn5 tn5 vxn vref_dac vdd 0 dn u06 s36 dac_switch
xn6 tn6 vxn vref_dac vdd 0 dn u06 s36 dac_switch
xn7 tn7 vxn vref_dac vdd 0 dn u727 s7 dac_switch
xn8 tn8 vxn vref_dac vdd 0 dn u727 s8 dac_switch
xn9 tn9 vxn vref_dac vdd 0 dn u727 s9 dac_switch
xn10 tn10 vxn vref_dac vdd 0 dn u727 s10 dac_switch
xn11 tn11 vxn vref_dac vdd 0 dn u727 s11 dac_switch
xn12 tn12 vxn vref_dac vdd 0 dn u727 s1213 dac_switch
xn13 tn13 vxn vref_dac vdd 0 dn u727 s1213 dac_switch
xn14 tn14 vxn vref_dac vdd 0 dn u727 s1418 dac_switch
xn15 tn15 vxn vref_dac vdd 0 dn u727 s1418 dac_switch
xn16 tn16 vxn vref_dac vdd 0 dn u727 s1418 dac_switch
xn17 tn17 vxn vref_dac vdd 0 dn u727 s1418 dac_switch
xn18 tn18 vxn vref_dac vdd 0 dn u727 s1418 dac_switch
xn19 tn19 vxn vref_dac vdd 0 dn u727 s1927 dac_switch
xn20 tn20 vxn vref_dac vdd 0 dn u727 s1927 dac_switch
xn21 tn21 vxn vref_dac vdd 0 dn u727 s1927 dac_switch
xn22 tn22 vxn vref_dac vdd 0 dn u727 s1927 dac_switch
xn23 tn23 vxn vref_dac vdd 0 dn u727 s1927 dac_switch
xn24 tn24 vxn vref_dac vdd 0 dn u727 s1927 dac_switch
xn25 tn25 vxn vref_dac vdd 0 dn u727 s1927 dac_switch
xn26 tn26 vxn vref_dac vdd 0 dn u727 s1927 dac_switch
xn27 tn27 vxn vref_dac vdd 0 dn u727 s1927 dac_switch

.save v(vxp) v(vxn) v(tp0) v(tp8) v(tp9) v(tp10) v(tp14) v(tn0) v(tn8) v(tn9) v(tn10) v(tn14) i(vdd) i(vref) v(vref) v(vdd)

.control
* tran runs here rather than from a .tran card, which batch mode would repeat
tran 0.1n 927n
meas tran vr find v(vref) at=1n
meas tran vs find v(vdd) at=1n
let lsb = 2*vr/256

* Vx short at the end of cycle 1, first level after the release
meas tran sp find v(vxp) at=126.8n
meas tran sn find v(vxn) at=126.8n
meas tran vp0 find v(vxp) at=189.3n
meas tran vn0 find v(vxn) at=189.3n
let short_settle_lsb = (sp - sn)/lsb
let level0_p_lsb = (vp0 - vr/2)/lsb
let level0_n_lsb = (vn0 - vr/2)/lsb
echo "short_settle_lsb = $&short_settle_lsb"
echo "level0_p_lsb = $&level0_p_lsb"
echo "level0_n_lsb = $&level0_n_lsb"

* bit 6 share, 7 + 7 units
meas tran prev_p6 find v(vxp) at=220.55n
meas tran prev_n6 find v(vxn) at=220.55n
meas tran store_p6 find v(tp0) at=220.55n
meas tran store_n6 find v(tn0) at=220.55n
meas tran s25_p6 find v(vxp) at=245.75n
meas tran s25_n6 find v(vxn) at=245.75n
meas tran lev_p6 find v(vxp) at=251.8n
meas tran lev_n6 find v(vxn) at=251.8n

* bit 5 share, 5 + 5 units
meas tran prev_p5 find v(vxp) at=283.05n
meas tran prev_n5 find v(vxn) at=283.05n
meas tran store_p5 find v(tp14) at=283.05n
meas tran store_n5 find v(tn14) at=283.05n
meas tran s25_p5 find v(vxp) at=308.25n
meas tran s25_n5 find v(vxn) at=308.25n
meas tran lev_p5 find v(vxp) at=314.3n
meas tran lev_n5 find v(vxn) at=314.3n

* bit 4 share, 3 + 3 units
meas tran prev_p4 find v(vxp) at=345.55n
meas tran prev_n4 find v(vxn) at=345.55n
meas tran store_p4 find v(tp0) at=345.55n
meas tran store_n4 find v(tn0) at=345.55n
meas tran s25_p4 find v(vxp) at=370.75n
meas tran s25_n4 find v(vxn) at=370.75n
meas tran lev_p4 find v(vxp) at=376.8n
meas tran lev_n4 find v(vxn) at=376.8n

* bit 3 share, 2 + 2 units
meas tran prev_p3 find v(vxp) at=408.05n
meas tran prev_n3 find v(vxn) at=408.05n
meas tran store_p3 find v(tp10) at=408.05n
meas tran store_n3 find v(tn10) at=408.05n
meas tran s25_p3 find v(vxp) at=433.25n
meas tran s25_n3 find v(vxn) at=433.25n
meas tran lev_p3 find v(vxp) at=439.3n
meas tran lev_n3 find v(vxn) at=439.3n

* bit 2 share, 2 + 2 units
meas tran prev_p2 find v(vxp) at=470.55n
meas tran prev_n2 find v(vxn) at=470.55n
meas tran store_p2 find v(tp9) at=470.55n
meas tran store_n2 find v(tn9) at=470.55n
meas tran s25_p2 find v(vxp) at=495.75n
meas tran s25_n2 find v(vxn) at=495.75n
meas tran lev_p2 find v(vxp) at=501.8n
meas tran lev_n2 find v(vxn) at=501.8n

* bit 1 share, 1 + 1 units
meas tran prev_p1 find v(vxp) at=533.05n
meas tran prev_n1 find v(vxn) at=533.05n
meas tran store_p1 find v(tp10) at=533.05n
meas tran store_n1 find v(tn10) at=533.05n
meas tran s25_p1 find v(vxp) at=558.25n
meas tran s25_n1 find v(vxn) at=558.25n
meas tran lev_p1 find v(vxp) at=564.3n
meas tran lev_n1 find v(vxn) at=564.3n

* bit 0 share, 1 + 1 units
meas tran prev_p0 find v(vxp) at=595.55n
meas tran prev_n0 find v(vxn) at=595.55n
meas tran store_p0 find v(tp8) at=595.55n
meas tran store_n0 find v(tn8) at=595.55n
meas tran s25_p0 find v(vxp) at=620.75n
meas tran s25_n0 find v(vxn) at=620.75n
meas tran lev_p0 find v(vxp) at=626.8n
meas tran lev_n0 find v(vxn) at=626.8n

* Cp from the charge of the bit 6 share, 7 units from VREF (tp0) and 7 from Vx (tp8)
meas tran a_p find v(tp0) at=251.8n
meas tran b_p find v(tp8) at=251.8n
meas tran a_n find v(tn0) at=251.8n
meas tran b_n find v(tn8) at=251.8n
let cp_p = 7*(store_p6 + prev_p6 - a_p - b_p)/(lev_p6 - prev_p6)
let cp_n = 7*(store_n6 + prev_n6 - a_n - b_n)/(lev_n6 - prev_n6)
let cp_cu = (cp_p + cp_n)/2
let cp_ff = cp_cu*482.4
echo "cp_cu = $&cp_cu"
echo "cp_ff = $&cp_ff"

* level errors, differential, in LSB, against Cp = 0 and against the measured Cp,
* at the end of each share and 25 ns after it starts
let ideal = vr*(2*3/4 - 1)
let pred_p = (7*(prev_p6 + store_p6) + cp_cu*prev_p6)/(14 + cp_cu)
let pred_n = (7*(prev_n6 + store_n6) + cp_cu*prev_n6)/(14 + cp_cu)
let bit6_err_ideal_lsb = (lev_p6 - lev_n6 - ideal)/lsb
let bit6_err_cp_lsb = (lev_p6 - lev_n6 - pred_p + pred_n)/lsb
let bit6_settle_lsb = (s25_p6 - s25_n6 - pred_p + pred_n)/lsb
echo "bit6_err_ideal_lsb = $&bit6_err_ideal_lsb"
echo "bit6_err_cp_lsb = $&bit6_err_cp_lsb"
echo "bit6_settle_lsb = $&bit6_settle_lsb"
let ideal = vr*(2*5/8 - 1)
let pred_p = (5*(prev_p5 + store_p5) + cp_cu*prev_p5)/(10 + cp_cu)
let pred_n = (5*(prev_n5 + store_n5) + cp_cu*prev_n5)/(10 + cp_cu)
let bit5_err_ideal_lsb = (lev_p5 - lev_n5 - ideal)/lsb
let bit5_err_cp_lsb = (lev_p5 - lev_n5 - pred_p + pred_n)/lsb
let bit5_settle_lsb = (s25_p5 - s25_n5 - pred_p + pred_n)/lsb
echo "bit5_err_ideal_lsb = $&bit5_err_ideal_lsb"
echo "bit5_err_cp_lsb = $&bit5_err_cp_lsb"
echo "bit5_settle_lsb = $&bit5_settle_lsb"
let ideal = vr*(2*11/16 - 1)
let pred_p = (3*(prev_p4 + store_p4) + cp_cu*prev_p4)/(6 + cp_cu)
let pred_n = (3*(prev_n4 + store_n4) + cp_cu*prev_n4)/(6 + cp_cu)
let bit4_err_ideal_lsb = (lev_p4 - lev_n4 - ideal)/lsb
let bit4_err_cp_lsb = (lev_p4 - lev_n4 - pred_p + pred_n)/lsb
let bit4_settle_lsb = (s25_p4 - s25_n4 - pred_p + pred_n)/lsb
echo "bit4_err_ideal_lsb = $&bit4_err_ideal_lsb"
echo "bit4_err_cp_lsb = $&bit4_err_cp_lsb"
echo "bit4_settle_lsb = $&bit4_settle_lsb"
let ideal = vr*(2*21/32 - 1)
let pred_p = (2*(prev_p3 + store_p3) + cp_cu*prev_p3)/(4 + cp_cu)
let pred_n = (2*(prev_n3 + store_n3) + cp_cu*prev_n3)/(4 + cp_cu)
let bit3_err_ideal_lsb = (lev_p3 - lev_n3 - ideal)/lsb
let bit3_err_cp_lsb = (lev_p3 - lev_n3 - pred_p + pred_n)/lsb
let bit3_settle_lsb = (s25_p3 - s25_n3 - pred_p + pred_n)/lsb
echo "bit3_err_ideal_lsb = $&bit3_err_ideal_lsb"
echo "bit3_err_cp_lsb = $&bit3_err_cp_lsb"
echo "bit3_settle_lsb = $&bit3_settle_lsb"
let ideal = vr*(2*43/64 - 1)
let pred_p = (2*(prev_p2 + store_p2) + cp_cu*prev_p2)/(4 + cp_cu)
let pred_n = (2*(prev_n2 + store_n2) + cp_cu*prev_n2)/(4 + cp_cu)
let bit2_err_ideal_lsb = (lev_p2 - lev_n2 - ideal)/lsb
let bit2_err_cp_lsb = (lev_p2 - lev_n2 - pred_p + pred_n)/lsb
let bit2_settle_lsb = (s25_p2 - s25_n2 - pred_p + pred_n)/lsb
echo "bit2_err_ideal_lsb = $&bit2_err_ideal_lsb"
echo "bit2_err_cp_lsb = $&bit2_err_cp_lsb"
echo "bit2_settle_lsb = $&bit2_settle_lsb"
let ideal = vr*(2*85/128 - 1)
let pred_p = (1*(prev_p1 + store_p1) + cp_cu*prev_p1)/(2 + cp_cu)
let pred_n = (1*(prev_n1 + store_n1) + cp_cu*prev_n1)/(2 + cp_cu)
let bit1_err_ideal_lsb = (lev_p1 - lev_n1 - ideal)/lsb
let bit1_err_cp_lsb = (lev_p1 - lev_n1 - pred_p + pred_n)/lsb
let bit1_settle_lsb = (s25_p1 - s25_n1 - pred_p + pred_n)/lsb
echo "bit1_err_ideal_lsb = $&bit1_err_ideal_lsb"
echo "bit1_err_cp_lsb = $&bit1_err_cp_lsb"
echo "bit1_settle_lsb = $&bit1_settle_lsb"
let ideal = vr*(2*171/256 - 1)
let pred_p = (1*(prev_p0 + store_p0) + cp_cu*prev_p0)/(2 + cp_cu)
let pred_n = (1*(prev_n0 + store_n0) + cp_cu*prev_n0)/(2 + cp_cu)
let bit0_err_ideal_lsb = (lev_p0 - lev_n0 - ideal)/lsb
let bit0_err_cp_lsb = (lev_p0 - lev_n0 - pred_p + pred_n)/lsb
let bit0_settle_lsb = (s25_p0 - s25_n0 - pred_p + pred_n)/lsb
echo "bit0_err_ideal_lsb = $&bit0_err_ideal_lsb"
echo "bit0_err_cp_lsb = $&bit0_err_cp_lsb"
echo "bit0_settle_lsb = $&bit0_settle_lsb"

* supply figures over the frame, at 1 MS/s
meas tran qref integ i(vref) from=2n to=627n
meas tran qdd integ i(vdd) from=2n to=627n
let vref_charge_pc = -qref*1e12
let vref_power_uw = -qref*vr*1e12
let driver_power_uw = -qdd*vs*1e12
echo "vref_charge_pc = $&vref_charge_pc"
echo "vref_power_uw = $&vref_power_uw"
echo "driver_power_uw = $&driver_power_uw"

* leakage onto Vx with the last 2 units shared, node charge 2 Cu plus Cp
meas tran la find v(vxp) at=677n
meas tran lb find v(vxp) at=927n
meas tran lc find v(vxn) at=677n
meas tran ld find v(vxn) at=927n
let cnode = (2 + cp_cu)*482.4e-15
let leak_vxp_na = cnode*(lb - la)/250e-9*1e9
let leak_vxn_na = cnode*(ld - lc)/250e-9*1e9
echo "leak_vxp_na = $&leak_vxp_na"
echo "leak_vxn_na = $&leak_vxn_na"
.endc

.end
