Capacitance measurement at fast_hot
===================================

What failed
-----------

dac_codes at fast_hot showed a fine LSB 20% below its 27 C value on the same
process corner and coarse steps from 9.2 to 10.4 fF, so the fine section
failed its range and step figures.

Cause
-----

The VC capacitance was measured by AC at 1 MHz. At 105 C on the fast
corner, a 0.15 um off switch at zero Vds conducts enough to partly ground
its bottom plate at 1 MHz, and an off cell then looks larger. In the real
discharge the bottom plates sit well away from zero Vds for most of the
25 ns, and the charge that leaks in that time is small.

Fix
---

All three benches measure capacitance at 10 MHz. The same 105 C run then
matches the 27 C one to 0.05%.
