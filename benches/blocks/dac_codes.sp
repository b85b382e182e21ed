* dac_codes: frequency implied by the VC node capacitance at every cap_dac code

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* C0: rc_network plus cap_dac, wire and integrator switch loads, RST_B high
xrc vdd 0 vc rst dch rc_network
rrst vdd rst 1k
vdch dchs 0 0
rdch dchs dch 1k
xdac vc 0 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 rstb cap_dac
cwire vc 0 10f
cint vc 0 5f
vc vc 0 dc {0.75*vdd} ac 1
rrstb vdd rstb 1k

* In the loop each reset leaves the DAC's plates and fx at V_C, and they float through the
* discharge. 100 Mohm from each to VC gives the operating point that bias, where a plate left
* alone would sit wherever its leakage took it, and costs nothing at 10 MHz. VC sits at
* 0.75 VDD, the middle of the discharge.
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

* code pins through 1 k
vf0 g0 0 0
vf1 g1 0 0
vf2 g2 0 0
vf3 g3 0 0
vf4 g4 0 0
vf5 g5 0 0
vf6 g6 0 0
vf7 g7 0 0
vf8 g8 0 0
vf9 g9 0 0
vf10 g10 0 0
rf0 g0 f0 1k
rf1 g1 f1 1k
rf2 g2 f2 1k
rf3 g3 f3 1k
rf4 g4 f4 1k
rf5 g5 f5 1k
rf6 g6 f6 1k
rf7 g7 f7 1k
rf8 g8 f8 1k
rf9 g9 f9 1k
rf10 g10 f10 1k

* R0 + R_on with the discharge switch on and VC held
xrcr vdd 0 vcr rstr dchr rc_network
vcr vcr 0 {vdd/2}
rrstr vdd rstr 1k
rdchr vdd dchr 1k

* divider at TC 8 for ln(1 + x)
xdiv vdd 0 vr 0 0 0 vdd tc_divider
cvr vr 0 10f

.control
set num_threads=1
* 1 Tohm on every node, or the operating point fails at -40 C on the DAC's floating nets
option rshunt=1e12
setplot new
set store = $curplot
let nominal = 22
let ccoarse = vector(64)
let cfine = vector(32)

op
set p = $curplot
setplot $store
let vd = {$p}.v(vsrc)
let rsum = -{$p}.v(vcr)/{$p}.vcr#branch
let x = ({$p}.v(vdd) - {$p}.v(vr))/{$p}.v(vr)
destroy $p

* The capacitance at R0's ground end (crb) is not discharged through R0, and it takes its
* share of the held charge once DCHG opens. It is found as the hold-state VC capacitance
* less the one seen with the discharge switch on, at the nominal codes.
alter vf4 dc = vd
alter vf6 dc = vd
alter vf7 dc = vd
alter vf9 dc = vd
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
alter vdch dc = 0
alter vf4 dc = 0
alter vf6 dc = 0
alter vf7 dc = 0
alter vf9 dc = 0

* coarse sweep, fine 0
let code = 0
while code < 64
  alter vf5 dc = vd*(code - 2*floor(code/2))
  alter vf6 dc = vd*(floor(code/2) - 2*floor(code/4))
  alter vf7 dc = vd*(floor(code/4) - 2*floor(code/8))
  alter vf8 dc = vd*(floor(code/8) - 2*floor(code/16))
  alter vf9 dc = vd*(floor(code/16) - 2*floor(code/32))
  alter vf10 dc = vd*floor(code/32)
  ac lin 1 10meg 10meg
  set p = $curplot
  setplot $store
  let ccoarse[code] = -imag({$p}.vc#branch)/(2*pi*1e7)
  destroy $p
  let code = code + 1
end

* fine sweep at the nominal coarse code
alter vf5 dc = 0
alter vf6 dc = vd
alter vf7 dc = vd
alter vf8 dc = 0
alter vf9 dc = vd
alter vf10 dc = 0
let code = 0
while code < 32
  alter vf0 dc = vd*(code - 2*floor(code/2))
  alter vf1 dc = vd*(floor(code/2) - 2*floor(code/4))
  alter vf2 dc = vd*(floor(code/4) - 2*floor(code/8))
  alter vf3 dc = vd*(floor(code/8) - 2*floor(code/16))
  alter vf4 dc = vd*floor(code/16)
  ac lin 1 10meg 10meg
  set p = $curplot
  setplot $store
  let cfine[code] = -imag({$p}.vc#branch)/(2*pi*1e7)
  destroy $p
  let code = code + 1
end

* f = 1/(4 (R0 + R_on) C0 ln(1 + x)) with C0 the discharged capacitance, and with the
* loop's lock point moved by the charge that crb takes in the hold
let lx = ln(1 + x)
let cnom = ccoarse[nominal] + cfine[16] - cfine[0]
let fplain = 1e-6/(4*rsum*cnom*lx)
let cdis = ccoarse - crb
let ccoarse = cdis*(1 - ln(1 + crb/cdis)/lx)
let cdis = cfine - crb
let cfine = cdis*(1 - ln(1 + crb/cdis)/lx)
let kf = 1/(4*rsum*lx)
let fcoarse = kf/ccoarse
let fnom = 1e-6*kf/(ccoarse[nominal] + cfine[16] - cfine[0])
let c0nom = 1e15*cnom
let crbff = 1e15*crb
let lo = 100*(fcoarse[63]/fcoarse[nominal] - 1)
let hi = 100*(fcoarse[0]/fcoarse[nominal] - 1)

* nearest coarse code to 10 MHz at fine 16
let best = 0
let err = 1e9
let code = 0
while code < 64
  let e = abs(kf/(ccoarse[code] + cfine[16] - cfine[0]) - 10e6)
  if e < err
    let err = e
    let best = code
  end
  let code = code + 1
end

* coarse steps as a share of f, and in capacitance
let dc = vector(63)
let code = 0
while code < 63
  let dc[code] = ccoarse[code + 1] - ccoarse[code]
  let code = code + 1
end
let cstepmax = 100*vecmax(dc/ccoarse[0,62])
let cstepmin = 100*vecmin(dc/ccoarse[0,62])
let cstepmaxff = 1e15*vecmax(dc)
let cstepminff = 1e15*vecmin(dc)
let cmono = 0
if cstepminff > 0
  let cmono = 1
end

* fine steps at the nominal coarse code
let df = vector(31)
let code = 0
while code < 31
  let df[code] = cfine[code + 1] - cfine[code]
  let code = code + 1
end
let fstepmax = 100*vecmax(df/cfine[0,30])
let fstepmin = 100*vecmin(df/cfine[0,30])
let fstepfirst = 100*df[0]/cfine[0]
let frange = 100*(cfine[31]/cfine[0] - 1)
let ratio = 100*(cfine[31] - cfine[0])/vecmax(dc)
let fmono = 0
if fstepmin > 0
  let fmono = 1
end
let fstepfirstff = 1e15*df[0]
let fstepminff = 1e15*vecmin(df)

echo "f_nominal_mhz = $&fnom"
echo "f_plain_nominal_mhz = $&fplain"
echo "c0_nominal_ff = $&c0nom"
echo "c_rbot_ff = $&crbff"
echo "coarse_code_nearest_10mhz = $&best"
echo "range_low_pct = $&lo"
echo "range_high_pct = $&hi"
echo "coarse_step_max_pct = $&cstepmax"
echo "coarse_step_min_pct = $&cstepmin"
echo "coarse_step_max_ff = $&cstepmaxff"
echo "coarse_step_min_ff = $&cstepminff"
echo "fine_step_first_pct = $&fstepfirst"
echo "fine_step_max_pct = $&fstepmax"
echo "fine_step_min_pct = $&fstepmin"
echo "fine_step_first_ff = $&fstepfirstff"
echo "fine_step_min_ff = $&fstepminff"
echo "fine_range_pct = $&frange"
echo "fine_over_coarse_pct = $&ratio"
echo "coarse_monotonic = $&cmono"
echo "fine_monotonic = $&fmono"
.endc
.end
