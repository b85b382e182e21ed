VCO transconductor loop rang after a VCTRL step
===============================================

What failed
-----------

The loop that holds node b at VCTRL (MT, MD, the PMOS output MP1 to MP5 and
R1) was underdamped. A 20 mV step on VCTRL overshot at b by 36% at fast_hot
(VCTRL = 0.55 V) and by 45% near the top of the range (0.95 V), and a 200 mV
step by 34%. The VCO would have carried that ringing into the DCHG window of
the next frame.

Cause
-----

Two poles sit close together. Node x, MT's drain, is the high-impedance one
and carries the gates of MP1 to MP5 and MPC. Node b has R1 (900 kohm, with the
parasitic capacitance of its 1731 um of rppd), MD's gate and the drains of MP1
to MP5, and its pole lies near 4 MHz. With MT at 0.067 uA the loop still
crosses unity above that.

Fix
---

CC1, a 20 fF MIM capacitor from x to b, splits the two poles. The 20 mV step
now overshoots by 13% at fast_hot and 14% at slow_cold and reaches 90% in
about 60 ns, which is about the time from the end of INT to the end of the
next DCHG window (62 ns at 40 MHz). 50 fF removed the overshoot but took
120 ns.

Runs: scratch decks stab, stab3 and stab6 (transistor schematic with the
phase generator, fast_hot and slow_cold) in the VCO run folder.
