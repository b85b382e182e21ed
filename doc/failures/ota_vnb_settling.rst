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

MPX is now two folding sources (0.68 uA) and MNX four units of 3.3 um by 38
um. The sinks' own 274 um2 stay, so this alone cut the time constant only to
about 0.9 us at tt, and PB, with MPX's larger gate on it, became the slow
node. The PB diode (MPB, MNPB) therefore runs on 0.96 uA. The kick was
replaced by a follower from a diode stack
(doc/failures/ota_kick_runaway.rst).

In a power-up run of the OTA alone (the ota_slew timeline, INP = INN = V_R,
OUT held at the 40 MHz point, schematic) VNB was within 0.6 mV of its final
value 5 us after the start at tt, 0.5 mV at slow_cold and 1.0 mV at
fast_hot, against 24, 47 and 27 mV before, and the output current changed
by at most 0.0004 nA between 8 and 13 us, against 0.11 to 0.19 nA. Copies
of lock.sp cut to 13 us (schematic, the post script run with a 9 us
minimum) gave a drift of 0.00030 %/us at tt, 0.00026 %/us at slow_cold and
-0.00027 %/us at fast_hot over 8 to 13 us, with the band met.

With CFF added (doc/failures/ota_late_charge.rst) the same 13 us copies gave
0.0011 %/us at tt, 0.00018 %/us at slow_cold and 0.00074 %/us at fast_hot,
so tt misses the 0.001 %/us by a tenth. CFF cut to 50 and 40 fF gave
-0.00075 and 0.00016 %/us at tt (50 fF gave 0.0001 %/us at fast_hot), with
the lock time unchanged at 2.73 us,
so the figure wobbles in sign at this level rather than following a slow
node. The 20 us lock bench with CFF gives -0.00006, -0.00030 and
0.000003 %/us.

The lock run is now 15 us, 12 us after EN, since lock_post asks for twice
the slowest corner's lock time (3.2 us) plus the 5 us band, 11.5 us after
EN. Its last 5 us drifted -0.00016, -0.00017 and -0.00053 %/us at tt,
slow_cold and fast_hot in the .ci/run of commit 3cf36b1.
