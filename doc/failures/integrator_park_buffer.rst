Integrator park buffer offset
=============================

What failed
-----------

The first park buffer, an NMOS pair with a PMOS mirror and NMOS cascodes on
the pair whose gates sat on VCTRL, followed VCTRL with an error of 2.3 mV at
tt and up to 21 mV at fast_hot with VCTRL at 0.35 V (operating point of the
integrator with the OTA, schematic). The OTA's output node carries about
15 fF, so each mV of error between PARK and VCTRL puts 0.015 fC into C_INT
at every INT, the whole budget.

Cause
-----

The cascodes' gates on VCTRL left the pair with only 20 to 60 mV of
drain-source voltage, so the pair ran in triode, and the single stage's gain
of a few tens could not cover the mirror's unequal drains.

Fix
---

A two-stage buffer: the NMOS pair MB1/MB2 on the PMOS mirror MBL1/MBL2, then
the PMOS stage MBO with a Miller capacitor. MBO carries twice the mirror's
current in two of its fingers, so at balance BY sits where BX does and the
first stage has no systematic offset. The error is now below 0.1 mV for
VCTRL from 0.35 V to VDD - 0.35 V at the three corners (operating point,
schematic).
