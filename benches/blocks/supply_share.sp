* supply_share: held V_C against V_R over supply with the real phase generator, and its parts
.include design/nominal_codes.spice
.func bit(n, b) {floor(n / 2 ** b) - 2 * floor(n / 2 ** (b + 1))}

* supply behind 10 ohm with the host chip's decoupling, as in the loop benches
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
cdecouple vdd 0 100p

* 40 MHz CK from a standard-cell inverter, EN rising at 10 ns
vckp ckp 0 pulse(1 0 0 50p 50p 12.45n 25n)
bck ckin 0 v = v(ckp)*v(vdd)
xck ck ckin vdd 0 sg13g2_inv_1
ben end 0 v = v(vdd)*min(max((time - 10n)/1n, 0), 1)
ren end en 1k

* phase generator with its port loads
xpg vdd 0 ck en rst_b dchg int int_b fout phase_gen
cck ck 0 10f
crst rst_b 0 10f
cdch dchg 0 10f
cint int 0 10f
cintb int_b 0 10f
cfout fout 0 100f

* A: RC network, DAC and divider at the nominal codes
* The integrator's INN switch is being redesigned, so 10 fF stands in for its load on VC.
xrc vdd 0 vc rst_b dchg rc_network
xdac vc 0 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 rst_b cap_dac
xdiv vdd 0 vr tc0 tc1 tc2 tc3 tc_divider
cvc vc 0 10f
cinn vc 0 10f
cvr vr 0 10f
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

* B: a second RC network on the same phases with a plain capacitor for the DAC
* The difference between A and B is the share of the DAC's plates. The capacitor is a
* bench part for that comparison, not a design choice.
xrcb vdd 0 vcb rst_b dchg rc_network
cdacb vcb 0 660f
cvcb vcb 0 20f

* static copies for the switch pair's resistance: DCHG on, VC held at V_R's level
xrcr vdd 0 vcr rstr dchr rc_network
vcr vcr 0 {vdd/2}
rrstr vdd rstr 1k
rdchr vdd dchr 1k
vsd vdd vdiv 0
xdivr vdiv 0 vrr tc0 tc1 tc2 tc3 tc_divider
cvrr vrr 0 10f

.control
set num_threads=1
* the specification's supply row holds at 27 C at every process corner
set temp = 27
setplot new
set store = $curplot
let supplies = vector(3)
let supplies[0] = 1.08
let supplies[1] = 1.2
let supplies[2] = 1.32
let ftot = vector(3)
let fplain = vector(3)
let frst = vector(3)
let fwidth = vector(3)
let fpin = vector(3)
let fron = vector(3)

let iv = 0
while iv < 3
  alter vsup dc = supplies[iv]

  * the switch pair's resistance, R_on/R0 - k R_on2/R2 as a period error
  op
  set p = $curplot
  setplot $store
  let i0 = -{$p}.vcr#branch
  let i2 = {$p}.vsd#branch
  let xr = ({$p}.v(vdd) - {$p}.v(vrr))/{$p}.v(vrr)
  let kr = xr/((1 + xr)*ln(1 + xr))
  let fron[iv] = 100*({$p}.v(xrcr.rbot)/({$p}.v(vcr) - {$p}.v(xrcr.rbot)) - kr*{$p}.v(xdivr.tap0)/({$p}.v(vrr) - {$p}.v(xdivr.tap0)))
  destroy $p

  * five frames; the last three are read and averaged
  let vh = supplies[iv]/2
  set vhalf = "$&vh"
  tran 20p 520n 0 50p
  set p = $curplot
  let ftotk = 0
  let fplaink = 0
  let frstk = 0
  let fwidthk = 0
  let fpink = 0
  let n = 3
  while n < 6
    meas tran tint when v(int)=$vhalf rise=$&n
    meas tran trst when v(rst_b)=$vhalf rise=$&n
    let ta = tint + 4.5e-9
    let tb = tint + 5.5e-9
    meas tran vch avg v(vc) from=$&ta to=$&tb
    meas tran vchb avg v(vcb) from=$&ta to=$&tb
    meas tran vrh avg v(vr) from=$&ta to=$&tb
    meas tran vdh avg v(vdd) from=$&ta to=$&tb
    let tr0 = trst - 0.3e-9
    meas tran vcrst find v(vc) at=$&tr0
    meas tran vdrst find v(vdd) at=$&tr0

    * DCHG widths as the time-integral of the pulse over the supply, at MDCH's gate and the pin
    let t0 = trst
    let t1 = tint
    meas tran wg integ v(xrc.dchg_g) from=$&t0 to=$&t1
    meas tran wp integ v(dchg) from=$&t0 to=$&t1

    let lnr = ln(vdh/vrh)
    let ftotk = ftotk - 100*(vch/vrh - 1)/lnr/3
    let fplaink = fplaink - 100*(vchb/vrh - 1)/lnr/3
    let frstk = frstk - 100*(vcrst/vdrst - 1)/lnr/3
    let fwidthk = fwidthk + 100*wg/(vdh*25e-9)/3
    let fpink = fpink + 100*wp/(vdh*25e-9)/3
    let n = n + 1
  end
  setplot $store
  let ftot[iv] = {$p}.ftotk
  let fplain[iv] = {$p}.fplaink
  let frst[iv] = {$p}.frstk
  let fwidth[iv] = {$p}.fwidthk
  let fpin[iv] = {$p}.fpink
  destroy $p
  let iv = iv + 1
end

* slopes in %/V over 1.08 to 1.2 V (low) and 1.2 to 1.32 V (high)
let fdac = ftot - fplain
let finj = fplain - frst - fwidth - fron
let s = 1/0.12
let total_low = s*(ftot[1] - ftot[0])
let total_high = s*(ftot[2] - ftot[1])
let reset_low = s*(frst[1] - frst[0])
let reset_high = s*(frst[2] - frst[1])
let width_low = s*(fwidth[1] - fwidth[0])
let width_high = s*(fwidth[2] - fwidth[1])
let pin_low = s*(fpin[1] - fpin[0])
let pin_high = s*(fpin[2] - fpin[1])
let dac_low = s*(fdac[1] - fdac[0])
let dac_high = s*(fdac[2] - fdac[1])
let ron_low = s*(fron[1] - fron[0])
let ron_high = s*(fron[2] - fron[1])
let inj_low = s*(finj[1] - finj[0])
let inj_high = s*(finj[2] - finj[1])
let total = max(abs(total_low), abs(total_high))
echo "sens_total_pct_per_v = $&total"
echo "total_low_pct_per_v = $&total_low"
echo "total_high_pct_per_v = $&total_high"
echo "reset_low_pct_per_v = $&reset_low"
echo "reset_high_pct_per_v = $&reset_high"
echo "width_low_pct_per_v = $&width_low"
echo "width_high_pct_per_v = $&width_high"
echo "width_pin_low_pct_per_v = $&pin_low"
echo "width_pin_high_pct_per_v = $&pin_high"
echo "dac_low_pct_per_v = $&dac_low"
echo "dac_high_pct_per_v = $&dac_high"
echo "switch_ron_low_pct_per_v = $&ron_low"
echo "switch_ron_high_pct_per_v = $&ron_high"
echo "injection_low_pct_per_v = $&inj_low"
echo "injection_high_pct_per_v = $&inj_high"
.endc
.end
