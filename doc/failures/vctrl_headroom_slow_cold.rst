VCTRL below the OTA's output range at slow_cold
===============================================

What failed
-----------

With C_INT at 0.75 pF the loop overshot by 3.15% at slow_cold after its slew
from ground (lock bench, ``signoff sim signoff/omega_timebase.toml lock
--corner slow_cold``, schematic), against 0.25%. VCTRL settled at 0.37 V at
the nominal codes. With C_INT back at 1.5 pF the same bench gives 0.030%,
but the supply bench at slow_cold gives 2.02 %/V against 1.5 %/V, with VCTRL
at 0.43, 0.58 and 0.72 V at 1.08, 1.2 and 1.32 V.

Cause
-----

At ss, 1.08 V and -40 C the VCO needs VCTRL = 0.263 V for 40 MHz and
0.37 V for the 33 MHz that the nominal codes give (vco_tune, lock). The OTA
keeps every device saturated with 50 mV to spare only from 0.47 to 0.77 V
there (ota_dc), because its NMOS cascode mirror needs a gate-source voltage
plus a saturation voltage. Below 0.47 V the output devices leave
saturation, so the OTA's output current at equal inputs is no longer zero.
The output stays on C_INT for the whole frame, so that current acts during
the three periods outside INT as well. With the larger slew step of the
smaller C_INT this showed as overshoot. The supply slope is 1.9 %/V above
1.2 V too, where VCTRL is inside the OTA's range, so the headroom is not
the whole cause of the supply figure, and that part is not isolated yet.

Across the corners the VCO's 40 MHz point runs from 0.26 V (slow_cold) to
0.93 V (fast_hot), mostly because the supply and the control PMOS's
threshold move VDD - VCTRL directly.

Fix
---

Open. The OTA needs a low-voltage cascode mirror on its NMOS side, and the
VCO's 40 MHz point must move up at slow_cold without leaving the OTA's upper
range at fast_hot. The rows that this moves stay in signoff/pending.
