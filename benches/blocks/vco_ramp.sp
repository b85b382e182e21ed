vco_ramp: VCTRL ramp of 0.4 V/us from 0 V through the knee, the ring's cycle frequency against its static curve

* supplies, the VCO on its own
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

* control: a source through 1 kohm onto C_INT, ramp from 20 ns at 0.4 V/us
VCT vct 0 PULSE(0 1.2 20n 3u 1n 10u 20u)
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
save ck vctrl sup_v
op
let vsup_op = v(sup_v)

setplot const
let vh = op1.vsup_op/2
let rate = 0.4e6

* static curve, one transient per point from its own operating point
let vstat = vector(12)
let vstat[0] = 0
let vstat[1] = 0.15
let vstat[2] = 0.22
let vstat[3] = 0.27
let vstat[4] = 0.31
let vstat[5] = 0.35
let vstat[6] = 0.4
let vstat[7] = 0.45
let vstat[8] = 0.51
let vstat[9] = 0.58
let vstat[10] = 0.66
let vstat[11] = 0.76
let nstat = 12
let fstat = vector(nstat)*0
let flast = vector(2)
let flast[0] = 18e6
let i = 0
while i lt nstat
  let vcv = vstat[i]
  alter @VCT[pulse] = [ $&vcv $&vcv 0 1n 1n 10u 20u ]
  let tstop = 15e-9 + 5/flast[0]
  tran 50p $&tstop 0 100p
  let ta = -1
  let tn = -1
  let tb = -1
  meas tran ta when v(ck)=$&vh rise=2
  meas tran tn when v(ck)=$&vh rise=3
  meas tran tb when v(ck)=$&vh rise=last
  if (ta gt 0) & (tn gt ta) & (tb gt tn)
    let ncyc = floor((tb - ta)/(tn - ta) + 0.5)
    let fstat[i] = ncyc/(tb - ta)
    let flast[0] = fstat[i]
  end
  let fmhz = fstat[i]/1e6
  echo "static vctrl $&vcv f $&fmhz MHz"
  let i = i + 1
end

* 40 MHz point on the static curve, and the ramp's end 0.1 V above it
setplot const
let v40 = vstat[nstat-1]
let i = nstat - 2
while i ge 0
  if (fstat[i] le 40e6) & (fstat[i+1] gt 40e6)
    let v40 = vstat[i] + (40e6 - fstat[i])*(vstat[i+1] - vstat[i])/(fstat[i+1] - fstat[i])
  end
  let i = i - 1
end
let vend = v40 + 0.1
if vend gt vstat[nstat-1]
  let vend = vstat[nstat-1]
end
let tend = 20e-9 + vend/rate

* the ramp
alter @VCT[pulse] = [ 0 1.2 20n 3u 1n 10u 20u ]
tran 50p $&tend 0 100p

* every whole cycle of CK, its frequency at its middle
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

* lag: how long ago the static curve last stood at the ring's frequency
* excess: the ring over the static curve at the VCTRL it has
let lagmax = 0
let excess = 0
let tol = 0.25e6
let j = 0
while j lt nedge - 1
  let tmid = (tedge[j] + tedge[j+1])/2
  let fcyc = 1/(tedge[j+1] - tedge[j])
  let vnow = (tmid - 20e-9)*rate
  if vnow lt 0
    let vnow = 0
  end
  let veq = 0
  let fnow = fstat[0]
  let i = 0
  while i lt nstat - 1
    if fstat[i] le fcyc + tol
      let vseg = vstat[i+1]
      if fstat[i+1] gt fcyc + tol
        let vseg = vstat[i] + (fcyc + tol - fstat[i])*(vstat[i+1] - vstat[i])/(fstat[i+1] - fstat[i])
      end
      if vseg gt veq
        let veq = vseg
      end
    end
    if (vnow ge vstat[i]) & (vnow lt vstat[i+1])
      let fnow = fstat[i] + (vnow - vstat[i])*(fstat[i+1] - fstat[i])/(vstat[i+1] - vstat[i])
    end
    let i = i + 1
  end
  let lag = (vnow - veq)/rate
  if tmid lt 150e-9
    let lag = 0
    let fnow = fcyc
  end
  if lag gt lagmax
    let lagmax = lag
  end
  if fcyc - fnow gt excess
    let excess = fcyc - fnow
  end
  let fmhz = fcyc/1e6
  let fsmhz = fnow/1e6
  let lagns = lag*1e9
  echo "cycle t $&tmid vctrl $&vnow f $&fmhz static $&fsmhz lag_ns $&lagns"
  let j = j + 1
end

let vctrl_40mhz_v = v40
let ramp_lag_ns = lagmax*1e9
let ramp_excess_mhz = excess/1e6
let f_vctrl0_mhz = fstat[0]/1e6
echo "f_vctrl0_mhz = $&f_vctrl0_mhz"
echo "vctrl_40mhz_v = $&vctrl_40mhz_v"
echo "ramp_lag_ns = $&ramp_lag_ns"
echo "ramp_excess_mhz = $&ramp_excess_mhz"
.endc
.end
