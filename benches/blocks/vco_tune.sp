vco_tune: VCO tuning curve, K_VCO, supply current and lock-point VCTRL with the phase generator as its load

* supplies, the VCO on its own so that its current excludes the OTA and the load
VSUPV sup_v 0 {vdd}
RSUPV sup_v vdd_v 10
VSUPP sup_p 0 {vdd}
RSUPP sup_p vdd_p 10
VSUPO sup_o 0 {vdd}
RSUPO sup_o vdd_o 10
VDRV vdrv 0 {vdd}

* bias: the OTA's diode carries 1 uA with 100 Mohm source resistance, as in the loop fixture
IBIAS 0 ibias 1u
RBIAS ibias 0 100meg
VCM cm 0 {vdd/2}
XOTA vdd_o 0 cm cm ota_out ibias ota
COTA ota_out 0 1p

* control voltage through the integrator's output impedance, C_INT to VSS
VCT vct 0 0
RCT vct vctrl 10k
CCT vctrl 0 1.5p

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

* passives sense: rppd of 20 squares, 5.21 kohm at tt and 27 C
VRS rs 0 0.1
XRS rs 0 0 rppd w=1e-6 l=20e-6 b=0

.control
set num_threads=1
save ck fout i(VSUPV) sup_v i(VRS)
op
let vsup_op = v(sup_v)
let rsense = 0.1/(-i(VRS))

* loop vectors live in the constants plot, which every transient can see
setplot const
let vsup = op1.vsup_op
let vh = vsup/2

* Lock points of the loop over all cap DAC codes, measured on the present passives.
* They follow the passives corner, so the bench reads it from the sense resistor.
let flock = vector(2)
let flock[0] = 28.0e6
let flock[1] = 52.4e6
if op1.rsense lt 0.95*5208
  let flock[0] = 34.1e6
  let flock[1] = 63.7e6
end
if op1.rsense gt 1.05*5208
  let flock[0] = 23.2e6
  let flock[1] = 43.4e6
end

* grid: 0, 0.35 V to VDD - 0.35 V in 0.1 V steps, VDD - 0.35, VDD - 0.25, VDD
let nmid = floor((vsup - 0.7)/0.1 + 0.999999)
let npts = nmid + 4
let grid = vector(npts)*0
let fgrid = vector(npts)*0
let k = 0
while k lt nmid
  let grid[k+1] = 0.35 + 0.1*k
  let k = k + 1
end
let grid[npts-3] = vsup - 0.35
let grid[npts-2] = vsup - 0.25
let grid[npts-1] = vsup

* one transient per point, six periods of the previous point's frequency
* state: last f, start flag, CK over FOUT frequency at VDD
let state = vector(3)*0
let state[0] = 18e6
let state[1] = 1
let i = 0
while i lt npts
  let vcv = grid[i]
  alter VCT dc = $&vcv
  let tstop = 15e-9 + 6/state[0]
  if i eq npts - 1
    let tstop = 15e-9 + 17/state[0]
  end
  tran 50p $&tstop 0 100p
  let ta = -1
  let tn = -1
  let tb = -1
  meas tran ta when v(ck)=$&vh rise=2
  meas tran tn when v(ck)=$&vh rise=3
  meas tran tb when v(ck)=$&vh rise=last
  if (ta gt 0) & (tn gt ta) & (tb gt tn)
    let ncyc = floor((tb - ta)/(tn - ta) + 0.5)
    let fgrid[i] = ncyc/(tb - ta)
    let state[0] = fgrid[i]
  else
    let fgrid[i] = 0
    let state[1] = 0
  end
  if i eq npts - 1
    let fa = -1
    let fc = -1
    let fb = -1
    meas tran fa when v(fout)=$&vh rise=2
    meas tran fc when v(fout)=$&vh rise=3
    meas tran fb when v(fout)=$&vh rise=last
    if (fa gt 0) & (fc gt fa) & (fb gt fc)
      let nfout = floor((fb - fa)/(fc - fa) + 0.5)
      let state[2] = fgrid[i]*(fb - fa)/nfout
    end
  end
  let fmhz = fgrid[i]/1e6
  echo "point vctrl $&vcv f $&fmhz MHz"
  let i = i + 1
end

* crossings of the rising curve, interpolated on the grid
setplot const
let ftarget = vector(3)
let ftarget[0] = 40e6
let ftarget[1] = flock[0]
let ftarget[2] = flock[1]
let vcross = vector(3)*0 - 2
let j = 0
while j lt 3
  let i = 0
  while i lt npts - 1
    if (fgrid[i] le ftarget[j]) & (fgrid[i+1] gt ftarget[j]) & (vcross[j] lt -1)
      let vcross[j] = grid[i] + (ftarget[j] - fgrid[i])*(grid[i+1] - grid[i])/(fgrid[i+1] - fgrid[i])
    end
    let i = i + 1
  end
  let j = j + 1
end
let v40 = vcross[0]

* largest slope between grid points inside 0.35 V to VDD - 0.35 V
let kmax = 0
let i = 1
while i lt npts - 3
  let kpair = (fgrid[i+1] - fgrid[i])/(grid[i+1] - grid[i])
  if kpair gt kmax
    let kmax = kpair
  end
  let i = i + 1
end

* K_VCO, frequency and supply current at the 40 MHz point, from runs 20 mV either side
let fside = vector(2)*0
let iside = vector(2)*0
let j = 0
while j lt 2
  let vcv = v40 + 0.04*j - 0.02
  alter VCT dc = $&vcv
  tran 50p 180n 0 100p
  let ta = -1
  let tn = -1
  let tb = -1
  meas tran ta when v(ck)=$&vh rise=2
  meas tran tn when v(ck)=$&vh rise=3
  meas tran tb when v(ck)=$&vh rise=last
  meas tran isup avg i(VSUPV) from=$&ta to=$&tb
  let ncyc = floor((tb - ta)/(tn - ta) + 0.5)
  let fside[j] = ncyc/(tb - ta)
  let iside[j] = -isup
  let j = j + 1
end

setplot const
let kvco = (fside[1] - fside[0])/0.04
if kvco gt kmax
  let kmax = kvco
end
let f_vctrl0_mhz = fgrid[0]/1e6
let vctrl_40mhz_v = v40
let f_at_vctrl_40mhz_mhz = (fside[0] + fside[1])/2e6
let kvco_mhz_per_v = kvco/1e6
let kvco_max_mhz_per_v = kmax/1e6
let f_top_mhz = fgrid[npts-2]/1e6
let f_max_mhz = fgrid[npts-1]/1e6
let idd_ua = (iside[0] + iside[1])/2*1e6
let f_lock_low_mhz = flock[0]/1e6
let f_lock_high_mhz = flock[1]/1e6
let vctrl_lock_low_v = vcross[1]
let vctrl_lock_high_v = vcross[2]
let fout_ratio_at_fmax = state[2]
let start_ok = state[1]
echo "f_vctrl0_mhz = $&f_vctrl0_mhz"
echo "vctrl_40mhz_v = $&vctrl_40mhz_v"
echo "f_at_vctrl_40mhz_mhz = $&f_at_vctrl_40mhz_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "kvco_max_mhz_per_v = $&kvco_max_mhz_per_v"
echo "f_top_mhz = $&f_top_mhz"
echo "f_max_mhz = $&f_max_mhz"
echo "idd_ua = $&idd_ua"
echo "f_lock_low_mhz = $&f_lock_low_mhz"
echo "f_lock_high_mhz = $&f_lock_high_mhz"
echo "vctrl_lock_low_v = $&vctrl_lock_low_v"
echo "vctrl_lock_high_v = $&vctrl_lock_high_v"
echo "fout_ratio_at_fmax = $&fout_ratio_at_fmax"
echo "start_ok = $&start_ok"
.endc
.end
