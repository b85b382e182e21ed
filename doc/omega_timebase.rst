Omega-Timebase top level
========================

The top level (design/omega_timebase.spice) wires the seven leaf cells into
the frequency-locked loop. Each 100 ns frame of four VCO periods the RC
network samples how far C0 has discharged in one VCO period, the integrator
puts the difference from V_R on C_INT, and VCTRL trims the VCO. In lock
the VCO period equals R0 C0 ln(1 + R1/R2), so FOUT = f_VCO/4 = 10 MHz at
the nominal codes at tt.

Frame as built
--------------

.. list-table::
   :header-rows: 1

   * - CK period
     - Phase
     - What happens
   * - 1 (state 00)
     - RST
     - RST_B low, C0 charged to VDD
   * - 2 and 3 (falling edge to falling edge)
     - DCHG
     - C0 discharges through R0 for exactly one CK period
   * - 4 (state 10)
     - INT
     - V_C on the OTA's INP, V_R on INN, the OTA charges C_INT

DCHG starts and ends on CK's falling edges, so there is half a period
between RST and DCHG and between DCHG and INT. INT therefore lasts one
period, the plan's fallback, which halves the loop gain and the time that C0
must hold V_C. The OTA output stays on C_INT for the whole frame, and
outside INT both its inputs sit on V_R (doc/blocks/integrator.rst). A
random offset then counts four times in V_C - V_R, once for each period,
and its drift over temperature is trimmed out only at 27 C.

Loop gain
---------

With INT of 25 ns and C_INT of 1.5 pF the gain per update is about 0.08
at tt, from the integrator's measured charge per frame (integrator_park,
sign_charge_fc) and K_VCO of -93 MHz/V (vco_tune). A smaller C_INT was
tried and overshot (doc/failures/cint_overshoot.rst). The loop is stable for
g below 2 and settles without ringing for g below 1.

Codes
-----

design/nominal_codes.spice holds the nominal codes once: coarse 22, fine 16
and TC 8. Coarse 22 is the code nearest 10 MHz at tt in the dac_codes bench.
The same file is read by the benches and the trim command, and later gives
the test controller's reset values.

Wire loads
----------

Until the core is drawn, each leaf carries 2 fF on its inner nets (CW
capacitors, dropped from the LVS netlist by xschem's lvs_ignore) and the top
level adds 10 fF on VC, VR, VCTRL, CK and each phase line and 2 fF on the
OTA's three nets. The kit's sg13_lv subcircuits compute ad, as, pd and ps
from w and ng when they are not given, so every transistor has junction
areas. This was checked once per block in an operating point (for example
2.9 fF on the OTA's output cascode drain).

Loop benches
------------

Every loop bench includes benches/loop_fixture.spice, which feeds the top
level through a 10 ohm supply with 100 pF of decoupling, an EN edge of 1 ns
through 1 kohm, a 1 uA bias with 100 Mohm source resistance and code pins
through 1 kohm, and loads FOUT with 100 fF.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figures
   * - lock
     - 32 us from EN rising at 1 us with VCTRL at ground
     - t_lock_us, f_err_pct, overshoot_pct
   * - powerup
     - supply from 0 V in 2 us with every node at 0 V, EN at 3 us, 35 us
     - t_lock_us, counted from the start of the ramp
   * - supply
     - lock at 1.2 V, then plateaus at 1.08 V and 1.32 V, 32 us at 27 C
     - sens_pct_per_v
   * - current
     - the lock run at tt
     - idd_ua, mean of the VDD pin current over the last 50 FOUT periods
   * - trim
     - command: VCO curves, VC capacitance at every code, six loop runs of 12 us
     - search_f0_err_pct, temp_err_pct at -40, -10, 60 and 105 C

The post scripts (benches/lock_post.py, benches/supply_post.py, on
omega/measure.py) take the frequency of every FOUT cycle from its rising
edges at VDD/2. The final frequency is the mean over the last 5 us.
t_lock is the end of the last cycle outside 0.5% of it. The overshoot is the
largest deviation after the first cycle that reaches the final value. They
print nothing, and exit with an error, unless the run lasted 30 us or more,
FOUT ends within 30% of 10 MHz, VCTRL ends 0.1 V or more from both rails and
every cycle of the last 5 us lies inside the 0.5% band, so a loop stuck at a
rail can't pass.

Trim search
-----------

Until the model exists the trim bench (benches/trim.py) finds the f0 code
on the transistors. One locked run at coarse 22 and fine 0 gives the scale,
an AC run gives the VC node's capacitance at every coarse code (fine 0) and
at every fine code, and the frequency of each code is predicted as
f_run C(run)/C(code). A binary search over the coarse code with fine at
zero finds the largest coarse code still at or above 10 MHz, then one over
the fine code finds the nearest fine code, because the fine section can
only lower f. A second locked run at that code gives search_f0_err_pct.
Four more locked runs at -40, -10, 60 and 105 C, at the corner's supply and
with the TC code at its nominal value, give temp_err_pct against 10 MHz.
Each run starts with VCTRL where the VCO alone runs at 40 MHz at that
temperature, so it needs only a few microseconds to lock.
