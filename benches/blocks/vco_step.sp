vco_step: VCO servo step response, ring frequency after a VCTRL step and pushing by the VCO supply, at the 40 MHz point

* supplies, the VCO on its own so that its supply can be moved alone
VSUPV sup_v 0 {vdd}
RSUPV sup_v vdd_v 10
VSUPP sup_p 0 {vdd}
RSUPP sup_p vdd_p 10
VSUPO sup_o 0 {vdd}
RSUPO sup_o vdd_o 10
VDRV vdrv 0 {vdd}

* bias: the OTA's diode carries 1 uA with 100 Mohm source resistance, as in vco_tune
IBIAS 0 ibias 1u
RBIAS ibias 0 100meg
VCM cm 0 {vdd/2}
XOTA vdd_o 0 cm cm ota_out ibias ota
COTA ota_out 0 1p

* control: two step sources in series, through 1 kohm onto C_INT
VCT vct vst PULSE(0.5 0.5 50n 1n 1n 10u 20u)
VST vst 0 PULSE(0 0 300n 1n 1n 10u 20u)
RCT vct vctrl 1k
CCT vctrl 0 0.4p

* enable from a standard cell, shared with the phase generator
VEN en_src 0 PULSE(0 {vdd} 2n 100p 100p 1 2)
XDEN en en_src vdrv 0 sg13g2_buf_1

* device under test and its load
XVCO vdd_v 0 vctrl en ibias ck vco
XPG vdd_p 0 ck en rstb dchg int intb fout phase_gen

* top-level wire loads
CWCT vctrl 0 10f
CWEN en 0 10f
CWCK ck 0 10f
CWRST rstb 0 10f
CWDCHG dchg 0 10f
CWINT int 0 10f
CWINTB intb 0 10f
CWFOUT fout 0 10f

.control
set num_threads=1
save ck xvco.b sup_v
op
let vsup_op = v(sup_v)

setplot const
let vsup = op1.vsup_op
let vh = vsup/2
let tservo = 50e-9
let tring = 300e-9
let tend = 800e-9
let servo_step = 0.02
let ring_step = 0.05

* 40 MHz point: two points and one secant refinement, each a short transient at fixed VCTRL
let vtry = vector(3)
let ftry = vector(3)*0
let vtry[0] = 0.5
let vtry[1] = 0.6
let i = 0
while i lt 3
  if i eq 2
    let vtry[2] = vtry[0] + (40e6 - ftry[0])*(vtry[1] - vtry[0])/(ftry[1] - ftry[0])
  end
  let vcv = vtry[i]
  alter @VCT[pulse] = [ $&vcv $&vcv 50n 1n 1n 10u 20u ]
  tran 50p 170n 0 100p
  let ta = -1
  let tn = -1
  let tb = -1
  meas tran ta when v(ck)=$&vh rise=2
  meas tran tn when v(ck)=$&vh rise=3
  meas tran tb when v(ck)=$&vh rise=last
  let ncyc = floor((tb - ta)/(tn - ta) + 0.5)
  let ftry[i] = ncyc/(tb - ta)
  let fmhz = ftry[i]/1e6
  echo "point vctrl $&vcv f $&fmhz MHz"
  let i = i + 1
end
setplot const
let near = 0
if abs(ftry[1] - 40e6) lt abs(ftry[0] - 40e6)
  let near = 1
end
let v40 = vtry[2] + (40e6 - ftry[2])*(vtry[2] - vtry[near])/(ftry[2] - ftry[near])

* pushing: the VCO's own supply 5% either side, VCTRL at the 40 MHz point
let fpush = vector(2)*0
let j = 0
while j lt 2
  let vsv = vsup*(0.95 + 0.1*j)
  alter VSUPV dc = $&vsv
  alter @VCT[pulse] = [ $&v40 $&v40 50n 1n 1n 10u 20u ]
  tran 50p 170n 0 100p
  let ta = -1
  let tn = -1
  let tb = -1
  meas tran ta when v(ck)=$&vh rise=2
  meas tran tn when v(ck)=$&vh rise=3
  meas tran tb when v(ck)=$&vh rise=last
  let ncyc = floor((tb - ta)/(tn - ta) + 0.5)
  let fpush[j] = ncyc/(tb - ta)
  let j = j + 1
end
setplot const
let push = (fpush[1] - fpush[0])/(0.1*vsup)/((fpush[0] + fpush[1])/2)
alter VSUPV dc = $&vsup

* steps: servo_step at tservo, then ring_step at tring
let va = v40
let vb = v40 + servo_step
alter @VCT[pulse] = [ $&va $&vb $&tservo 1n 1n 10u 20u ]
alter @VST[pulse] = [ 0 $&ring_step $&tring 1n 1n 10u 20u ]
tran 50p $&tend 0 100p

* servo, read on node b
let t0 = tservo - 20e-9
let t1 = tring - 40e-9
meas tran b0 avg v(xvco.b) from=$&t0 to=$&tservo
meas tran b1 avg v(xvco.b) from=$&t1 to=$&tring
meas tran bpk max v(xvco.b) from=$&tservo to=$&tring
let b90 = b0 + 0.9*(b1 - b0)
meas tran t90 when v(xvco.b)=$&b90 cross=1 from=$&tservo
let servo_overshoot_pct = 100*(bpk - b1)/(b1 - b0)
let servo_t90_ns = (t90 - tservo)*1e9

* ring: every cycle after the step against the mean before it and over the last 100 ns
let tlast = -1
meas tran tlast when v(ck)=$&vh rise=last
let tedge = vector(200)*0
let nedge = 0
let more = 1
while more
  let k = nedge + 1
  let te = -1
  meas tran te when v(ck)=$&vh rise=$&k
  let tedge[nedge] = te
  let nedge = nedge + 1
  if (te ge tlast) | (nedge ge 200)
    let more = 0
  end
end

* whole cycles in each window give the two means
let pre = vector(2)*0
let post = vector(2)*0
let fmax = 0
let j = 0
while j lt nedge - 1
  if (tedge[j] ge tring - 100e-9) & (tedge[j+1] le tring)
    let pre[0] = pre[0] + 1
    let pre[1] = pre[1] + tedge[j+1] - tedge[j]
  end
  if tedge[j] ge tend - 100e-9
    let post[0] = post[0] + 1
    let post[1] = post[1] + tedge[j+1] - tedge[j]
  end
  if tedge[j] ge tring
    let fcyc = 1/(tedge[j+1] - tedge[j])
    if fcyc gt fmax
      let fmax = fcyc
    end
    let fmhz = fcyc/1e6
    let tcyc = tedge[j]
    echo "cycle t $&tcyc f $&fmhz"
  end
  let j = j + 1
end
let fpre = pre[0]/pre[1]
let fpost = post[0]/post[1]
let ring_overshoot_pct = 100*(fmax - fpost)/(fpost - fpre)

let vctrl_40mhz_v = v40
let f_step_mhz = (fpost - fpre)/1e6
let push_pct_per_v = 100*push
echo "vctrl_40mhz_v = $&vctrl_40mhz_v"
echo "servo_overshoot_pct = $&servo_overshoot_pct"
echo "servo_t90_ns = $&servo_t90_ns"
echo "f_step_mhz = $&f_step_mhz"
echo "ring_overshoot_pct = $&ring_overshoot_pct"
echo "push_pct_per_v = $&push_pct_per_v"
.endc
.end
