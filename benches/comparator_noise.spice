* comparator input-referred noise, estimate from .noise
.param rsrc=1k cload=1p

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/comparator.spice
.include spice/output_latch.spice

.param vmid={vref/2}
.param vhigh={vref*252/256} vlow={vref*4/256}

vdd vdd 0 {vdd}
vss vss 0 0

* Noise copies sit at the balanced evaluation point with clk held high.
* Source resistors are noiseless so only the comparator is counted.
vhold clkh 0 {vdd}
vdm vd 0 dc 0 ac 1

emp inpm_s 0 vol={vmid+v(vd)/2}
emn innm_s 0 vol={vmid-v(vd)/2}
rmp inpm_s inpm {rsrc} noisy=0
rmn innm_s innm {rsrc} noisy=0
cmp inpm 0 {cload}
cmn innm 0 {cload}
vmx vxm 0 {vmid}
xnm inpm innm vxm vxm clkh outpm outnm vdd vss comparator
xlnm outpm outnm qnm qbnm vdd vss output_latch

ehp inph_s 0 vol={vhigh+v(vd)/2}
ehn innh_s 0 vol={vlow-v(vd)/2}
rhp inph_s inph {rsrc} noisy=0
rhn innh_s innh {rsrc} noisy=0
chp inph 0 {cload}
chn innh 0 {cload}
vhxp vxph 0 {vhigh}
vhxn vxnh 0 {vlow}
xnh inph innh vxph vxnh clkh outph outnh vdd vss comparator
xlnh outph outnh qnh qbnh vdd vss output_latch

* Hold the latch outputs at vdd, as they are during integration. The latch
* nfets then act as cascodes and the pairs stay saturated, which a free
* latch at its metastable point does not give at code 252.
vaim xnm.ai 0 {vdd}
vbim xnm.bi 0 {vdd}
vaih xnh.ai 0 {vdd}
vbih xnh.bi 0 {vdd}

* Transient copies give the integration time at each point, taken from the
* clk edge until the latch outputs (ai, bi) have fallen by 0.4 V, where the
* pfet pair starts to regenerate.
vclk clks 0 pulse(0 {vdd} 2n 0.3n 0.3n 30.7n 62.5n)
rclk clks clk 100
vtm vtm 0 {vmid}
xtm vtm vtm vtm vtm clk outptm outntm vdd vss comparator
xltm outptm outntm qtm qbtm vdd vss output_latch
vth vth 0 {vhigh}
vtl vtl 0 {vlow}
xth vth vtl vth vtl clk outpth outnth vdd vss comparator
xlth outpth outnth qth qbth vdd vss output_latch

* Reset copies give the input capacitance with clk low.
vlow_clk clkl 0 0
vcm_in cinm 0 dc {vmid} ac 1
xcm cinm vtm vtm vtm clkl outpcm outncm vdd vss comparator
xlcm outpcm outncm qcm qbcm vdd vss output_latch
vch_in cinh 0 dc {vhigh} ac 1
xch cinh vtl vth vtl clkl outpch outnch vdd vss comparator
xlch outpch outnch qch qbch vdd vss output_latch
vcl_in cinl 0 dc {vlow} ac 1
xcl vth cinl vth vtl clkl outpcl outncl vdd vss comparator
xlcl outpcl outncl qcl qbcl vdd vss output_latch

.options method=gear

.control
* integration time
save v(clk) v(vdd) v(xtm.ai) v(xtm.bi) v(xth.ai) v(xth.bi)
tran 10p 32n
meas tran vddv find v(vdd) at=1n
let half = vddv/2
let cmlevel = vddv - 0.4
let cmm = (v(xtm.ai) + v(xtm.bi))/2
let cmh = (v(xth.ai) + v(xth.bi))/2
meas tran tint_mid trig v(clk) val=$&half rise=1 targ cmm val=$&cmlevel fall=1
meas tran tint_252 trig v(clk) val=$&half rise=1 targ cmh val=$&cmlevel fall=1

* input capacitance in reset
delete all
save all
ac lin 1 10meg 10meg
let cin_mid_ff = 1e15*abs(imag(i(vcm_in)))/(2*pi*10e6)
let cin_252_on_ff = 1e15*abs(imag(i(vch_in)))/(2*pi*10e6)
let cin_252_off_ff = 1e15*abs(imag(i(vcl_in)))/(2*pi*10e6)

* Input-referred density integrated up to 1/(2T), the noise bandwidth of an
* integrator open for T, through a steep window. Above the dp pole the held
* latch gives a rising density that the real integration phase does not
* have, so the band stops there.
noise v(xnm.dp, xnm.dn) vdm dec 40 1k 10g
setplot noise1
let f = frequency
let n = length(f)
let w = 1/(1 + (2*f*tran1.tint_mid)^20)
let s2 = inoise_spectrum^2*w
let v2 = mean((s2[1,n-1] + s2[0,n-2])/2*(f[1,n-1] - f[0,n-2]))*(n-1)
let noise_mid_mv = 1e3*sqrt(v2)
* density at 100 MHz
let dens_mid_nv = 1e9*inoise_spectrum[200]

noise v(xnh.dp, xnh.dn) vdm dec 40 1k 10g
setplot noise3
let f = frequency
let n = length(f)
let w = 1/(1 + (2*f*tran1.tint_252)^20)
let s2 = inoise_spectrum^2*w
let v2 = mean((s2[1,n-1] + s2[0,n-2])/2*(f[1,n-1] - f[0,n-2]))*(n-1)
let noise_252_mv = 1e3*sqrt(v2)
let dens_252_nv = 1e9*inoise_spectrum[200]

let noise_mv = max(noise1.noise_mid_mv, noise_252_mv)
let noise_mid_mv = noise1.noise_mid_mv
let dens_mid_nv = noise1.dens_mid_nv
let tint_mid_ns = 1e9*tran1.tint_mid
let tint_252_ns = 1e9*tran1.tint_252
let cin_mid_ff = ac1.cin_mid_ff
let cin_252_on_ff = ac1.cin_252_on_ff
let cin_252_off_ff = ac1.cin_252_off_ff
echo "noise_mv = $&noise_mv"
echo "noise_mid_mv = $&noise_mid_mv"
echo "noise_252_mv = $&noise_252_mv"
echo "tint_mid_ns = $&tint_mid_ns"
echo "tint_252_ns = $&tint_252_ns"
echo "dens_mid_nv = $&dens_mid_nv"
echo "dens_252_nv = $&dens_252_nv"
echo "cin_mid_ff = $&cin_mid_ff"
echo "cin_252_on_ff = $&cin_252_on_ff"
echo "cin_252_off_ff = $&cin_252_off_ff"
.endc
.end
