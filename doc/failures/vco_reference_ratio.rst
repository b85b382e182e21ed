VCO reference mirrors drifted over the corners
==============================================

What failed
-----------

The first cut kept the ring of the old VCO, whose PMOS bias came from a
quarter-size NMOS copy (0.25 um wide against the 1 um starving NMOS) into a
0.4 um PMOS diode. Fed with a fixed current of 0.5 uA into its NMOS diode, that
ring ran at 15.8 MHz at slow_cold and 25.4 MHz at ff_cold_low, which is wider
than the 15 to 25 MHz the floor may use at VCTRL = 0 before any mismatch.

Cause
-----

The narrow copies do not hold their width ratio over process and temperature.
A DC check of a 0.5 um NMOS against a 1 um one, both 0.5 um long, gave 0.65 to
1.15 times the nominal 1:2 ratio over tt, slow_cold and fast_hot. With both
sides fed from equal-size diodes the same ring spread only from 15.7 to
18.8 MHz.

Fix
---

Every reference diode and copy is now a series stack of the ring's own
starving unit: nb is eight 0.6/0.5 um NMOS in series, its copy MQ is the same,
and pb is ten 1/0.4 um PMOS in series. A stack of four units held its ratio to
one unit within 1.32 to 1.38 (NMOS) and 1.05 to 1.13 (PMOS) over seven
corners, and the ring with these stacks runs from 33.5 to 43.2 MHz at 0.1 uA
into nb over the corners. The offset of the stacks is constant, so the floor
and K_VCO are simply set with it.

Runs: scratch decks ring_i, mir and mir2 (transistor schematics, seven corners)
in the VCO run folder; the fixed cell in vco_tune at every corner
(doc/blocks/vco.rst).
