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

First tried, on a side branch that was not merged: a third switch MK3 (an
NMOS of 0.3 um by 0.13 um with its gate on EN) from PARK to OUT, which sits
at VCTRL while EN is high, in place of the buffer, as in a T-switch. A 5 us
scratch loop run from near lock at tt held PARK within 0.05 mV of VCTRL and
FOUT rose towards lock with no wander (9.455, 9.830 and 9.906 MHz at 1.2, 3
and 4.8 us after EN). But MK2, the off switch from PARK to VSS, then leaked
out of OUT through MK3: integrator_park gave -0.29 nA onto VCTRL at tt and
-1.10 nA at fast_hot, and -0.106 fC per frame at 105 C at fast_hot, against
0.15 nA and 0.015 fC.

Landed: the clamp is one thick-oxide NMOS (sg13_hv_nmos, 0.3 um by
0.45 um) from VCTRL to VSS with its gate on EN_B, and PARK, the buffer,
CC and CP are gone. Its threshold is high enough that it does not need an
inner node held near VCTRL: with 0.55 V across it and its gate at 0 V it
leaks 15 pA at the fast corner and 105 C, 2.6 pA at tt, against 0.65 nA
for the thin-oxide 0.3 um by 0.13 um switch (operating point of the single
devices, scratch deck). On, with EN low, it is about 20 kOhm at 1.08 V of
gate drive, ample for clamping 1.1 pF while EN is low.

integrator_park with it (schematic, ``signoff sim
signoff/omega_timebase.toml integrator_park --corner C``) gives the same
figures as with the buffer, because they are nearly all the OTA's
systematic output current: -0.18, 0.11 and -0.40 nA onto VCTRL at tt,
slow_cold and fast_hot, and -0.0148, 0.0224 and -0.0362 fC per frame at
worst. Those stand in signoff/pending (integrator-park) with the OTA.
