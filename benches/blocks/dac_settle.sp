* dac_settle: drift of the held V_C from power-up, RC network with the DAC and divider at the nominal codes
.include design/nominal_codes.spice
.func bit(n, b) {floor(n / 2 ** b) - 2 * floor(n / 2 ** (b + 1))}

* supply, ramped from 0 V in 100 ns
vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vdd 10

* phases from standard-cell buffers, 100 ns frame: RST_B low 25 ns, DCHG high 25 ns
* after a 0.5 ns gap, then the hold; every node starts at 0 V
vprst prst 0 pulse(1 0 1n 50p 50p 24.95n 100n)
vpdch pdch 0 pulse(0 1 26.5n 50p 50p 24.95n 100n)
brst rin 0 v = v(prst)*v(vdd)
bdch din 0 v = v(pdch)*v(vdd)
xbrst rst_b rin vdd 0 sg13g2_buf_1
xbdch dchg din vdd 0 sg13g2_buf_1
crst rst_b 0 10f
cdch dchg 0 10f

* blocks at the nominal codes, code pins through 1 k
xrc vdd 0 vc rst_b dchg rc_network
xdac vc 0 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 rst_b cap_dac
xdiv vdd 0 vr tc0 tc1 tc2 tc3 tc_divider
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
etc0 tc0d 0 vdd 0 {bit(tc_nominal, 0)}
etc1 tc1d 0 vdd 0 {bit(tc_nominal, 1)}
etc2 tc2d 0 vdd 0 {bit(tc_nominal, 2)}
etc3 tc3d 0 vdd 0 {bit(tc_nominal, 3)}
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
rtc0 tc0d tc0 1k
rtc1 tc1d tc1 1k
rtc2 tc2d tc2 1k
rtc3 tc3d tc3 1k

* wire loads, and 5 fF for the integrator input switch
cvc vc 0 10f
cint vc 0 5f
cvr vr 0 10f

.control
set num_threads=1
save v(vc) v(vr) v(vdd) v(xrc.dchg_g)
tran 0.1n 8u 0 0.1n uic

* held V_C once a frame, averaged over the 5 ns after DCHG has fallen, and the DCHG width
* at the switch's gate as the time-integral of the pulse over the supply
let frames = 80
let t = vector(frames)
let vh = vector(frames)
let wd = vector(frames)
let k = 0
while k < frames
  let t[k] = 100e-9*k + 56.5e-9
  let ta = t[k] - 2.5e-9
  let tb = t[k] + 2.5e-9
  let tc = t[k] - 40e-9
  meas tran vk avg v(vc) from=$&ta to=$&tb
  meas tran wk integ v(xrc.dchg_g) from=$&tc to=$&ta
  let vh[k] = vk
  let wd[k] = wk
  let k = k + 1
end
meas tran vrend find v(vr) at=7.9565u
meas tran vddend find v(vdd) at=7.9565u

* The discharge carries time-step noise: some frames come out 0.5 to 2 ps long or short,
* and 1 ps of discharge is worth 17 uV of V_C, and at slow_cold whole runs of frames can sit
* 20 uV off. Each frame is referred to the mean DCHG width through V_C ~ exp(-T/(R0 C0)),
* the slope is fitted over the last 5 us, and the 15 frames farthest from the fit are
* dropped one at a time before the final fit (a term of a few 1e-18 V that grows with time breaks ties).
let wd = wd/vddend
let wref = mean(wd[30,79])
let tau = wref/ln(vddend/vrend)
let vh = vh*exp((wd - wref)/tau)

let w = vh[30,79]
let tw = t[30,79]
let keep = w*0 + 1
let it = 0
while it < 16
  let nkeep = mean(keep)*length(keep)
  let tm = mean(keep*tw)*length(keep)/nkeep
  let wm = mean(keep*w)*length(keep)/nkeep
  let sxx = mean(keep*(tw - tm)*(tw - tm))*length(keep)
  let slope = mean(keep*(tw - tm)*(w - wm))*length(keep)/sxx
  let res = keep*(abs(w - wm - slope*(tw - tm)) + 1e-12*tw)
  if it < 15
    let keep = keep*(res lt vecmax(res))
  end
  let it = it + 1
end
let stderr = sqrt(mean(res*res)*length(keep)/(nkeep - 2)/sxx)
let scale = 100*1e-6/(vrend*ln(vddend/vrend))
let drift = -scale*slope
let noise = scale*stderr

* the same over the second microsecond, to show the settling
let w1 = vh[10,19]
let tw1 = t[10,19]
let tm1 = mean(tw1)
let slope1 = mean((tw1 - tm1)*(w1 - mean(w1)))/mean((tw1 - tm1)*(tw1 - tm1))
let drift1 = -100*slope1*1e-6/(vrend*ln(vddend/vrend))
let vcend = vh[79]
echo "vc_held_v = $&vcend"
echo "vr_v = $&vrend"
echo "drift_1_2us_pct_per_us = $&drift1"
echo "drift_pct_per_us = $&drift"
echo "drift_stderr_pct_per_us = $&noise"
echo "frames_fitted = $&nkeep"
.endc
.end
