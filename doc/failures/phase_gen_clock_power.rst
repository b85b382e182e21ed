Phase generator over its current budget
=======================================

What failed
-----------

The first phase generator used five flip-flops: a Johnson counter and a
DCHG flop on the rising edge, and falling-edge flops for RST and INT behind
a clock buffer and a clock inverter. phase_timing at tt gave 8.99 uA at
40 MHz without the FOUT load, against a 5 uA target.

Cause
-----

With EN low and CK running, the block still drew 4.8 uA. Each dfrbp cell
switches its two internal clock inverters and the transmission gates they
drive on every CK edge, about 0.8 uA per flop at 40 MHz and 1.2 V,
whether or not its data changes. Per-cell supplies in a flat copy of the
netlist showed 1.2 to 1.3 uA in each flop and 0.57 uA in the clock
inverter.

Fix
---

The counter moved to the rising edge and drives the phases directly,
decoded from its Gray sequence so that they cannot glitch, which removes
the RST and INT flops and the clock buffer. DCHG keeps its own flop,
clocked on the falling edge through a NOR with q0_n that passes only the
two edges the flop uses. FOUT went from sg13g2_buf_2 to sg13g2_buf_1. The
block now draws 4.86 uA at tt. It is still over the target at fast_hot
(doc/blocks/phase_gen.rst).
