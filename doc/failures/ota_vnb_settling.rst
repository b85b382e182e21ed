OTA sink bias still settling after lock
=======================================

What failed
-----------

In the lock run from power-up FOUT kept rising by about 0.01 %/us from 5 to
10 us after EN at tt and fast_hot, although it had locked 1.2 to 1.9 us after
EN (lock trials of 13 us with C_INT of 0.08 to 0.15 pF, schematic). From an
operating point the same loop settled within about 2 us (loop_sign at tt).

Cause
-----

The OTA's sink gate VNB settles slowly after the supply ramp. Saved in a
lock run at tt (a copy of lock.sp that also writes the OTA's bias nodes,
C_INT of 0.15 pF), VNB was 0.2026 V 1 us after EN, 0.2530 V at 3 us,
0.2642 V at 5 us, 0.2662 V at 7 us and 0.2666 V at 9.9 us, a time constant
of about 1.8 us, while PB, VCP, VCN and the VCO's pbias had settled to
within 1 mV by 1 us after EN. VNB carries about 470 um2 of L = 38 um gate,
and once the kick (MSU) releases, about 80 mV below its final value, only
MPX's 170 nA into the diode MNX charges it. The loop follows the OTA's
systematic output current as VNB settles, so FOUT creeps.

Fix
---

Not made yet. A kick that releases nearer the final value, or a diode
branch of more current (MPX a whole folding source and MNX twice as wide
shortens the time constant to about 0.6 of today's), must keep the offset
and the output range. The lock run stays 20 us long, whose last 5 us begin
12 us after EN, when VNB is within about 0.1 mV of its final value.
