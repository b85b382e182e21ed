C_INT below 0.15 pF rings at tt
===============================

What failed
-----------

With the OTA without memory we sized C_INT for a loop gain per frame of 0.2
to 0.35 at tt and tried three sizes in the lock run from power-up (schematic, copies
of the tree that differ only in C_INT, a 13 us run with EN at 3 us):

.. list-table::
   :header-rows: 1

   * - C_INT (on VCTRL)
     - g at tt, by the formula
     - overshoot_pct tt / fast_hot
     - t_lock_us tt / fast_hot
   * - 0.15 pF (0.19 pF)
     - 0.31
     - 0.016 / 0.021
     - 1.50 / 1.18
   * - 0.11 pF (0.15 pF)
     - 0.39
     - **10.7** / 0.018
     - 1.70 / 1.42
   * - 0.08 pF (0.12 pF)
     - 0.49
     - **13.4** / 0.020
     - 1.81 / 1.85

At 0.11 and 0.08 pF FOUT alternated around lock at tt for about 2 us
(9.6, 10.25, 9.6, 10.2 MHz at 0.2 us spacing) before it settled, while
fast_hot, where g is lowest, stayed clean.

Cause
-----

Two delays in the loop that the first-order formula leaves out. The VCO's
ring overshoots its final frequency by 76% of a VCTRL step at tt for about
0.2 us (vco_step, ring_overshoot_pct), because it copies the current that
charges the servo's node b, and 22% of each INT's charge arrives after the
next DCHG window (ota_slew, charge_late_pct). Each correction therefore
reaches V_C partly one or two frames late, and above g of about 0.35 at tt the
poles become complex.

Fix
---

C_INT stays at 0.15 pF, which gives g of about 0.31 at tt, 0.44 at
slow_cold and 0.20 at fast_hot at each corner's nominal-code lock point
(doc/blocks/integrator.rst). slow_cold lies above 0.35 but locked from
below without overshoot in the same runs. Bringing slow_cold under 0.35
without losing fast_hot's 0.2 waits for the ring feed and the OTA's late
charge (signoff/pending, vco-ring-feed and ota-late-charge).
