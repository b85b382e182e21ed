OTA start-up kick running away at slow_cold
===========================================

What failed
-----------

In the lock run from power-up at slow_cold, VCTRL rose to 0.29 V within
0.5 us of EN, fell back to ground within 0.15 us and then crept up at about
40 mV/us until 7 us, so the loop locked 5.49 us after EN (.ci/run of commit
6bbd777) against 1.50 and 1.94 us at tt and fast_hot. A 13 us copy of
lock.sp that also saves the OTA's nodes (slow_cold, schematic) never settled
at all within its run.

Cause
-----

The kick follower MSU ran away. Its gate KICK was held only by MKP's 10 nA
and MKN, so it was coupled to VNB through MSU's own gate-source capacitance.
Once MSU conducted, every step of VNB lifted KICK by nearly as much and MSU
stayed on, a loop with positive feedback. In the saved run VNB went from
0.22 V to 1.04 V in 20 ns at 3.53 us, with KICK at 1.55 V, above the 1.08 V
supply. MKN then pulled KICK to ground, but the sinks carried about 1 uA,
X1 fell to ground, the tail turned off and the OTA sank its whole fold
current, which pulled VCTRL down. VNB could only return through MNX's
0.17 uA, so X1 and the loop recovered around 7 us.

The same run-away appeared at tt in a power-up run of the OTA alone (the
ota_slew timeline with INP = INN = V_R and OUT held at the 40 MHz point) as
soon as the sink diode was made four times stronger. At slow_cold the
thresholds are highest, so MSU started late and hard.

Fix
---

MSU is now a plain follower whose gate G is a diode stack (MKD on MKR, fed
with about 0.14 uA by MKP from PB). The stack's devices are small, so G
follows the supply ramp, and it cannot be lifted by VNB because it is a
diode node. MKR is 3.3 um by 8 um, so H sits 45 to 100 mV below VNB over
the corners and MSU fades out before VNB is reached, leaving about 25 nA
into the sink diode. Together with the stronger sink diode
(doc/failures/ota_vnb_settling.rst) slow_cold locks 1.36 us after EN in a
13 us copy of lock.sp, and VNB never passes its final value.
