Charge injection of the INP switches
====================================

What failed
-----------

The first integrator used 1 um NMOS and 2 um PMOS devices in each INP
switch. At zero input, integrator_park at tt put charge into
C_INT each frame (-0.19 to -0.23 fC over -40 to 105 C), four times the 0.05 fC budget.

Cause
-----

The PMOS had twice the overlap capacitance and about twice the channel
charge of the NMOS. At each INT edge the two complementary gate swings
therefore left a net charge on INP and on the held V_C node. The OTA
integrates INP against INN, and INN sees no such step.

Fix
---

Equal NMOS and PMOS widths of 0.5 um at minimum L in all three switch
pairs, so the overlap and channel charges of each pair cancel. The worst
park charge is now 0.021 fC at tt and slow_cold and -0.022 fC at fast_hot.
Narrower switches settle more slowly, but the loop-sign run still delivers
80% of Gm T_INT (V_C - V_R) at tt.
