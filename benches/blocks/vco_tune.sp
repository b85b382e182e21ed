vco_tune: VCO tuning curve, K_VCO and supply current with the phase generator as its load

* supplies, one for the VCO so that its current is its own
VSUPV sup_v 0 {vdd}
RSUPV sup_v vdd_v 10
VSUPP sup_p 0 {vdd}
RSUPP sup_p vdd_p 10
VDRV vdrv 0 {vdd}

* control voltage through the integrator's output impedance
VCT vct 0 0.6
RCT vct vctrl 10k
CCT vctrl sup_v 1.5p

* enable from a standard cell, shared with the phase generator
VEN en_src 0 PULSE(0 {vdd} 2n 100p 100p 1 2)
XDEN en en_src vdrv 0 sg13g2_buf_1

* device under test and its load
XVCO vdd_v 0 vctrl en ck vco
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
save ck i(VSUPV) sup_v
op
let vsup_op = v(sup_v)

* keep the loop's vectors in the constants plot, which every transient can see
setplot const
let vsup = op1.vsup_op
let vh = vsup/2

* grid: 0, 0.2 to VDD - 0.2 in 0.1 V steps, VDD
let nmid = floor((vsup - 0.45)/0.1 + 0.999999)
let npts = nmid + 3
let grid = vector(npts)*0
let fgrid = vector(npts)*0
let k = 0
while k lt nmid
  let grid[k+1] = 0.2 + 0.1*k
  let k = k + 1
end
let grid[npts-2] = vsup - 0.2
let grid[npts-1] = vsup

* one short transient per point, long enough for eight periods
let state = vector(4)*0
let state[0] = 100e6
let state[1] = 1
let i = 0
while i lt npts
  let vcv = grid[i]
  alter VCT dc = $&vcv
  let tstop = 20e-9 + 8/(0.6*state[0])
  if tstop lt 300e-9
    let tstop = 300e-9
  end
  if tstop gt 2e-6
    let tstop = 2e-6
  end
  tran 50p $&tstop 0 100p
  let ta = -1
  let tn = -1
  let tb = -1
  meas tran ta when v(ck)=$&vh rise=3
  meas tran tn when v(ck)=$&vh rise=4
  meas tran tb when v(ck)=$&vh rise=last
  if (ta gt 0) & (tn gt ta) & (tb gt tn)
    let ncyc = floor((tb - ta)/(tn - ta) + 0.5)
    let fgrid[i] = ncyc/(tb - ta)
    let state[0] = fgrid[i]
  else
    let fgrid[i] = 0
    let state[1] = 0
  end
  let fmhz = fgrid[i]/1e6
  echo "point vctrl $&vcv f $&fmhz MHz"
  let i = i + 1
end

* 40 MHz crossing, interpolated
setplot const
let v40 = -1
let i = 0
while i lt npts - 1
  if (fgrid[i] ge 40e6) & (fgrid[i+1] lt 40e6) & (v40 lt 0)
    let v40 = grid[i] + (40e6 - fgrid[i])*(grid[i+1] - grid[i])/(fgrid[i+1] - fgrid[i])
  end
  let i = i + 1
end

* largest slope on the grid where f is 30 to 55 MHz
let kmax = 0
let i = 0
while i lt npts - 1
  let fmid = (fgrid[i] + fgrid[i+1])/2
  if (grid[i] ge 0.2) & (grid[i+1] le vsup - 0.2 + 1e-6) & (fmid ge 30e6) & (fmid le 55e6)
    let kpair = abs(fgrid[i+1] - fgrid[i])/(grid[i+1] - grid[i])
    if kpair gt kmax
      let kmax = kpair
    end
  end
  let i = i + 1
end

* K_VCO and current at the crossing, from three more points
let fside = vector(2)*0
let res = vector(4)*0
let j = 0
while j lt 3
  let vcv = v40 + 0.02*(j - 1)
  alter VCT dc = $&vcv
  tran 50p 300n 0 100p
  let ta = -1
  let tn = -1
  let tb = -1
  let tf = -1
  meas tran ta when v(ck)=$&vh rise=3
  meas tran tn when v(ck)=$&vh rise=4
  meas tran tb when v(ck)=$&vh rise=last
  meas tran tf when v(ck)=$&vh fall=3
  meas tran t1 when v(ck)=$&vh rise=1
  meas tran isup avg i(VSUPV) from=$&ta to=$&tb
  let ncyc = floor((tb - ta)/(tn - ta) + 0.5)
  let fj = ncyc/(tb - ta)
  if j eq 0
    let fside[0] = fj
  end
  if j eq 2
    let fside[1] = fj
  end
  if j eq 1
    let res[0] = -isup*1e6
    let res[1] = fj/1e6
    let res[2] = 100*(tf - ta)*fj
    let res[3] = (t1 - 2e-9)*1e9
  end
  let j = j + 1
end

setplot const
let kvco = (fside[1] - fside[0])/0.04
if abs(kvco) gt kmax
  let kmax = abs(kvco)
end
let f_vctrl0_mhz = fgrid[0]/1e6
let f_vctrlvdd_mhz = fgrid[npts-1]/1e6
let vctrl_40mhz_v = v40
let kvco_mhz_per_v = kvco/1e6
let kvco_max_mhz_per_v = kmax/1e6
let idd_ua = res[0]
let f40_mhz = res[1]
let ck_duty_pct = res[2]
let start_ns = res[3]
let start_ok = state[1]
echo "f_vctrl0_mhz = $&f_vctrl0_mhz"
echo "f_vctrlvdd_mhz = $&f_vctrlvdd_mhz"
echo "vctrl_40mhz_v = $&vctrl_40mhz_v"
echo "f_at_vctrl_40mhz_mhz = $&f40_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "kvco_max_mhz_per_v = $&kvco_max_mhz_per_v"
echo "idd_ua = $&idd_ua"
echo "ck_duty_pct = $&ck_duty_pct"
echo "start_ns = $&start_ns"
echo "start_ok = $&start_ok"
.endc
.end
