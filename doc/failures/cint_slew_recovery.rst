Loop gain against the OTA's recovery from slew
==============================================

What failed
-----------

With the 1 um input switches and C_INT at 1.09 pF the lock bench meets
loop_stability at every corner, but FOUT still creeps after lock at tt and
fast_hot, so the own row lock_drift misses there. A smaller C_INT raises
the loop gain and removes the creep, but brings back an overshoot at
slow_cold. Lock bench from power-up, schematic, ``signoff sim
signoff/omega_timebase.toml lock --corner C`` on copies of the tree that
differ only in C_INT's size:

.. list-table::
   :header-rows: 1

   * - C_INT
     - overshoot_pct tt / slow_cold / fast_hot
     - drift_pct_per_us tt / slow_cold / fast_hot
     - t_lock_us tt / slow_cold / fast_hot
   * - 1.09 pF (27 um)
     - 0.0059 / 0.0047 / 0.016
     - **0.00146** / 0.00047 / **0.0088**
     - 8.19 / 6.95 / 8.96
   * - 0.90 pF (24.5 um)
     - 0.0046 / **1.52** / 0.0050
     - 0.00054 / 0.00016 / **0.0020**
     - 6.93 / 6.93 / 7.58
   * - 0.75 pF (22.4 um)
     - 0.0055 / **3.25** / 0.0043
     - -0.00005 / 0.00023 / -0.00031
     - 5.92 / 6.61 / 6.44
   * - 0.55 pF (19.2 um)
     - 0.0064 / **7.85** / 0.0049
     - -0.00033 / -0.000004 / -0.00014
     - 3.74 / 5.84 / 4.96

Cause
-----

At slow_cold the VCO stays at its floor until VCTRL reaches about 0.4 V
and then rises to lock within another 0.1 V, so the OTA slews almost all
the way to lock. While it slews, the input pair's whole tail current
(0.8 uA) goes to one side, which takes more than the 0.5 uA that MP1
supplies, so MC1 turns off and the NMOS mirror's gates (X, Y1) fall to
about 0.26 V. A block run of the OTA alone (+0.3 V during each INT for
6 us, then -10 mV; scratch deck) shows it still sourcing for four to five
frames after its input reverses at slow_cold, about 14 fC, while the
mirror's gates recharge from the 0.1 uA output branch. With 1.09 pF the
approach through the last 0.1 V takes about ten frames and the OTA leaves
slew before lock; with less C_INT it reaches lock still slewing, and the
extra charge carries VCTRL past it. At fast_hot the loop gain per frame is
lowest (about 0.07 at 1.09 pF), so its tail still moves 0.004 to 0.009%/us
in the last 5 us of the 20 us run.

Fix
---

Not found yet: no C_INT meets both rows, so C_INT stays at 1.09 pF, which
meets the specification's loop_stability at every corner, and lock_drift
stands in signoff/pending. The way on is an OTA whose folding branches
never turn off in slew (folding current above the tail current, with the
mirror resized so that the offset row keeps its margin), which would let
C_INT come down to about 0.75 pF.
