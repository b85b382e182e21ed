Wire load on the DAC's tie nodes
================================

What failed
-----------

The first version of the plate reset put the usual 2 fF wire load on the
node between the two PMOS devices of each bit (MT, gated by the bit, and
MR, gated by RST_B). The fine steps then came out wrong in sign and size:
the first fine step read -0.41 fF at VC, the F1 weight about 0.06 fF, and
the smallest coarse step 8.4 fF against about 10.6 fF. These came from a
prototype netlist in a scratch copy of dac_codes that read the capacitance
from the charge of a 5 ns ramp (tt, schematic).

Cause
-----

MT connects the tie node to VC (or to fx in the fine section) whenever its
bit is off. The node's wire load, about 2.3 fF with the junctions, was
therefore part of C0 while a bit was off and dropped out when it was
switched on. Every bit lost that much from its weight, which is 20% of a
coarse LSB and twice a fine LSB at fx.

Fix
---

MT and MR are drawn as one stacked pair that shares its middle diffusion,
so the tie node has no routed wire and carries no wire load in the
schematic. What remains on it is junction and overlap, which is shorted
while the bit is off and floats while it is on. With that, every step has
its expected sign and size (doc/blocks/cap_dac.rst).
