VCO pushing by its supply
=========================

What failed
-----------

At fixed VCTRL on the 40 MHz point, with the VCO's own supply moved by 5%
either side of the corner's VDD, the frequency changes by -48%/V at tt,
+21%/V at slow_cold and -58%/V at fast_hot (vco_step, schematic), against a
budget of 20%/V. The fault is open.

Cause
-----

The servo sets the control current from VCTRL and R1 alone, and the knee
and the floor come from IBIAS, so at tt and fast_hot the ring's currents
barely move with VDD while its swing does. A starved ring at fixed current
runs as I / (C x VDD), which alone would give -83%/V at 1.2 V, and the
measured -48%/V is somewhat less. At slow_cold (1.08 V) the sign turns. We
have not traced that yet; the first suspect is headroom in the servo and the
PMOS references at 1.03 V.

Fix
---

Not found yet. A current that rises with VDD in proportion (about
0.05 uA/V into nb at tt) would cancel the first term, but a resistor from
VDD would need some 20 Mohm. A ring supply regulated from a VSS-referenced
voltage would remove both terms at the cost of headroom at slow_cold.
