* rc_match: f0 from the RC product at the nominal codes, one mismatch sample
.include design/nominal_codes.spice
.func bit(n, b) {floor(n / 2 ** b) - 2 * floor(n / 2 ** (b + 1))}

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* C0: rc_network in the hold plus cap_dac at the nominal codes, wire and switch loads
xrc vdd 0 vc rst dch rc_network
rrst vdd rst 1k
vdch dchs 0 0
rdch dchs dch 1k
xdac vc 0 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 rst cap_dac
cwire vc 0 10f
cint vc 0 5f
vc vc 0 dc {0.75*vdd} ac 1
ef0 f0d 0 vdd 0 {bit(fine_nominal, 0)}
ef1 f1d 0 vdd 0 {bit(fine_nominal, 1)}
ef2 f2d 0 vdd 0 {bit(fine_nominal, 2)}
ef3 f3d 0 vdd 0 {bit(fine_nominal, 3)}
ef4 f4d 0 vdd 0 {bit(fine_nominal, 4)}
ef5 f5d 0 vdd 0 {bit(coarse_nominal, 0)}
ef6 f6d 0 vdd 0 {bit(coarse_nominal, 1)}
ef7 f7d 0 vdd 0 {bit(coarse_nominal, 2)}
ef8 f8d 0 vdd 0 {bit(coarse_nominal, 3)}
ef9 f9d 0 vdd 0 {bit(coarse_nominal, 4)}
ef10 f10d 0 vdd 0 {bit(coarse_nominal, 5)}
rf0 f0d f0 1k
rf1 f1d f1 1k
rf2 f2d f2 1k
rf3 f3d f3 1k
rf4 f4d f4 1k
rf5 f5d f5 1k
rf6 f6d f6 1k
rf7 f7d f7 1k
rf8 f8d f8 1k
rf9 f9d f9 1k
rf10 f10d f10 1k

* the reset's bias on the DAC's plates and fx, as in dac_codes
rbias5 xdac.cb5 vc 100meg
rbias6 xdac.cb6 vc 100meg
rbias7 xdac.cb7 vc 100meg
rbias8 xdac.cb8 vc 100meg
rbias9 xdac.cb9 vc 100meg
rbias10 xdac.cb10 vc 100meg
rbiasx xdac.fx vc 100meg
rbiasf0 xdac.fb0 vc 100meg
rbiasf1 xdac.fb1 vc 100meg
rbiasf2 xdac.fb2 vc 100meg
rbiasf3 xdac.fb3 vc 100meg
rbiasf4 xdac.fb4 vc 100meg

* R0 + R_on with the discharge switch on and VC held
xrcr vdd 0 vcr rstr dchr rc_network
vcr vcr 0 {vdd/2}
rrstr vdd rstr 1k
rdchr vdd dchr 1k

* divider at the TC code of the corner, set in the control block
xdiv vdd 0 vr tc0 tc1 tc2 tc3 tc_divider
cvr vr 0 10f
vtc0 t0 0 0
vtc1 t1 0 0
vtc2 t2 0 0
vtc3 t3 0 0
rtc0 t0 tc0 1k
rtc1 t1 tc1 1k
rtc2 t2 tc2 1k
rtc3 t3 tc3 1k

* the lot's TC codes as voltages, so that the control block can read them
vctt ctt 0 {tc_tt}
vcts cts 0 {tc_ss}
vctf ctf 0 {tc_ff}

* copy of R1, which tells the resistor corner
vr1 r1a 0 {vdd/2}
xr1 r1a 0 0 rppd w=1e-6 l=388.95e-6 m=1 b=0

.control
set num_threads=1
* 1 Tohm on every node, or the operating point fails at -40 C on the DAC's floating nets
option rshunt=1e12
setplot new
set store = $curplot

op
set p = $curplot
setplot $store
let vd = {$p}.v(vsrc)
let r1 = -{$p}.v(r1a)/{$p}.vr1#branch
let code = {$p}.v(ctt)
if r1 > 105e3
  let code = {$p}.v(cts)
end
if r1 < 95e3
  let code = {$p}.v(ctf)
end
destroy $p
alter vtc0 dc = vd*(code - 2*floor(code/2))
alter vtc1 dc = vd*(floor(code/2) - 2*floor(code/4))
alter vtc2 dc = vd*(floor(code/4) - 2*floor(code/8))
alter vtc3 dc = vd*floor(code/8)

op
set p = $curplot
setplot $store
let rsum = -{$p}.v(vcr)/{$p}.vcr#branch
let x = ({$p}.v(vdd) - {$p}.v(vr))/{$p}.v(vr)
destroy $p

* hold capacitance, and the part on R0's ground end that DCHG leaves out (dac_codes)
ac lin 1 10meg 10meg
set p = $curplot
setplot $store
let chold = -imag({$p}.vc#branch)/(2*pi*1e7)
destroy $p
alter vdch dc = vd
ac lin 1 10meg 10meg
set p = $curplot
setplot $store
let crb = chold + imag({$p}.vc#branch)/(2*pi*1e7)
destroy $p

let lx = ln(1 + x)
let cdis = chold - crb
let c0 = cdis*(1 - ln(1 + crb/cdis)/lx)
let f = 1/(4*rsum*c0*lx)
let err = 100*(f/10e6 - 1)
let c0ff = 1e15*c0
echo "c0_ff = $&c0ff"
echo "f0_err_pct = $&err"
.endc
.end
