OTA charge landing after the INT
================================

What failed
-----------

In the linear range 19.7 to 28.5% of an INT's charge landed later than
37.5 ns after the INT at 40 MHz, and 29 to 36% at 48 MHz, against 10%
(ota_slew at tt, slow_cold and fast_hot, schematic, with the new start-up
of doc/failures/ota_kick_runaway.rst).

Cause
-----

The OUT side only carries M2's share of the signal at once. The other half
reaches OUT when the servo has raised the tail, and that loop passes X1
with CC, the pair's source nodes (about 140 fF of Cgs behind 78 kOhm each)
and F1, so it settles over about 30 ns. The pair runs at 0.15 uA with
100 um2 of gate for the offset, so its source pole cannot be made faster.

Fix
---

A capacitor CFF from INN to X1 steps X1 with INN, so the tail follows INN
within the INT and the servo only trims what is left. Scratch copies of the
OTA with an ideal capacitor in place of CFF (ota_slew, schematic) gave:

.. list-table::
   :header-rows: 1

   * - CFF
     - charge_late_pct (tt / slow_cold / fast_hot)
     - charge_late48_pct
     - follow_ns
   * - none
     - 23.0 / 19.7 / 28.5
     - 31.7 / 29.0 / 35.8
     - 12.8 / 9.5 / 19.1
   * - 20 fF
     - 15.2 / 13.4 / 18.7
     - 20.6 / 19.0 / 23.5
     - 3.1 / 2.1 / 5.8
   * - 33 fF
     - 11.2 / 10.0 / 13.9
     - 15.3 / 14.0 / 18.0
     - 2.5 / 2.0 / 4.8
   * - 50 fF
     - 6.5 / 5.8 / 8.9
     - 9.6 / 8.6 / 12.4
     - 2.5 / 2.2 / 4.7
   * - 66 fF
     - 2.8 / 2.2 / 5.0
     - 5.4 / 4.3 / 8.3
     - 2.7 / 2.4 / 4.8

The schematic's CFF is a cap_cmim of 6.6 um by 6.6 um, which gives 2.7 /
0.8 / 6.4% (5.3 / 2.7 / 9.8% at 48 MHz), and 7.1% at ss_hot_low, the worst
crossing. It has costs. A 0.3 V slew step of INN also pulls X1 down, so a
slewing frame carries 5.1 to 5.8 fC instead of 8.1 to 8.4 fC, and the lock
run from power-up locks 0.3 to 0.8 us later. memory_fc went from -0.03 to
-0.47 fC to -0.70 to -0.84 fC, and the offset's weight at V_C from 4.1 to 4.8
to 4.1 to 5.0 (integrator_park). In lock.sp copies cut to 13 us the drift
over 8 to 13 us at tt read 0.0011 %/us against 0.00030 %/us without CFF
(doc/failures/ota_vnb_settling.rst). A 50 fF CFF read -0.00075 %/us there
but leaves about 12% at 48 MHz at fast_hot.
