Slow drift of the locked frequency
==================================

What failed
-----------

After lock at tt the frequency keeps rising by about 0.003% per us: the
averages over 3 us windows from 8 to 29 us run from 10.0119 to 10.0238 MHz
(lock bench, tt, schematic). The trim bench, whose runs start from another
state, found f0 at coarse 23 and fine 0, where the lock bench's figure at
the nominal codes implies about half a coarse step less.

Cause
-----

The bottom plates of the DAC's off bits and the fine section's coupling node
are held only by junctions and off switches. Their DC levels settle through
leakage over far longer than any run, and their junction capacitance, and
any forward bias on the first frames, depend on where they start.

Fix
---

Open. The trim bench's loop runs now take their operating point with EN
low, as the lock bench does, so both start from the same state. The design
fix is to define these nodes every frame (for example a reset of the fine
coupling node to V_R during RST). Until then a figure to better than a few
hundredths of a percent depends on the run's length and start.
