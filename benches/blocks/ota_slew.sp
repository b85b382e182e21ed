ota_slew: OTA from power-up, slew with the whole tail on one side, reversal and linear frames

* timeline: supply ramp 0 to 2 us; slew frames (INN 0.3 V low in INT) 3 to 9 us;
* reversed frames (INN 10 mV high) 9 to 10.5 us; single linear INTs from rest, 600 ns apart, after 11 us
.param t_frames = 3u
.param t_reverse = 9u
.param t_rest = 10.5u
.param t_single = 11u
.param dv_slew = -0.3
.param dv_lin = 0.01
.param t_int = 25n
.param t_int48 = {1 / 48meg}
.param t_edge = 0.3n

* OUT held at the 40 MHz point of the corner's VCO
.param v40 = {vdd < 1.1 ? 0.61 : 0.54}

* supply from 0 in 2 us, 1 uA bias ramping with it as in the lock bench
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 10
bbias 0 ibias i = 1u * min(v(vdd) / 1.08, 1)
rbias ibias 0 100meg

* INT windows at 40 and 48 MHz on a 100 ns frame grid
vwin win 0 pulse(0 1 {t_frames} {t_edge} {t_edge} {t_int - t_edge} 100n)
vwin48 win48 0 pulse(0 1 {t_frames} {t_edge} {t_edge} {t_int48 - t_edge} 100n)

* INN step per window; the steps change sign between windows only
vstep step 0 pwl(0 {dv_slew} {t_reverse - 50n} {dv_slew} {t_reverse - 40n} {dv_lin}
+ {t_rest - 50n} {dv_lin} {t_rest - 40n} 0
+ {t_single - 50n} 0 {t_single - 40n} {dv_lin} {t_single + 50n} {dv_lin} {t_single + 60n} 0
+ {t_single + 550n} 0 {t_single + 560n} {-dv_lin} {t_single + 650n} {-dv_lin} {t_single + 660n} 0)
vstep48 step48 0 pwl(0 0 {t_single + 1150n} 0 {t_single + 1160n} {dv_lin} {t_single + 1250n} {dv_lin} {t_single + 1260n} 0
+ {t_single + 1750n} 0 {t_single + 1760n} {-dv_lin} {t_single + 1850n} {-dv_lin} {t_single + 1860n} 0)

* V_R on INP, V_R plus the step on INN, both through 1 kohm
bvr vr 0 v = v(vdd) / 2
binn inn_drive 0 v = v(vdd) / 2 + v(win) * v(step) + v(win48) * v(step48)
rinp vr inp 1k
rinn inn_drive inn 1k

xota vdd 0 inp inn out ibias ota

* OUT on the 40 MHz point through an ammeter, ramping with the supply
bhold held 0 v = {v40} * min(v(vdd) / {vdd}, 1)
vamm out held 0

.control
set num_threads=1
save i(vamm)
tran 0.1n 13.4u 0 0.5n uic

* Everything below works on a 0.1 ns grid, so times are sample counts:
* a frame is 1000 samples and an INT 250.
linearize i(vamm)
let iout = i(vamm)
let charge = integ(iout)
let step = 0.1e-9
let frame = 1000
let k_first = 30000
let k_reverse = 90000
let k_single = 110000
let n_slew = 60
let n_reverse = 15

* frame charges in fC, each frame starting with its INT
let q_slew = vector(n_slew)
let k = 0
while k < n_slew
  let a = k_first + k * frame
  let q_slew[k] = (charge[a + frame] - charge[a]) * 1e15
  let k = k + 1
end
let q_reverse = vector(n_reverse)
let k = 0
while k < n_reverse
  let a = k_reverse + k * frame
  let q_reverse[k] = (charge[a + frame] - charge[a]) * 1e15
  let k = k + 1
end

* slew: the last frame's charge, and the current that would carry it in one INT
let slew_charge = q_slew[n_slew - 1]
let slew_current = slew_charge * 1e-15 / 25e-9 * 1e9

* power-up: the first frame that carries 90% of the final slew charge
let t_bias = -1
let k = 0
while k < n_slew
  if t_bias lt 0
    if q_slew[k] ge 0.9 * slew_charge
      let t_bias = (k_first + k * frame) * step * 1e6
    end
  end
  let k = k + 1
end

* reversal: charge of the first three frames beyond three steady ones
let steady_charge = (q_reverse[n_reverse - 1] + q_reverse[n_reverse - 2] + q_reverse[n_reverse - 3]) / 3
let memory = q_reverse[0] + q_reverse[1] + q_reverse[2] - 3 * steady_charge

* follow: the first reversed INT that ends on the sinking side, as every later one does,
* and the last sample in it that is not yet sinking
let last_source = -1
let k = 0
while k < n_reverse
  if iout[k_reverse + k * frame + 240] ge 0
    let last_source = k
  end
  let k = k + 1
end
let a = k_reverse + (last_source + 1) * frame
let last_up = a - 1
let j = a
while j le a + 240
  if iout[j] ge 0
    let last_up = j
  end
  let j = j + 1
end
let follow = (last_up + 1 - k_reverse) * step * 1e9

* linear INT from rest: share of the charge after the deadline, worse sign
let late = 0
let late48 = 0
let j = 0
while j < 4
  let a = k_single + j * 6000
  let base = mean(iout[a - 1000, a])
  let b = a + 5000
  if j < 2
    let d = a + 625
  else
    let d = a + 521
  end
  let q_all = charge[b] - charge[a] - base * (b - a) * step
  let q_late = charge[b] - charge[d] - base * (b - d) * step
  let share = 100 * q_late / q_all
  if j < 2
    let late = late + (share - late) * (share gt late)
  else
    let late48 = late48 + (share - late48) * (share gt late48)
  end
  let j = j + 1
end

echo "follow_ns = $&follow"
echo "memory_fc = $&memory"
echo "charge_late_pct = $&late"
echo "charge_late48_pct = $&late48"
echo "slew_current_na = $&slew_current"
echo "slew_charge_fc = $&slew_charge"
echo "steady_charge_fc = $&steady_charge"
echo "t_bias_us = $&t_bias"
.endc
.end
