Park buffer swinging across the rail
====================================

What failed
-----------

After lock at tt, FOUT wandered by about 0.4% in a sawtooth with a period
of about 3.3 us: a jump up within 0.3 us, then a slow fall (lock bench,
schematic, the lead's copy of the CI run of commit 04ea823, 10 to 20 us
after EN). That wander is most of lock_drift's figure, and it also keeps
the supply and trim runs from settling in their windows.

A 5 us loop run from near lock at tt, with the nominal codes and the
integrator's inner nodes saved (a scratch deck outside the repository, on
the netlists of commit 1d76e5a), shows why. PARK, the clamp's inner node,
should sit at VCTRL (0.53 V). Instead it jumps to 1.18 V within 0.4 us of
EN and then falls at about 0.3 V/us, through VCTRL at 4 us and on to
0.34 V at 4.8 us. FOUT moved by -0.08% while PARK crossed VCTRL, with the
OTA's inputs unchanged.

Cause
-----

The two-stage park buffer runs on 50 to 100 nA into the 0.2 pF of CP, so
it slews at about 0.3 V/us. The kick at EN's edge throws PARK to the rail,
and the buffer then slews through its target and past it, a large-signal
swing that repeats every few microseconds. While PARK sits hundreds of
millivolts from VCTRL, the clamp's off switch MK1 leaks a few picoamps onto
C_INT, and that leakage changes sign each time PARK crosses VCTRL. At a
loop gain of about 0.1 per frame the loop follows it.

Fix
---

Not landed yet. The output switch now keeps the OTA on C_INT whenever EN is
high, so OUT sits at VCTRL to within the switch's drop. A third switch
(MK3, an NMOS of 0.3 um by 0.13 um with its gate on EN) from PARK to OUT
holds the inner node there without any buffer, as in a T-switch, and the
buffer with its bias goes.

The same 5 us scratch run with that change (buffer removed, CP kept) held
PARK within 0.05 mV of VCTRL from 0.2 us on, and FOUT rose smoothly towards
lock with no wander in those 5 us: 9.455 MHz at 1.2 us, 9.830 at 3 us and 9.906 at
4.8 us after EN, against 9.90 MHz with the buffer at 3 to 4 us followed by
the fall above. In the first nanoseconds CP (0.2 pF, at 0 V with EN low)
shared its charge with C_INT and pulled VCTRL from 0.532 V to 0.46 V, so CP
goes as well.

The integrator_park bench on that change (MK3 added, buffer, CC and CP
removed; schematic, on a side branch that is not merged) shows its cost.
MK2, the clamp's off switch from PARK to VSS, now leaks out of OUT through
MK3, so the steady current onto VCTRL grew from -0.17 to -0.29 nA at tt and
from -0.39 to -1.10 nA at fast_hot, and the charge per frame at 105 C from
-0.015 to -0.027 fC at tt and from -0.035 to -0.106 fC at fast_hot, against
0.15 nA and 0.015 fC. The T-switch therefore needs an MK2 that leaks far
less (for example two stacked minimum-L devices), or a buffer that holds
PARK without slewing across VCTRL, before it can replace the buffer in
design/integrator.sch.
