* divider_codes: tc_divider R2 and T_VCO temperature coefficient at each TC code

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* divider under test, TC pins through 1 k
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

* copy of R1 in tc_divider, for R2 from V_R; keep it in step with the cell
vr1 r1a 0 {vdd/2}
xr1 r1a 0 0 rppd w=1e-6 l=388.95e-6 m=1 b=0

* R0 + R_on: rc_network with the discharge switch on and VC held
xrcr vdd 0 vcr rstr dchr rc_network
vcr vcr 0 {vdd/2}
rrstr vdd rstr 1k
rdchr vdd dchr 1k

* C0: rc_network in hold plus cap_dac at coarse 22, fine 16, wire and switch loads
* The DAC's plates and fx are held at VC through 100 Mohm, the bias that the reset
* gives them in the loop, and VC sits at 0.75 VDD, the middle of the discharge.
xrcc vdd 0 vcc rstc 0 rc_network
rrstc vdd rstc 1k
xdac vcc 0 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 rstc cap_dac
cwire vcc 0 10f
cint vcc 0 5f
vcc vcc 0 dc {0.75*vdd} ac 1
rbias5 xdac.cb5 vcc 100meg
rbias6 xdac.cb6 vcc 100meg
rbias7 xdac.cb7 vcc 100meg
rbias8 xdac.cb8 vcc 100meg
rbias9 xdac.cb9 vcc 100meg
rbias10 xdac.cb10 vcc 100meg
rbiasx xdac.fx vcc 100meg
rbiasf0 xdac.fb0 vcc 100meg
rbiasf1 xdac.fb1 vcc 100meg
rbiasf2 xdac.fb2 vcc 100meg
rbiasf3 xdac.fb3 vcc 100meg
rbiasf4 xdac.fb4 vcc 100meg
rf0 f0 0 1k
rf1 f1 0 1k
rf2 f2 0 1k
rf3 f3 0 1k
rf4 f4 vdd 1k
rf5 f5 0 1k
rf6 f6 vdd 1k
rf7 f7 vdd 1k
rf8 f8 0 1k
rf9 f9 vdd 1k
rf10 f10 0 1k

.control
set num_threads=1
* 1 Tohm on every node, or the operating point fails at -40 C on the DAC's floating nets
option rshunt=1e12
setplot new
set store = $curplot
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 105
let tvco = vector(48)
let r2 = vector(16)
let share = 0

op
set p = $curplot
setplot $store
let vd = {$p}.v(vsrc)
destroy $p

* T_VCO up to a constant, at every code and temperature
let it = 0
while it < 3
  let tc = temps[it]
  set temp = $&tc
  ac lin 1 10meg 10meg
  set p = $curplot
  setplot $store
  let c0 = -imag({$p}.vcc#branch)/(2*pi*1e7)
  destroy $p
  let code = 0
  while code < 16
    alter vtc0 dc = vd*(code - 2*floor(code/2))
    alter vtc1 dc = vd*(floor(code/2) - 2*floor(code/4))
    alter vtc2 dc = vd*(floor(code/4) - 2*floor(code/8))
    alter vtc3 dc = vd*floor(code/8)
    op
    set p = $curplot
    setplot $store
    let rsum = -{$p}.v(vcr)/{$p}.vcr#branch
    let x = ({$p}.v(vdd) - {$p}.v(vr))/{$p}.v(vr)
    let tvco[16*it + code] = rsum*c0*ln(1 + x)
    if it = 1
      let r1 = -{$p}.v(r1a)/{$p}.vr1#branch
      let r2[code] = r1*({$p}.v(vr) - {$p}.v(xdiv.tap0))/({$p}.v(vdd) - {$p}.v(vr))
      if code = 8
        let vtop = {$p}.v(vr)
        let vbot = {$p}.v(xdiv.tap0)
        let vsw = 0
        let s1 = {$p}.v(xdiv.sil0)
        let s2 = {$p}.v(xdiv.ppd0)
        let vsw = vsw + (s1 + s2 - abs(s1 - s2))/2 - {$p}.v(xdiv.tap0)
        let s1 = {$p}.v(xdiv.sil1)
        let s2 = {$p}.v(xdiv.ppd1)
        let vsw = vsw + (s1 + s2 - abs(s1 - s2))/2 - {$p}.v(xdiv.tap1)
        let s1 = {$p}.v(xdiv.sil2)
        let s2 = {$p}.v(xdiv.ppd2)
        let vsw = vsw + (s1 + s2 - abs(s1 - s2))/2 - {$p}.v(xdiv.tap2)
        let s1 = {$p}.v(xdiv.sil3)
        let s2 = {$p}.v(xdiv.ppd3)
        let vsw = vsw + (s1 + s2 - abs(s1 - s2))/2 - {$p}.v(xdiv.tap3)
        let share = 100*vsw/(vtop - vbot)
        let rep = 100*vbot/(vtop - vbot)
      end
    end
    destroy $p
    let code = code + 1
  end
  let it = it + 1
end

* figures
let spread = 100*(vecmax(r2) - vecmin(r2))/r2[8]
let code = 0
while code < 16
  let alpha = 1e6*(tvco[32 + code] - tvco[code])/(145*tvco[16 + code])
  let r2k = r2[code]/1000
  echo "r2_code{$&code}_kohm = $&r2k"
  echo "alpha_t_code{$&code}_ppm = $&alpha"
  let fm40 = 100*(tvco[16 + code]/tvco[code] - 1)
  let f105 = 100*(tvco[16 + code]/tvco[32 + code] - 1)
  echo "f_m40c_code{$&code}_pct = $&fm40"
  echo "f_105c_code{$&code}_pct = $&f105"
  if code = 0
    let a0 = alpha
  end
  if code = 8
    let a8 = alpha
  end
  if code = 15
    let a15 = alpha
  end
  let code = code + 1
end
let step = (a15 - a0)/15
echo "alpha_t_step_ppm = $&step"
echo "r2_code_spread_pct = $&spread"
echo "select_switch_share_pct = $&share"
echo "replica_share_pct = $&rep"
.endc
.end
