VCO control copy behind an RC on its gate
=========================================

What failed
-----------

To keep the ring from copying the current that charges node b (design
review R37), MPC's gate was fed from x through an rppd. With R1's own
geometry (0.5 by 1731 um, no MIM) and CC1 cut to 10 fF, a 50 mV step at the
40 MHz point overshot by only 1.0% on the ring (vco_step deck, tt) and the
servo by 4.8%, with a 90% time of 83 ns. On the 0.4 V/us ramp, however, the
ring lagged its static curve by 232 ns at slow_cold even with the clamp on
x in place, against 28 ns without the RC.

Cause
-----

The RC filters the gate voltage, while MPC's current is exponential in it.
Above the knee the two differ little and the RC cancels the charging
current of b as intended. Through the knee, MP's current rises from a few
nanoamperes by a factor of ten or more, x falls by about 0.1 V, and the
filtered gate follows about one time constant (100 to 125 ns) later, so the
copy's onset is delayed by that much and more. The rppd also loads x with
its own 80 fF at slow signals, which slows x through the knee.

A shorter rppd with a MIM (250 kohm and 0.5 pF) loaded x five times more:
the servo's 90% time grew to 118 ns and the ring took more than 450 ns to
settle after a step. R1's geometry with a 25 fF MIM added a slow tail of
the same kind.

Fix
---

None on the gate. The RC was removed and the R37 fault is open
(vco_copy_charges_b.rst).

Runs: the vco_step and vco_ramp decks on the variants f, f2, f2a, f4a, n1
and v1 in the VCO run folder (build/helpers/vco/s).
