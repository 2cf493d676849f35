* comparator decision time and power
.param dd=1.17m rsrc=1k cload=1p

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/comparator.spice
.include spice/output_latch.spice

* mid-scale and code-252 levels
.param vmid={vref/2}
.param vhigh={vref*252/256} vlow={vref*4/256}

* supplies, one for each comparator
vddm vddm 0 {vdd}
vddh vddh 0 {vdd}
vss vss 0 0

* clock, 16 MHz with a 31 ns high phase
vclk clks 0 pulse(0 {vdd} 5n 0.3n 0.3n 30.7n 62.5n)
rclk clks clk 100

* The input difference flips sign every cycle (-, +, -), so q must toggle twice.
.param t1=50n t2=112.5n tr=0.2n
vdiff dsrc 0 pwl(0 {-dd/2} {t1} {-dd/2} {t1+tr} {dd/2} {t2} {dd/2} {t2+tr} {-dd/2})

* mid-scale comparator
bmp inpm_s 0 v={vmid+v(dsrc)}
bmn innm_s 0 v={vmid-v(dsrc)}
vmxp vxpm_s 0 {vmid}
vmxn vxnm_s 0 {vmid}
rmp inpm_s inpm {rsrc}
rmn innm_s innm {rsrc}
rmxp vxpm_s vxpm {rsrc}
rmxn vxnm_s vxnm {rsrc}
cmp inpm 0 {cload}
cmn innm 0 {cload}
cmxp vxpm 0 {cload}
cmxn vxnm 0 {cload}
xcm inpm innm vxpm vxnm clk outpm outnm vddm vss comparator
xlm outpm outnm qm qnm vddm vss output_latch
cqm qm 0 5f
cqnm qnm 0 5f

* code-252 comparator, with sense sources for kickback
bhp inph_s 0 v={vhigh+v(dsrc)}
bhn innh_s 0 v={vlow-v(dsrc)}
vhxp vxph_s 0 {vhigh}
vhxn vxnh_s 0 {vlow}
rhp inph_s inph {rsrc}
rhn innh_s innh {rsrc}
rhxp vxph_s vxph {rsrc}
rhxn vxnh_s vxnh {rsrc}
chp inph 0 {cload}
chn innh 0 {cload}
chxp vxph 0 {cload}
chxn vxnh 0 {cload}
vkp inph inph_c 0
vkxp vxph vxph_c 0
xch inph_c innh vxph_c vxnh clk outph outnh vddh vss comparator
xlh outph outnh qh qnh vddh vss output_latch
cqh qh 0 5f
cqnh qnh 0 5f

.save v(vddm) v(clk) v(outpm) v(outnm) v(qm) v(outph) v(outnh) v(qh) i(vddm) i(vddh) i(vkp) i(vkxp)
.nodeset v(qm)=0 v(qnm)={vdd} v(qh)=0 v(qnh)={vdd}
.options method=gear

.control
* tran runs here rather than from a .tran card, which batch mode would repeat
tran 10p 190n
meas tran vddv find v(vddm) at=1n
let half = vddv/2
meas tran dm_r trig v(clk) val=$&half rise=2 targ v(qm) val=$&half rise=1 td=60n
meas tran dm_f trig v(clk) val=$&half rise=3 targ v(qm) val=$&half fall=1 td=120n
meas tran dh_r trig v(clk) val=$&half rise=2 targ v(qh) val=$&half rise=1 td=60n
meas tran dh_f trig v(clk) val=$&half rise=3 targ v(qh) val=$&half fall=1 td=120n
meas tran cm_p trig v(clk) val=$&half rise=2 targ v(outpm) val=$&half fall=1 td=60n
meas tran ch_p trig v(clk) val=$&half rise=2 targ v(outph) val=$&half fall=1 td=60n
let tdec = 67.65n + ch_p

* energy over the second cycle, idle current late in its reset phase
meas tran qm_cyc integ i(vddm) from=67.5n to=130n
meas tran qh_cyc integ i(vddh) from=67.5n to=130n
meas tran im_idle avg i(vddm) from=120n to=129n
meas tran ih_idle avg i(vddh) from=120n to=129n

* Charge drawn by the conducting inputs while clk is high, up to the
* decision and over the whole cycle. Most of it returns at reset.
meas tran kick_inp integ i(vkp) from=67.5n to=98.5n
meas tran kick_vxp integ i(vkxp) from=67.5n to=98.5n
meas tran kick_dec integ i(vkp) from=67.5n to=$&tdec
meas tran kick_net integ i(vkp) from=67.5n to=130n

let delay_mid_ns = 1e9*max(dm_r, dm_f)
let delay_252_ns = 1e9*max(dh_r, dh_f)
let delay_ns = max(delay_mid_ns, delay_252_ns)
let comp_mid_ns = 1e9*cm_p
let comp_252_ns = 1e9*ch_p
let power_uw = 1e6*vddv*(-qm_cyc*8e6 - im_idle*0.5)
let power_252_uw = 1e6*vddv*(-qh_cyc*8e6 - ih_idle*0.5)
let kick_inp_fc = 1e15*kick_inp
let kick_vxp_fc = 1e15*kick_vxp
let kick_dec_fc = 1e15*kick_dec
let kick_net_fc = 1e15*kick_net
print delay_ns delay_mid_ns delay_252_ns comp_mid_ns comp_252_ns
print power_uw power_252_uw kick_inp_fc kick_vxp_fc kick_dec_fc kick_net_fc
.endc
.end
