Loop overshoot with a smaller C_INT
===================================

What failed
-----------

The phase generator gives INT one VCO period, not two, which halves the
loop gain. To win it back C_INT was cut from 1.5 pF to 0.75 pF. The lock
bench at tt then gave t_lock_us = 4.62 and overshoot_pct = 0.256 against
the 0.25% of loop_stability (``signoff sim signoff/omega_timebase.toml lock
--corner tt``, schematic). With 1.5 pF the same bench had given 9.91 us and
0.059%.

Cause
-----

From VCTRL at ground the OTA slews, and each update moves VCTRL by its full
output current times T_INT over C_INT. Halving C_INT doubles that step, and
the update in which the loop leaves slewing carries VCTRL past its final
value by a fraction of a step.

Fix
---

C_INT is back at 1.5 pF. The loop gain per update is then about 0.08 at tt,
below the 0.1 that the plan asks of the integrator, but lock at tt stays
well inside 25 us. A smaller slew step with a larger linear gain (a wider
linear input range of the OTA) is the way to raise g again.
