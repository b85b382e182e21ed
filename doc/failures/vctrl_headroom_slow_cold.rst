VCTRL below the OTA's output range at slow_cold
===============================================

What failed
-----------

At slow_cold the loop locks, but after its slew from ground FOUT overshoots
by 3.15% (lock bench) and 3.38% (powerup bench), against 0.25%
(``signoff sim signoff/omega_timebase.toml lock --corner slow_cold`` and the
same for powerup, schematic, with C_INT at 0.75 pF). VCTRL settles at
0.368 V at the nominal codes.

Cause
-----

At ss, 1.08 V and -40 C the VCO needs VCTRL = 0.263 V for 40 MHz and
0.37 V for the 33 MHz that the nominal codes give (vco_tune). The OTA keeps
every device saturated with 50 mV to spare only from 0.47 to 0.77 V there
(ota_dc), because its NMOS cascode mirror needs a gate-source voltage plus
a saturation voltage. Below 0.47 V the output devices leave saturation, so
the OTA's output current at equal inputs is no longer zero. Because the
output stays on C_INT for the whole frame, that current acts during the
three periods outside INT, and the loop both overshoots and locks with a
static error.

Across the corners the VCO's 40 MHz point runs from 0.26 V (slow_cold) to
0.93 V (fast_hot), mostly because the supply and the control PMOS's
threshold move VDD - VCTRL directly.

Fix
---

Open. The OTA needs a low-voltage cascode mirror on its NMOS side, and the
VCO's 40 MHz point must move up at slow_cold without leaving the OTA's upper
range at fast_hot. The rows that this moves stay in signoff/pending.
