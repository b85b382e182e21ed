integrator_park: integrator and OTA at zero input, charge into C_INT per frame

.param vr={vdd/2}

* supply and OTA bias
Vsup sup 0 {vdd}
Rsup sup vdd 10
Ib vdd ib 1u
Rib vdd ib 100Meg

* V_R through the divider's impedance, V_C through a held 0.8 pF node
Vref ref 0 {vr}
Rvr ref vr 50k
Cvr vr 0 10f
Vsign refc ref 0
Rvc refc vc 50k
Cc0 vc 0 0.8p
Cvc vc 0 10f

* phases: INT high for 25 ns of every 100 ns frame, from standard-cell inverters
Vph ph 0 pulse(0 {vdd} 20n 0.1n 0.1n 24.9n 100n)
Xdrv1 intb ph vdd 0 sg13g2_inv_1
Xdrv2 int intb vdd 0 sg13g2_inv_1
Cint int 0 10f
Cintb intb 0 10f

* enable held high
Ren sup en 1k
Cen en 0 10f

* VCTRL wire and VCO gate load, and a test current to measure the node's capacitance
Cvctrl vctrl 0 10f
Cvco vctrl 0 20f
Ical 0 vctrl pulse(0 0 200n 1n 1n 1u 10u)

* offset source in series with the OTA's INP, zero except in its own run
Voffset inp_ota inp 0
Xota vdd 0 inp_ota inn out ib ota
Xint vdd 0 vc vr int intb en inp inn out vctrl integrator

.ic v(vctrl)={vdd/2}

.control
set num_threads=1
save v(vctrl) v(sup)

* VCTRL capacitance from a 10 nA, 1 us step with INT held low
alter @vph[pulse] = [ 0 0 20n 0.1n 0.1n 24.9n 100n ]
tran 1n 1.3u
meas tran v_a find v(vctrl) at=195n
meas tran v_b find v(vctrl) at=1195n
let level = v(sup)[0]
set high = $&level
alter @ical[pulse] = [ 0 10n 200n 1n 1n 1u 10u ]
tran 1n 1.3u
meas tran v_c find v(vctrl) at=195n
meas tran v_d find v(vctrl) at=1195n
alter @ical[pulse] = [ 0 0 200n 1n 1n 1u 10u ]
let cap = 10n * 1u / ((v_d - v_c) - (tran1.v_b - tran1.v_a))
set cvctrl = $&cap
let cap_pf = cap * 1e12
echo "cvctrl_pf = $&cap_pf"

* loop sign and gain at the corner's temperature: V_C 10 mV below V_R (a slow VCO) must raise VCTRL
alter @vph[pulse] = [ 0 $high 20n 0.1n 0.1n 24.9n 100n ]
alter vsign dc = -10m
tran 0.1n 1.22u
meas tran v_a find v(vctrl) at=410n
meas tran v_b find v(vctrl) at=1210n
let sign = (v_b - v_a) * $cvctrl / 8 * 1e15
let sign_ok = sign gt 0
echo "sign_charge_fc = $&sign"
echo "sign_ok = $&sign_ok"
alter vsign dc = 0

* slew: V_C at ground, so the OTA delivers its largest current during INT
let vneg = -v(sup)[0] / 2
alter vsign dc = $&vneg
tran 0.1n 0.62u
meas tran v_a find v(vctrl) at=410n
meas tran v_b find v(vctrl) at=510n
let slew = (v_b - v_a) * $cvctrl / 25n * 1e9
echo "slew_current_na = $&slew"
alter vsign dc = 0

* offset weight at each temperature: a 1 mV offset in series with INP against 1 mV on V_C
* The trim removes the offset at 27 C only, so the weight's move with temperature is what is left.
foreach celsius -40 27 105
  set temp = $celsius
  alter vsign dc = -10m
  tran 0.1n 1.22u
  meas tran v_a find v(vctrl) at=410n
  meas tran v_b find v(vctrl) at=1210n
  let charge = (v_b - v_a) * $cvctrl / 8 * 1e15
  set q_sign = $&charge
  alter vsign dc = 0
  tran 0.1n 1.22u
  meas tran v_a find v(vctrl) at=410n
  meas tran v_b find v(vctrl) at=1210n
  let charge = (v_b - v_a) * $cvctrl / 8 * 1e15
  set q_zero = $&charge
  alter voffset dc = 1m
  tran 0.1n 1.22u
  meas tran v_a find v(vctrl) at=410n
  meas tran v_b find v(vctrl) at=1210n
  let charge = (v_b - v_a) * $cvctrl / 8 * 1e15
  alter voffset dc = 0
  let weight = (charge - $q_zero) / (($q_sign - $q_zero) / 10)
  if $celsius lt 0
    set name = m40
  else
    set name = $celsius
  end
  echo "offset_weight_$name = $&weight"
end

alter @vph[pulse] = [ 0 0 20n 0.1n 0.1n 24.9n 100n ]

* leakage onto VCTRL with INT held low, at each temperature
set leak_worst = 0
foreach celsius -40 27 105
  set temp = $celsius
  tran 1n 1.2u
  meas tran v_a find v(vctrl) at=195n
  meas tran v_b find v(vctrl) at=1195n
  let leak = (v_b - v_a) * $cvctrl / 1u * 1e9
  if abs(leak) gt abs($leak_worst)
    set leak_worst = $&leak
  end
end
echo "leak_na = $leak_worst"

* charge per frame at zero input, frames 5 to 24
* The INT edges get 10 ns windows from 2 ns before each edge; the rest of the
* frame outside INT is the parked part.
alter @vph[pulse] = [ 0 $high 20n 0.1n 0.1n 24.9n 100n ]
set worst = 0
foreach celsius -40 27 105
  set temp = $celsius
  tran 0.1n 2.42u
  let phase = time - floor(time / 100n) * 100n
  let edges = (phase ge 18n) * (phase lt 28n) + (phase ge 43n) * (phase lt 53n)
  let outside = (phase ge 53n) + (phase lt 18n)
  let slope = deriv(v(vctrl))
  let slope_edges = slope * edges
  let slope_outside = slope * outside
  meas tran v_a find v(vctrl) at=410n
  meas tran v_b find v(vctrl) at=2410n
  meas tran dv_e integ slope_edges from=410n to=2410n
  meas tran dv_o integ slope_outside from=410n to=2410n
  let park = (v_b - v_a) * $cvctrl / 20 * 1e15
  let park_edges = dv_e * $cvctrl / 20 * 1e15
  let park_outside = dv_o * $cvctrl / 20 * 1e15
  if abs(park) gt abs($worst)
    set worst = $&park
  end
  if $celsius lt 0
    set name = m40
  else
    set name = $celsius
  end
  echo "park_charge_fc_$name = $&park"
  echo "park_edges_fc_$name = $&park_edges"
  echo "park_outside_fc_$name = $&park_outside"
end
echo "park_charge_fc_worst = $worst"
.endc
.end
