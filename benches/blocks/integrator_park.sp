integrator_park: integrator and OTA at zero input, charge into C_INT per frame

.param vr={vdd/2}

* supply and OTA bias
Vsup sup 0 {vdd}
Rsup sup vdd 10
Ib vdd ib 1u
Rib vdd ib 100Meg

* V_R through the divider's impedance, V_C through a held 1 pF node
Vref ref 0 {vr}
Rvr ref vr 50k
Cvr vr 0 10f
Vsign refc ref 0
Rvc refc vc 50k
Cc0 vc 0 1p
Cvc vc 0 10f

* phases: INT high for 25 ns of every 100 ns frame, as phase_gen makes it
Vph ph 0 pulse(0 {vdd} 20n 0.1n 0.1n 24.9n 100n)
Xdrv1 intb ph vdd 0 sg13g2_inv_1
Xdrv2 int intb vdd 0 sg13g2_inv_1
Cint int 0 10f
Cintb intb 0 10f

* enable held high
Ren sup en 1k
Cen en 0 10f

* VCTRL wire and VCO gate load
Cvctrl vctrl 0 10f
Cvco vctrl vdd 20f

Xota vdd 0 inp inn out ib ota
Xint vdd 0 vc vr int intb en inp inn out vctrl integrator

.ic v(vctrl)={vdd/2}

.control
set num_threads=1
save v(vctrl) v(sup) @n.xint.xmk1.nsg13_lv_nmos[ids]
* C_INT plus the 30 fF VCTRL load, in the const plot so every run sees it
let cint = 1.528e-12

* leakage at the corner's temperature, INT held low
alter @vph[pulse] = [ 0 0 20n 0.1n 0.1n 24.9n 100n ]
tran 1n 1.2u
meas tran vctrl_begin_v find v(vctrl) at=195n
meas tran vctrl_end_v find v(vctrl) at=1195n
let leak = -(vctrl_end_v - vctrl_begin_v) * cint / 1u * 1e9
meas tran clamp_a find @n.xint.xmk1.nsg13_lv_nmos[ids] at=1195n
let clamp_na = clamp_a * 1e9
echo "leak_na = $&leak"
echo "clamp_leak_na = $&clamp_na"
let level = v(sup)[0]
set high = $&level

* loop sign: V_C 10 mV above V_R must raise VCTRL
alter @vph[pulse] = [ 0 $high 20n 0.1n 0.1n 24.9n 100n ]
alter vsign dc = 10m
tran 1n 2.4u
meas tran vctrl_begin_v find v(vctrl) at=395n
meas tran vctrl_end_v find v(vctrl) at=2395n
let sign_fc = (vctrl_end_v - vctrl_begin_v) * cint / 20 * 1e15
let sign_ok = sign_fc gt 0
echo "sign_charge_fc = $&sign_fc"
echo "sign_ok = $&sign_ok"

* parked charge at zero input over temperature
alter vsign dc = 0
set worst = 0
foreach celsius -40 27 105
  option temp = $celsius
  let vctrl_begin_v = 0
  let vctrl_end_v = 0
  tran 1n 2.4u
  meas tran vctrl_begin_v find v(vctrl) at=395n
  meas tran vctrl_end_v find v(vctrl) at=2395n
  let park = (vctrl_end_v - vctrl_begin_v) * cint / 20 * 1e15
  let previous = $worst
  if abs(park) gt abs(previous)
    set worst = $&park
  end
  if $celsius lt 0
    echo "park_charge_fc_m40 = $&park"
  else
    echo "park_charge_fc_$celsius = $&park"
  end
end
echo "park_charge_fc_worst = $worst"
.endc
.end
