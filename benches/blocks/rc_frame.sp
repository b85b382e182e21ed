* rc_frame: held V_C and the loop's period error over supply and temperature

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* phases: RST_B low 25 ns, 0.5 ns gap, DCHG high 25 ns, hold; two frames of 100 ns
* DCHG starts high so that C0 and the bottom plates start discharged.
vprst prst 0 pwl(0 1 1n 1 1.05n 0 26n 0 26.05n 1 101n 1 101.05n 0 126n 0 126.05n 1)
vpdch pdch 0 pwl(0 1 0.5n 1 0.55n 0 26.5n 0 26.55n 1 51.5n 1 51.55n 0 126.5n 0 126.55n 1 151.5n 1 151.55n 0)
brst rin 0 v = v(prst)*v(vsrc)
bdch din 0 v = v(pdch)*v(vsrc)
xbrst rst_b rin vdd 0 sg13g2_buf_1
xbdch dchg din vdd 0 sg13g2_buf_1
crst rst_b 0 10f
cdch dchg 0 10f

* blocks at coarse 22, fine 16, TC 8
xrc vdd 0 vc rst_b dchg rc_network
xdac vc 0 lo lo lo lo hi lo hi hi lo hi lo rst_b cap_dac
xdiv vdd 0 vr lo lo lo hi tc_divider
rhi vdd hi 1k
rlo lo 0 1k

* wire loads, and 5 fF for the integrator input switch
cvc vc 0 10f
cint vc 0 5f
cvr vr 0 10f

* C0 by AC on a static copy, at a fixed 0.9 V. DCHG is held high so that the
* capacitance at R0's ground end, which never discharges through R0, is left out.
* The DAC's plates and fx are held at VC through 100 Mohm, the bias that the reset
* gives them in the loop.
xrca vdd 0 vca vdd vdd rc_network
xdaca vca 0 lo lo lo lo hi lo hi hi lo hi lo vdd cap_dac
cvca vca 0 10f
cinta vca 0 5f
vca vca 0 dc 0.9 ac 1
rbias5 xdaca.cb5 vca 100meg
rbias6 xdaca.cb6 vca 100meg
rbias7 xdaca.cb7 vca 100meg
rbias8 xdaca.cb8 vca 100meg
rbias9 xdaca.cb9 vca 100meg
rbias10 xdaca.cb10 vca 100meg
rbiasx xdaca.fx vca 100meg
rbiasf0 xdaca.fb0 vca 100meg
rbiasf1 xdaca.fb1 vca 100meg
rbiasf2 xdaca.fb2 vca 100meg
rbiasf3 xdaca.fb3 vca 100meg
rbiasf4 xdaca.fb4 vca 100meg

* copies of R0, R1 and R2 at TC 8, resistors only; keep them in step with the cells
vr0 r0a 0 0.6
xr0 r0a 0 0 rppd w=1e-6 l=139.85e-6 m=1 b=0
vr1 r1a 0 0.6
xr1 r1a 0 0 rppd w=1e-6 l=388.95e-6 m=1 b=0
vr2 r2a 0 0.6
xr2a r2a r2b 0 rppd w=1e-6 l=346.94e-6 m=1 b=0
xr2s r2b r2c 0 rsil w=1e-6 l=862e-6 m=1 b=0
xrs3 r2c r2d 0 rsil w=1e-6 l=371.71e-6 m=1 b=0
xrp2 r2d r2e 0 rppd w=2e-6 l=9.631e-6 m=1 b=0
xrp1 r2e r2f 0 rppd w=2e-6 l=4.678e-6 m=1 b=0
xrp0 r2f 0 0 rppd w=2e-6 l=2.202e-6 m=1 b=0

.control
set num_threads=1
* 1 Tohm on every node, or the operating point fails at -40 C on the DAC's floating nets
option rshunt=1e12
setplot new
set store = $curplot
let supplies = vector(3)
let supplies[0] = 1.08
let supplies[1] = 1.2
let supplies[2] = 1.32
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 105
let ratio = vector(9)
let ferr = vector(9)
let reset = vector(9)
let leak = vector(9)
let width = vector(9)

let it = 0
while it < 3
  let tc = temps[it]
  set temp = $&tc
  let iv = 0
  while iv < 3
    let k = 3*it + iv
    alter vsup dc = supplies[iv]

    ac lin 1 10meg 10meg
    set p = $curplot
    setplot $store
    let c0 = -imag({$p}.vca#branch)/(2*pi*1e7)
    destroy $p

    tran 10p 201n 0 50p
    set p = $curplot
    let r0 = -0.6/vr0#branch[0]
    let r1 = -0.6/vr1#branch[0]
    let r2 = -0.6/vr2#branch[0]
    linearize v(vdd) v(vc) v(vr) v(dchg)
    set q = $curplot
    setplot $store
    let r0 = {$p}.r0
    let r1 = {$p}.r1
    let r2 = {$p}.r2
    let vddr = {$q}.v(vdd)[12600]
    let vcr = {$q}.v(vc)[12600]
    let vch = {$q}.v(vc)[15652]
    let vce = {$q}.v(vc)[20100]
    let vrh = {$q}.v(vr)[15652]

    * DCHG width at the pin, 50% crossings on the 10 ps grid of the second frame
    let th = vddr/2
    let w = {$q}.v(dchg)[12600,15400]
    let n = length(w)
    let above = w gt th
    let e = above[1,n-1] - above[0,n-2]
    let ks = vector(n-1)
    let r = mean(ks*(e gt 0.5))*(n-1) + 1
    let f = mean(ks*(e lt -0.5))*(n-1) + 1
    let tr = r - 1 + (th - w[r-1])/(w[r] - w[r-1])
    let tf = f - 1 + (w[f-1] - th)/(w[f-1] - w[f])
    let tdch = (tf - tr)*10e-12
    let width[k] = tdch

    let tau = r0*c0
    let ratio[k] = vch/(vddr*exp(-tdch/tau))
    let tlock = tdch + tau*ln(vch/vrh)
    let tideal = tau*ln(1 + r1/r2)
    let ferr[k] = 100*(tideal/tlock - 1)
    let reset[k] = 1e6*(vddr - vcr)/vddr
    let leak[k] = 1e9*c0*(vce - vch)/(201e-9 - 156.52e-9)
    destroy $p $q

    let rpct = 100*(ratio[k] - 1)
    let fpct = ferr[k]
    let c0ff = 1e15*c0
    let tnow = 1e9*tlock
    let mv = 1000*supplies[iv]
    let ta = abs(tc)
    if tc < 0
      set at = "{$&mv}mv_m{$&ta}c"
    else
      set at = "{$&mv}mv_{$&ta}c"
    end
    echo "ratio_err_{$at}_pct = $&rpct"
    echo "ferr_{$at}_pct = $&fpct"
    echo "c0_{$at}_ff = $&c0ff"
    echo "tlock_{$at}_ns = $&tnow"
    let iv = iv + 1
  end
  let it = it + 1
end

* spreads over supply at each temperature and over temperature at each supply
let rs = 0
let fs = 0
let it = 0
while it < 3
  let rv = ratio[3*it, 3*it + 2]
  let fv = ferr[3*it, 3*it + 2]
  let rs = max(rs, 100*(vecmax(rv) - vecmin(rv))/mean(rv))
  let fs = max(fs, vecmax(fv) - vecmin(fv))
  let it = it + 1
end
let rt = 0
let ft = 0
let iv = 0
while iv < 3
  let rv = vector(3)
  let fv = vector(3)
  let rv[0] = ratio[iv]
  let rv[1] = ratio[iv + 3]
  let rv[2] = ratio[iv + 6]
  let fv[0] = ferr[iv]
  let fv[1] = ferr[iv + 3]
  let fv[2] = ferr[iv + 6]
  let rt = max(rt, 100*(vecmax(rv) - vecmin(rv))/mean(rv))
  let ft = max(ft, vecmax(fv) - vecmin(fv))
  let iv = iv + 1
end
let resetmax = vecmax(reset)
let leakmax = vecmax(abs(leak))
echo "ratio_supply_spread_pct = $&rs"
echo "ratio_temp_spread_pct = $&rt"
echo "ferr_supply_spread_pct = $&fs"
echo "ferr_temp_spread_pct = $&ft"
let wmax = 1e12*(vecmax(width) - 25e-9)
let wmin = 1e12*(vecmin(width) - 25e-9)
echo "dchg_width_err_max_ps = $&wmax"
echo "dchg_width_err_min_ps = $&wmin"
echo "reset_error_ppm = $&resetmax"
echo "leak_na = $&leakmax"
.endc
.end
